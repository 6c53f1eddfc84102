Step ladder gap keeps LOCKED low
================================

This describes the rework kept in history at commit 110ac43, not the current circuit.
With the equal-stage line of that rework (``line_high_time.rst``) the loop no longer loses clock
pulses, and it brings the error within 15 ps at ss_hot, ss_cold and ff_cold, but
LOCKED stays low at every corner and tt keeps a limit cycle.
Lock runs from reset, schematic, 600 ns (``signoff sim signoff/tuned_taps.toml lock
--corner C`` on the cell with 3 and 1.5 um switches and 0.95/1.9 bleeders; tt with the
tracking device at 0.42/1.8, the other corners at 0.42/2.5). The cycles count from the
reset release, and the settled error is the 8-cycle running mean:

.. list-table::
   :header-rows: 1

   * - Corner
     - Acquisition ends (cycles)
     - Within 15 ps from (cycles)
     - Mean of the last 8 cycles (ps)
     - LOCKED
   * - tt
     - 61
     - never, cycle of about +-38 ps
     - 15
     - low
   * - ss_hot
     - 69
     - 135
     - 2.2
     - low
   * - ss_cold
     - 60
     - 67
     - -0.3
     - low
   * - ff_cold
     - 51
     - 90
     - -3.4
     - low

The ladder inside the window runs from the tracking current for 2, 4, 8 and 16
sixteenths of a period to the acquire current for 2, 4, 8 and 16 sixteenths. The
tracking current is set by the pump_track_step row (at most 0.075 mV an event of two
sixteenths, which ss_cold sets at 0.071 mV with Xtrk at 0.42/1.8), and the acquire
current by the acquire rows (about 50 uA, 16 to 35 mV a period). The acquire current is
then about 80 times the tracking current, so the step from the fourth rung (16/16 at the
tracking current, about 0.17 mV or 1.5 ps at tt) to the fifth (2/16 at the acquire
current, about 3.3 mV or 35 ps) is twenty times instead of two. At tt the loop walks
four decisions on the fourth rung, moves 6 ps, doubles onto the fifth, overshoots by
30 to 40 ps, halves back at the reversal, and repeats. It never gets down to the lowest
rung, where LOCKED is counted. At ss_cold and ff_cold the error sits within a few
picoseconds, but the same cycle between the fourth and fifth rungs keeps the step off
the lowest rung.

The same ladder in a warm start (intervals set 1 at tt, level 0.667 V) read all four
intervals exactly with no slip and a latency of 2.96 cycles, but LOCKED was low at all
eight hits, so the bench printed its failing error and convert_typical was missed. This
is why the rework did not replace the landed loop.

Deciding every second cycle instead of every fourth (a trial on a copy, ss_hot) halved
the walk after window entry but overshot to +198 ps and kept a +-35 ps cycle, and
LOCKED stayed low.

A trial on the lock bench alone (commit b68e8a3; the top level and the other benches are
not wired) added fifteen switched tracking legs to the pump, driven by a new control
output, and an eleven-rung ladder: the tracking current for 2, 4, 8 and 16 sixteenths,
the sixteen legs for 2, 4 and 8, and the acquire current for 2, 4, 8 and 16, entered at
acquire 2/16 from acquisition. Lock runs as above:

- tt: within 15 ps from cycle 75 and within 1.8 ps over the last 40 cycles, on the
  lowest rung at the end of the run, LOCKED not yet risen.
- ss_cold: lock_cycles 72, phase error 0.12 ps, peak 5.5 ps, LOCKED risen at 146.9
  cycles.
- ss_hot: the walk from the window's lower edge (-510 ps) lasts until cycle 143, because
  the line's gain is low where the window opens.
- ff_cold: within 15 ps from cycle 114, but the error sits at +6 to +16 ps while the
  decisions go both ways, and LOCKED stays low. Why the detector and the measurement
  disagree by about 10 ps there has not been looked into.

Still to do:

- Wire the new output through tdc_logic, tdc_top and the pump benches, and open the
  window closer to lock at ss_hot.
- The warm-start levels then taken from the end of each corner's lock run, as the
  lock runs here did for tt, ss_hot, ss_cold and ff_cold (0.667, 0.704, 0.811 and
  0.534 V before the last bleeder change).
