* LOCK LEVELS OF VCTRL AND VBP IN THE WHOLE CIRCUIT
* The lock bench's levels of lock_level.inc, except vbp at tt, where the whole circuit
* started short of the detector's decision point from them and walked there at the
* tracking step. A stale value costs cycles, never
* correctness.
blevel level 0 v = temper > 100 ? 0.69677 : (vdd > 1.9 ? 0.61005 : (temper < 0 ? 0.81577 : 0.66885))
blevelbp level_bp 0 v = temper > 100 ? 0.53559 : (vdd > 1.9 ? 0.69975 : (temper < 0 ? 0.25955 : 0.6117))
