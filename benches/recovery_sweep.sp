1 MIP reading at delay_us after a 1000 MIP charge, bench build of the sequencer
.include recovery_sweep_stim.inc
.include acquire.inc
.include readings.inc
.end
