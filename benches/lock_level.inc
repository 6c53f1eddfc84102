* LOCK LEVELS OF VCTRL AND VBP
* The corner's lock levels, initial conditions for the warm starts, read from the end of
* the lock bench's run of the same corner (locked at tt, ss_cold and ff_cold; settled
* within 0.3 ps at ss_hot): vctrl as it stands at the tap 0 edges of the last cycles,
* and vbp as its mean over the last 80 ns. vbp is held too, because from vctrl alone it
* takes about 60 ns to settle and moves the line by about 10 ps meanwhile. A stale value
* costs cycles, never correctness. A .param can't see the temperature and .ic takes no
* node, so behavioural sources pick the levels.
blevel level 0 v = temper > 100 ? 0.7001 : (vdd > 1.9 ? 0.6108 : (temper < 0 ? 0.8156 : 0.6695))
blevelbp level_bp 0 v = temper > 100 ? 0.5319 : (vdd > 1.9 ? 0.6996 : (temper < 0 ? 0.2594 : 0.6130))
