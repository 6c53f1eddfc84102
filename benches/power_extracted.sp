power_extracted: whole circuit as transistors from a warm start, one START and STOP pair in 100 ns, logic with wire estimates
.include ../spice/tdc_top.spice
.include ../build/tdc_logic_wired.spice

.include extracted_level.inc
* A level that has gone stale costs up to the cycles of a lock from reset.
.param settle = 1400n
.include power_run.inc
.end
