# tuned-taps

tuned-taps is a time-to-digital converter macro on SKY130 for the dead-time control of a
digitally controlled buck converter. It time-stamps a START edge (gate drive) and a STOP
edge (switch node) against a 250 MHz reference and reports their difference with a 250 ps
LSB over 1.024 us. The fine part of each stamp comes from sixteen phases of a
delay-locked line of current-starved cells, and the coarse part from counting reference
edges, with the least significant bits of two counters on opposite clock edges captured
at the hit. A 4-bit trim on the STOP path corrects the start-stop offset, and a Python
procedure picks its code.

```
            +----------+ clk_int   +------------------------------------------+
 CLK  ----->| receiver |---------->| delay line: dummy, 16 starved cells,     |
            | (code 8) |     |     | dummy, folded in two rows; sampler taps  |
            +----------+     |     | s0..s16, detector-side taps d0..d16      |
                             |     +----+-------------------------+-----------+
                             |          | s0..s15                 | s0, s16
 START -->[receiver, code 8]-+--> sampler bank S           +------------+
 STOP  -->[receiver, TRIM ]--+--> sampler bank P           | balanced   |
                             |          |                  | detector   |
                             v          v                  +-----+------+
                   parity of A (rise) and B (fall),              | early; d4 d6 d8 d10 d12 d14 d15
                   elapsed count, conversion logic         DLL control: up, dn, acq, wide
                             |                                   |
             COUNT, CODE, VALID, OVER, NEG, LOCKED      charge pump, buffer, 8.2 pF MIM
                                                                 | vctrl
                                                  replica bias --> vbp, tracking current
```

## Results

Every figure below comes from the schematic (hand-written SPICE of the blocks and the
synthesised logic as sky130_fd_sc_hd transistors from the kit's plain cell netlists,
without junction areas, inner wiring or wire estimates) simulated in ngspice, except the
delay_line rows, which simulate the drawn line's extracted netlist, and the
specification's power row, which is judged on the logic's extracted cells with wire
estimates and the drawn line (`signoff/tuned_taps_extracted.toml`, one `signoff sim` run
on 2026-12-25). The other figures come from the clean-clone CI run (`bash .ci/run`,
empty HOME, five runs at once) of commit 3635b61 on 2026-12-23, which ended `SIGNOFF OPEN` for both configurations with 34 of 49 tuned_taps
items passed and every failure in `signoff/pending`, in 6480 s. Commits after 3635b61
change only documents, pending rows, the interval runs' time-out and the power benches
(the extracted-view configuration and the power deck split into `benches/power_run.inc`),
apart from commits 1d821ab, 72c158d and 7de84f4, whose changes to the logic were taken
out again (`doc/notes/logic_extraction.rst`, `doc/notes/power_attempts.rst`). The model
rows and the flow rows have no bench yet.

