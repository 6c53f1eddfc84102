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

The fix is now built on the landed circuit: the lock decks save taps 4, 8 and 12, and
the measurement follows each edge down the line section by section
(``lock_measurement.rst``). On that circuit the same pairing fault had misread the
false_lock run at tt, whose line swallows its first 14 pulses.
