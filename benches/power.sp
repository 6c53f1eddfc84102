power: whole circuit as transistors from a warm start, one START and STOP pair in 100 ns
.include ../spice/tdc_top.spice
.include ../build/tdc_logic.spice

.include whole_level.inc
.param settle = 400n
.include power_run.inc
.end