Numerical error. The lock, relock and false_lock decks run at a 20 ps step ceiling
and reltol 3e-3, the interval and power decks at 50 ps, the trim bench at 20 ps, and
the picosecond block benches at 10 ps. In `doc/notes/converged_ceilings.rst` a locked
loop's decision point at 20 ps lies within 1 ps of a 5 ps, reltol 1e-4 run of the same
deck at every corner (worst tt, +0.79 ps), and the block benches move by less than a
fifth of their rows' limits from 20 ps to finer ceilings. An earlier 5 ps ramp deck
read tt 3.2 ps lower, which is not explained, so the lock figures in picoseconds carry
an error of up to about 3 ps. The interval rows count whole LSB (250 ps).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Fully-on line (line_range) | at most 0.8 T | | 0.697 | | | met |
| Most-starved line (line_range) | at least 1.2 T | | | | 1.210 | met |
| Most-starved line, project row | below 4 T | | | 2.794 | | met |
| Drawn line fully on, extracted (delay_line) | at most 0.8 T | | 0.855 | | | not met |
| Drawn line most starved, extracted (delay_line) | at least 1.2 T | | | | 1.542 | met, bias not drawn |
| Lock from reset (lock) | at most 200 cycles | 91 | 129 | 62 | 71 | met with the kit's plain cell netlists; with the logic extracted, LOCKED never rose at ss_hot or ss_cold |
| Static phase error (lock) | at most 15 ps | 1.29 | 0.28 | 0.74 | 0.71 | met with the kit's plain cell netlists; with the logic extracted, LOCKED never rose at ss_hot or ss_cold |
| Peak error after lock (lock, project row) | at most 15 ps | 7.01 | 7.21 | 9.61 | 9.76 | met with the kit's plain cell netlists; with the logic extracted, LOCKED never rose at ss_hot or ss_cold |
| LOCKED within 100 cycles (lock, project row) | at most 100 | 120.6 | 157.8 | 81.9 | 117.5 | met at ss_cold with the kit's plain cell netlists; with the logic extracted, LOCKED never rose at ss_hot or ss_cold |
| LOCKED held to the end of the run (lock, project row) | held | yes | yes | yes | yes | met with the kit's plain cell netlists; with the logic extracted, LOCKED never rose at ss_hot or ss_cold |
| Lock at slow, cold (stretch) | at most 100 cycles | | | 62 | | met with the kit's plain cell netlists; with the logic extracted, LOCKED never rose at ss_hot or ss_cold |
| Tap DNL (taps, 20 samples) | at most 0.25 LSB | 0.0744 (sample 14) | | | | met |
| Tap INL (taps, 3 sigma of 20) | at most 0.5 LSB | 0.161 | | | | met |
| Conversion error, sets 1 and 2 (intervals) | at most 1 LSB | 0 | 11 (set 1), set 2 lost one result | 12 (set 1), set 2 lost two results | 0 | not met |
| Cycle slips (intervals) | 0 | 0 | 0 (set 1), set 2 lost one result | set 2 lost two results | 0 | not met |
| Latency (intervals) | at most 4 cycles | 3.46 | 3.60 (set 1) | 4.37 (set 1) | 3.37 | not met |
| Second edges inside the busy time (intervals set 1) | at most 1 LSB | 0, four second edges at the logic | | | | met |
| Trim residual (trim) | at most 0.25 LSB | 0.150, 0 decode failures | | | | met |
| Power (power, extracted view of tuned_taps_extracted) | at most 2.0 mW | 3.179; 1.971 with the kit's plain cell netlists (see below) | | | | not met |
| Power, project row (plain cell netlists) | at most 1.8 mW | 1.971 | | | | not met |
| Narrowest pump pulse (pump_pulse) | at least 150 ps | 506.9 | 519.9 | 525.5 | 507.0 | met |
| Line step per tracking event (pump_pulse) | at most 3 ps | 0.381 | 0.175 | 0.575 | 0.356 | met |
| Acquire step (pump_range) | at least 25 mV | | | 15.7 | 32.7 | not met |
| Pump ceiling (pump_range) | at least 1.5 V | | | 1.446 | | not met |
| Tracking step (pump_range) | at most 0.075 mV | | | 0.0701 | | met |
| Pump buffer phase margin | at least 60 degrees | | | | 85.2 | met |
| Leakage into vctrl, ff 125 C (vctrl_leak) | at most 10 nA | | | | 0.107 (1.98 V), 0.098 (1.62 V) | met |
| Detector offset (phase_detector) | at most 3 ps | 0.52 worst | | | | met |
| Trim step per code (hit_receiver) | at least 54 ps, monotonic | | | | 62.6 | met |
| Relock from vctrl = 0 V (relock) | lock, 15 ps | | 114 cycles, 1.99 ps, peak 14.00 ps, LOCKED at cycle 153.3 | | | met with the kit's plain cell netlists |
| No false lock (false_lock) | 15 ps | 0.45 ps, LOCKED at cycle 56.1, 8 pulses lost at the start, line started near 1.24 T | | | | met, start not as named |
| Logic testbench (logic) | 0 failures, 0 unknown | 547 checks passed | | | | met |

