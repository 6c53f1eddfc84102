Second edge on a hit input
==========================

Each hit channel takes the first rising edge of its input and ignores every later
edge until it is armed again. The hit reaches the sampler bank and the hit flag
through the kit's clock gate (``sky130_fd_sc_hd__dlclkp_4``), whose enable is
``armed = ~(flag | sync1 | sync2)``. The accepted edge sets the flag, which closes
the gate, and the gate latches its enable while the hit is low, so the samplers and
the flag see either a whole pulse or none. The flag is cleared for one cycle once
both synchroniser stages hold it, and ``armed`` rises one cycle after that, so the
flag is out of reset before the gate opens.

Busy time
---------

A channel is busy from its accepted edge until the fourth rising reference edge
after it. That is 3 to 4 cycles (12 to 16 ns at 250 MHz), counted from the first
rising edge at which the first synchroniser stage sees the flag, so a hit just
before a reference edge (closer than the clock gate, the flag's clock-to-Q and the
set-up of the first stage) adds one more cycle.

- An edge inside the busy time is ignored. The stamp and the result come from the
  first edge, and VALID behaves as for a single edge.
- A START edge after the busy time is a new START and replaces the earlier one when
  its own flag is detected, two to three cycles after the edge. A STOP detected
  before then still pairs with the earlier START, because the START front is held
  in a register from its detect and no longer read from the sampler bank.
- A STOP edge after the busy time is a new STOP with no START, and gives no VALID.

Both rules meet at the end of the busy time. A ringing gate-drive or switch-node
edge (a few ns) falls inside it, and a second START one or more switching periods
later falls well outside.

Limits of the rule
------------------

- The gate closes once the flag is set, which takes the gate's own delay, the
  flag's clock-to-Q and the NOR. The first pulse at the gate must stay high until
  then, or a second edge that follows quickly can still be taken. The receiver
  narrows a pulse by about 0.6 ns at tt (the clock's 2 ns high time comes out as
  1.38 ns), so the shortest first pulse in interval set 1 (1.5 ns at the pin)
  leaves about 0.9 ns at the gate.
- An edge that arrives as ``armed`` rises can leave the gate's latch metastable for
  that edge. This is the same hazard the flag had at its reset release before the
  gate was added.

Failure and fix
---------------

Before the gate, the sampler bank was clocked by every hit edge while the flag took
only the first. A whole-circuit run at tt with two START edges 4.9 ns apart and a
STOP 7.2 ns after the second read 61 LSB, which is neither interval (28.8 from the
second START, 48.4 from the first), because the second edge overwrote the pattern
and the captured counter bits of a stamp whose cycle count was already running.
The logic testbench now sweeps a second edge on each channel in 100 ps steps from
100 ps to 18 ns, and bursts of four edges, and the earlier RTL fails 258 of those
cases. A separate second_edge bench then showed the rule once on transistors at tt,
where both pairs read exactly (48 and 20 LSB) with all four second edges at the
logic's inputs. The same two pairs now ring inside interval set 1, whose post script
prints their worst error as ``second_edge_error_lsb`` (``interval_packing.rst``).

Synthesis of the START register
-------------------------------

Holding the START front in ``start_held`` first added about 1,600 transistors.
Yosys took the 4-bit register with its hold path for a state machine and recoded
it one-hot into 15 flip-flops, duplicating the front decoder behind them. The
register carries ``fsm_encoding = "none"``, and the change now costs about 130
transistors, with the two clock gates about 100 more.
