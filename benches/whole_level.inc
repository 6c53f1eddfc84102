* LOCK LEVELS OF VCTRL AND VBP IN THE WHOLE CIRCUIT
* The lock bench's levels of lock_level.inc, except at tt, where the whole circuit
* started about 5 ps short of the detector's decision point from them and took 38 to 64
* cycles to walk there at the tracking step. A stale value costs cycles, never
* correctness.
blevel level 0 v = temper > 100 ? 0.7001 : (vdd > 1.9 ? 0.6108 : (temper < 0 ? 0.8156 : 0.66885))
blevelbp level_bp 0 v = temper > 100 ? 0.5319 : (vdd > 1.9 ? 0.6996 : (temper < 0 ? 0.2594 : 0.6117))