A blank cell is a corner that the row does not name.

With the kit's plain cell netlists, LOCKED rose at every corner and stayed high to the
end of each lock run, and the loop settles within the lock row at all four corners.
With the logic simulated as cells extracted from the kit's layouts, LOCKED never rose
at ss_hot or ss_cold in the 760 ns of the lock run (schematic, lock runs of the
clean-clone CI of branch commit aa154cf, `doc/notes/logic_extraction.rst`). The DLL
control of commit 1d821ab, reworked for the slow corners, locked at every corner with
the cells extracted (schematic, one `signoff sim` run a corner). In OpenSTA this
tree's DLL control misses its 4 ns period at the slow libraries (`signoff/pending`,
flow_setup_slow). LOCKED within 100 cycles is met only at ss_cold: the tracking rungs take 25 to 40 cycles to walk down at tt and ff_cold, and
ss_hot enters the lock window about 500 ps short and overshoots on the acquire rungs
(`doc/notes/dll_lock_speed.rst`).

The warm starts of the interval runs raised LOCKED 10 to 24 cycles after the release
at ss_hot, ss_cold and ff_cold, and 10 and 40 cycles after it at tt (sets 1 and 2), where
they start from the whole circuit's own lock level (`doc/notes/ci_time.rst`).
At ff_cold both sets read every interval and both second edges exactly. At ss_hot and
ss_cold the hit receivers lost a first pulse 1.5 ns (START) or 1.75 ns (STOP) wide, so
the ring that followed it was taken as the hit: in set 1 the 20 LSB pair read 9 at both
corners and the 48 LSB pair 60 at ss_cold. Set 2, which carries the same short pulses
without the rings, gave five results for six pairs at ss_hot and four at ss_cold, and
the bench prints failing figures for such a run.
The receivers' response to short pulses is still to be reworked
(`doc/notes/short_hit_pulses.rst`). The slow corners also hang on the logic's timing:
in OpenSTA the conversion's result path, which every conversion uses, misses the 4 ns
period at the slow libraries (`signoff/pending`, flow_setup_slow).

The specification's power row is judged on the view that it asks for: the logic's
cells extracted from the kit's layouts, a wire estimate on every logic net and the
drawn line extracted (`signoff/tuned_taps_extracted.toml`). There the power bench reads
3.179 mW at tt (1.518 on vdda, 1.661 on vddd; one `signoff sim` run), against the
specification's 2.0 mW, so the row is not met. Three attempts on the logic's clock load
reached 2.575 mW at best and were taken out again, one for the latency row and two for
CI time; they, the split by block on that view and why the logic alone can't meet the
row are in `doc/notes/power_attempts.rst`. On the kit's plain cell netlists, which the
other benches use, the same bench read 1.971 mW (CI run named above).

The whole circuit holds 6,171 transistors counted from the netlists by
`make count` (logic 5,229, analog 942), against a budget of 4,000. The synthesised
logic is most of it.

## Ports

| Port | Dir | Description |
|---|---|---|
| START, STOP | in | 1.8 V hits, rising edge, driven through 50 ohm with 100 ps edges, high for at least 2.5 ns (the slow corners lose a 1.5 ns pulse, `doc/notes/short_hit_pulses.rst`); a second edge within 3 to 4 reference cycles of an accepted one is ignored |
| CLK | in | 250 MHz reference, 50% duty |
| TRIM[3:0] | in | STOP-path trim code, static while converting; code 8 matches START |
| RST_N | in | asynchronous reset, low for at least 100 ns |
| COUNT[7:0], CODE[3:0] | out | result = 16 COUNT + CODE in LSB, held until the next result |
| VALID | out | one reference cycle high when a result is loaded |
| OVER | out | with VALID: the interval was 4096 LSB or more (START older than 384 cycles included), and the result reads 0xFFF |
| NEG | out | with VALID: STOP was detected before START, in the same reference cycle or the one before, and the result reads 4096 less its size. A STOP detected earlier gives no result, and its START waits for the next STOP |
| LOCKED | out | the DLL has made four consecutive decisions on its three lowest steps (the tracking current for 2, 4 and 8 sixteenths of a period), both directions among them; low again once the step climbs past the fourth or the line leaves the lock window |
| VDDA, VDDD, VSS | supply | line, bias, pump, detector and receivers on VDDA; logic on VDDD |

