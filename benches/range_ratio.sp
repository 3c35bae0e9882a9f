range ratio from a clamped 100 MIP pulse in manual low gain
.include range_ratio_stim.inc
.include acquire.inc
.include readings.inc
.end
