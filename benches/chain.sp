whole circuit with its sequencer, five pulses, baselines and calibration
.include chain_stim.inc
.include acquire.inc
.include readings.inc
.end