## Setting up and running

Two commands set everything up on a fresh machine of the project's kind (Debian with the
chip tools, sky130A under `PDK_ROOT`). The first runs the main job, a conversion of one
interval set through the whole circuit at typical; the second runs the tests and the
sign-off exactly as CI does.

```
make demo
bash .ci/run
```

`make test` runs the pytest suite and the directed logic testbench, `make count` counts
the transistors, and `make signoff` runs the sign-off alone.

The project needs `signoff`, the project's sign-off tool, which is installed on the
machine and not part of this repository. Its last line is the verdict: only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, the one list of unmet figures, which CI prints.

## Simulation cost

| Bench | ngspice runs | analysis CPU (min) | per run (min) |
|---|---|---|---|
| intervals | 8 | 226.0 | 17.1 to 38.8 |
| lock | 4 | 117.7 | 21.3 to 33.8 |
| pump_pulse | 4 | 68.9 | 15.6 to 19.3 |
| relock | 1 | 35.2 | 35.2 |
| false_lock | 1 | 16.6 | 16.6 |
| taps | 20 | 15.0 | 0.6 to 1.0 |
| trim | 4 decks | 14.9 | 14.9 for the bench |
| power | 1 | 11.9 | 11.9 |
| line_range | 3 | 6.7 | 1.8 to 2.8 |
| hit_receiver | 4 | 2.6 | 0.6 to 0.7 |
| phase_detector | 4 | 2.5 | 0.5 to 0.8 |
| pump_range | 4 | 2.5 | 0.5 to 0.7 |
| pump_buffer, vctrl_leak | 6 | under 0.1 | |
| all | 64 | 520.4 | |

These are ngspice's own reports of its analyses (`python3 tools/bench_cpu.py`, which
CI prints at its end) from the CI run named under Results, with the whole circuit at
6,171 transistors. Loading the models comes on top. The CI took 6480 s (108 minutes)
from `make clean` to its last line, over the 90-minute target and within 12 minutes of
CI's 120-minute limit. The same tree less the changes of `doc/notes/ci_time.rst` took
10449 s and 811.9 CPU-minutes on a slower machine, so the time depends on the machine
as much as on the tree. A whole-circuit run holds 3.7 GB, so CI runs five benches at
once, and the drawn line's configuration beside them on the cores left free. The
extracted-view configuration's one run (4.0 GB) starts once the whole circuit has
started its last whole-circuit run and 6 GB are free. The lock runs ran 434 to 737 ns at 20 ps, about 2.8 to 3.5 s a simulated ns, and the interval
runs 259 to 380 ns at 50 ps, from 3.4 s a ns at ss_hot to 8.6 at ff_cold. The logic
testbench and pytest take seconds.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and tdc_top |
| rtl/ | SystemVerilog of the logic, synthesised into build/ by the Makefile |
| benches/ | ngspice decks, their post scripts, and the logic testbench |
| measure/ | measurement code used by the post scripts |
| model/ | the trim procedure |
| layout/ | gdstk script of the delay line and its picture script |
| tables/ | scripts that make the gm/ID and delay tables into build/tables/ |
| tools/ | synthesis script, logic netlister and transistor count |
| signoff/ | sign-off configuration, the locked limits (copied unchanged) and the pending list |
| doc/ | design review, design notes, picture of the drawn line |
