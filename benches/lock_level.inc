* LOCK LEVEL OF VCTRL
* The corner's lock level, an initial condition for the warm starts typed in from the
* lock runs; a stale value costs cycles, never correctness. A .param can't see the
* temperature and .ic takes no node, so a behavioural source picks the level.
blevel level 0 v = temper > 100 ? 0.722 : (vdd > 1.9 ? 0.679 : (temper < 0 ? 0.827 : 0.706))
