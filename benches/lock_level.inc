* LOCK LEVELS OF VCTRL AND VBP
* The corner's lock levels, initial conditions for the warm starts, read from the end of
* the lock bench's locked run of the same corner: vctrl as it stands at the tap 0 edges
* of the last cycles, and vbp as its mean over the last 80 ns. vbp is held too, because from vctrl alone it
* takes about 60 ns to settle and moves the line by about 10 ps meanwhile. A stale value
* costs cycles, never correctness. A .param can't see the temperature and .ic takes no
* node, so behavioural sources pick the levels.
blevel level 0 v = temper > 100 ? 0.69677 : (vdd > 1.9 ? 0.61005 : (temper < 0 ? 0.81577 : 0.66885))
blevelbp level_bp 0 v = temper > 100 ? 0.53559 : (vdd > 1.9 ? 0.69975 : (temper < 0 ? 0.25955 : 0.61382))
