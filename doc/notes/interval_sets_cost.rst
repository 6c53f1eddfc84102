Cost of the packed interval sets
================================

These runs were made on the first circuit, which the loop rework replaced later.

The interval bench now fires two sets of six intervals, each START two cycles after
the previous result, so a set runs 344 or 362 ns instead of 240 to 274 ns. At ff_cold
a set takes about an hour of CPU (3946 s of analysis for set 1 in the sign-off run of
commit d1876bd), and on a loaded machine the first try ran into the bench's 60-minute
limit, so the limit is now 100 minutes.

In the clean-clone sign-off run of d1876bd the two ff_cold sets started last, 46
minutes in, and the whole run took 115 minutes (560 CPU-minutes), past the 90-minute
target. The hits still come at fixed times from 155 ns, while at ff_cold LOCKED rises
only at about 220 ns. Starting the hits once LOCKED rises, as the rework's bench does,
would cut both the wait and the failing early hits. Not built yet.

Hits after LOCKED
-----------------

The interval deck now writes its hit sources 100 ns early and parks them (``td`` of
1 us). The control section stops the run when LOCKED rises, moves both sources by the
whole number of periods that puts the first START two cycles after LOCKED, and stops
again at the end of the set. If LOCKED is still low two cycles before the latest
schedule (the fixed times of before, first START at 155 or 158 ns), the run stops there
and the hits keep that schedule, so a late lock still shows as hits taken with LOCKED
low and a failing error, and the span never grows past 344 or 362 ns. The deck prints
first_start_ns and the post prints span_ns.

The warm start reaches LOCKED later in the whole circuit than we hoped, so the saving
is small. At tt the power run saw LOCKED at about 143 ns, 31 cycles after the release
at 20.1 ns, and set 1 at tt started its hits at 150.975 ns, one cycle before the
latest schedule (`signoff sim ... intervals --corner tt --at interval_set=1`, commit
a965526, schematic, 50 ps): all six intervals exact, 0 slips, 3.21 cycles of
latency, span 340 ns, 1062 s of analysis time. A scratch copy of the power deck that
also averages vctrl and vbp over the 100 ns after LOCKED read the whole circuit's lock
levels as 0.7067 V and 0.5827 V at tt, 0.7218 V and 0.5076 V at ss_hot, and 0.8278 V
and 0.2465 V at ss_cold, within 1.3 mV (vctrl) and 4.5 mV (vbp) of the warm start's
levels at the release. The same warm start on the DLL core alone (the lock bench's
circuit) raises LOCKED at 96 ns at tt, the earliest the 16-cycle rule allows. We have
not found why the whole circuit takes 12 cycles more.

The power deck uses the same stop: its 100 ns window opens at the first rising
reference edge after LOCKED, with the pair placed as before inside it, and the figure
fails if LOCKED is low at the hit or at the window's end, or has not risen by 300 ns. The first version ran to 400 ns, so a window that opened
after a LOCKED at 300 ns ran past the end of the run. A scratch copy with the limit at
200 ns showed it at ff_cold: the measure at the window's end failed, and with it the
check that should have set the failing figure. The run now goes on to 420 ns, room for
the window whatever LOCKED does.
Before, the window ran from 72 to 172 ns and LOCKED was checked at the hit only, so
the first 70 ns of it came before LOCKED. At tt the window now opens at 144 ns and the
power reads 1.483 mW (0.865 analog, 0.618 logic) against 1.476 mW before, for 727 s
of analysis time over 244 ns.
