False-lock bench misreads a line that swallowed edges
=====================================================

On the window-legs rework (commit 28d2613), ``signoff sim signoff/tuned_taps.toml
false_lock --corner tt`` printed no lock (phase error 1e6 ps), although LOCKED rose at
120 cycles and vctrl ended at 0.6689 V, the level at which the lock bench locks on one
period at tt.

Cause: the bench starts the line at 2.2 periods with short clock pulses, and the line
stalls. The first 18 edges launched at tap 0 never reach tap 16 (155 launched, 136
arrived, the first arrival at 80.7 ns). Without a reset pull-up, ``line_delays`` in
``measure/lock.py`` pairs the first edge out of the line with the first edge
launched, so every later delay reads 18 periods too long (72,000 ps from the pairing
of the saved waveform). Its jump test only finds pulses lost between two arrivals, not
before the first.

Fix, not yet built: the bench saves taps 4, 8 and 12 as well, and the measurement pairs
each quarter of the line with the latest upstream edge before it, which is unambiguous
while a quarter is shorter than a period (0.55 periods at the 2.2-period start), and
sums the quarters. It needs a test waveform in tests/cases/ with edges swallowed before
the first arrival. Whether the same pairing also misreads the landed circuit's
false_lock run (pending for its stall and overshoot) was not checked.
