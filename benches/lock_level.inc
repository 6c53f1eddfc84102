* LOCK LEVEL OF VCTRL
* The corner's lock level, an initial condition for the warm starts: the vctrl at which
* the lock bench's run of the same corner ended locked (tt, ss_cold) or settled (ss_hot,
* within 0.3 ps over its last 15 cycles), read from its vctrl_final. A stale value costs
* cycles, never correctness. A .param can't see the temperature and .ic takes no node,
* so a behavioural source picks the level.
blevel level 0 v = temper > 100 ? 0.7001 : (vdd > 1.9 ? 0.6000 : (temper < 0 ? 0.8155 : 0.6695))
