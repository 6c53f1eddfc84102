* LOCK LEVEL OF VCTRL
* The corner's lock level, an initial condition for the warm starts: the vctrl at which
* the open-loop line is one period long with the taps bench's loads, plus the 5 to 10 mV
* by which the lock runs settled higher. A stale value costs cycles, never correctness. A .param can't see the
* temperature and .ic takes no node, so a behavioural source picks the level.
blevel level 0 v = temper > 100 ? 0.7020 : (vdd > 1.9 ? 0.6000 : (temper < 0 ? 0.8200 : 0.6690))
