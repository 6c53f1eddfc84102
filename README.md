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
            | (code 8) |     |     | dummy; sampler taps s0..s16, detector    |
            +----------+     |     | taps d0..d16                             |
                             |     +----+-------------------------+-----------+
                             |          | s0..s15                 | d0, d16
 START -->[receiver, code 8]-+--> sampler bank S           +------------+
 STOP  -->[receiver, TRIM ]--+--> sampler bank P           | balanced   |
                             |          |                  | detector   |
                             v          v                  +-----+------+
                   parity of A (rise) and B (fall),              | early, d4 d5 d6 d8 d12 d15
                   elapsed count, conversion logic         DLL control: up, dn, acq
                             |                                   |
             COUNT, CODE, VALID, OVER, NEG, LOCKED      charge pump, buffer, 8.2 pF MIM
                                                                 | vctrl
                                                  replica bias --> vbp, tracking current
```

## Results

Every figure below comes from the schematic (hand-written SPICE of the blocks and the
synthesised logic as sky130_fd_sc_hd transistors) simulated in ngspice by the runs
named below. Nothing is drawn yet,
so no figure comes from an extracted layout, although the specification asks for the
extracted line in the lock, linearity and model rows. The model rows and the flow rows
have no bench yet. Every unmet row stands in `signoff/pending` with its reason.

Every figure in the table comes from the clean-clone sign-off run (`bash .ci/run`) of commit a1a5fb9
on 2026-12-21 (empty HOME, six runs at once). Since the run of commit d1876bd that the
previous figures came from, the block benches run at a 10 ps step ceiling, the lock
measurement follows each edge down the line and prints the peak error, the interval
sets fire their first START two cycles after LOCKED, and the power window opens after
LOCKED.

Numerical error. The lock, relock, false_lock, interval and power decks run at a 50 ps
step ceiling and reltol 3e-3, the trim bench at 20 ps, and the transient block benches
at 10 ps. At tt every block figure at 10 ps is within a fifth of its row's tolerance of
a converged run (5 ps, reltol 1e-4), as `doc/notes/converged_ceilings.rst` shows. The
tap DNL is the exception that matters: its worst sample reads 0.2496 LSB at 10 ps and
0.2500 LSB converged, so the row is met by less than its numerical error. The
closed-loop decks have not been compared on this circuit. On the rework's line (see
below; the converged-ceiling note of commit c5c5e44) the open-loop line read 35 to 41
ps long at 50 ps against a 5 ps, reltol 1e-4 run, and the locked loop's decision point
moved by up to 5.2 ps, so the lock figures in picoseconds carry an error of that size.
The interval rows count whole LSB (250 ps), where that error is under 0.2 LSB.

| Row | Limit | Result | Corners | Status |
|---|---|---|---|---|
| Fully-on line (line_range) | at most 0.8 T | 0.562 T | ss_hot | met |
| Most-starved line (line_range) | at least 1.2 T | 1.379 T | ff_cold | met |
| Most-starved line, project row | below 4 T | 3.41 T | ss_cold | met |
| Lock from reset (lock) | at most 200 cycles | 81 (tt), 83 (ss_cold), no lock (ss_hot, ff_cold) | all four | not met |
| Static phase error (lock) | at most 15 ps | 0.03 (tt), 1.41 (ss_cold), no lock (ss_hot, ff_cold) | all four | not met |
| Peak phase error after lock (lock, project row) | at most 15 ps | 18.33 (tt), 38.47 (ss_cold), no lock (ss_hot, ff_cold) | all four | not met |
| Lock at slow, cold (stretch) | at most 100 cycles | 83 | ss_cold | met |
| Tap DNL (taps, 20 samples) | at most 0.25 LSB | 0.2496 LSB worst (sample 17) | tt | met, within its numerical error |
| Tap INL (taps, 3 sigma of 20) | at most 0.5 LSB | 0.366 LSB | tt | met |
| Conversion error, sets 1 and 2 (intervals) | at most 1 LSB | 0 LSB, every result exact, LOCKED high at every hit (tt, ss_hot, ss_cold); ff_cold every result exact, but LOCKED low at 4 and 5 hits | all four | met at tt and ss_cold |
| Cycle slips (intervals) | 0 | 0 | all four | met at tt and ss_cold |
| Latency (intervals) | at most 4 cycles | 3.49 cycles worst (ss_cold) | all four | met at tt and ss_cold |
| Trim residual (trim, +1.5 and -1.5 LSB) | at most 0.25 LSB | 0.13 LSB | tt | met |
| Power (power) | at most 2.0 mW | 1.483 mW (0.865 analog, 0.618 logic) | tt | met |
| Power, project row | at most 1.8 mW | 1.483 mW | tt | met |
| Pump buffer phase margin | at least 60 degrees | 85.2 degrees worst | all four | met |
| Line step per tracking event (pump_step) | at most 3 ps | 1.30 ps worst (ss_cold) | all four | met |
| Trim step per code (hit_receiver) | at least 54 ps, monotonic | 62.6 ps worst (ff_cold) | all four | met |
| Detector offset (phase_detector) | at most 3 ps | 0.52 ps worst | all four | met |
| Acquire step (pump_range) | at least 25 mV | 15.5 mV worst (ss_cold), 34.2 mV at ff_cold | all four | not met |
| Relock from vctrl = 0 V (relock) | lock, 15 ps | no lock | ss_hot | not met |
| No false lock from 2.2 T (false_lock) | 15 ps | 0.25 ps (lock in 42 cycles) | tt | met |
| Logic testbench (logic) | 0 failures, 0 unknown outputs | 84 checks passed, 0 unknown | none | met |

The interval rows count as met at a corner only where that corner's lock rows are
met, which holds at tt and ss_cold. At ss_hot the interval sets convert exactly from
the warm start, but the lock bench finds no lock from reset. At ff_cold both sets read
every interval exactly with no slip (3.12 and 3.18 cycles of latency), but LOCKED rose
only after the latest schedule of the hits, so the first hits came with LOCKED low and
the bench prints a failing error. The peak error is the largest single edge's error
after the 8-cycle mean has settled. At tt and ss_cold the loop still rings for a few
cycles after that, and LOCKED rose at cycle 110.6 and 128.8. The false_lock run locks
at tt once the measurement follows each edge down the line: 14 pulses die in the
starved line before the first reaches tap 16, and pairing edges by count had read the
line as 14.9 periods long (`doc/notes/lock_measurement.rst`). The power by block is in
`doc/notes/power_by_block.rst`. The trim, timing-noise and model rows have no model
yet, and the flow rows no flow.

A rework of the loop and the line (equal-stage cells, the drawn line, an eleven-rung
step ladder with switched window legs in the pump, whole-circuit benches whose hits wait
for LOCKED) is kept in the project's history at commit 28d2613 and is not the circuit
described here. Its lock runs and its sign-off run are in
`doc/notes/dll_window_legs.rst`, with the later rounds of its lock-speed work.

The whole circuit holds 4,934 transistors counted from the netlists by `make count` in
that run (logic 4,268, analog 666), against a budget of 4,000. The synthesised logic is
most of it.

## Ports

| Port | Dir | Description |
|---|---|---|
| START, STOP | in | 1.8 V hits, rising edge, driven through 50 ohm with 100 ps edges |
| CLK | in | 250 MHz reference, 50% duty |
| TRIM[3:0] | in | STOP-path trim code, static while converting; code 8 matches START |
| RST_N | in | asynchronous reset, low for at least 100 ns |
| COUNT[7:0], CODE[3:0] | out | result = 16 COUNT + CODE in LSB, held until the next result |
| VALID | out | one reference cycle high when a result is loaded |
| OVER | out | with VALID: the interval was 4096 LSB or more (START older than 384 cycles included), and the result reads 0xFFF |
| NEG | out | with VALID: STOP came up to 32 LSB before START, and the result reads 4096 less its size |
| LOCKED | out | the DLL has tracked inside its window for 16 cycles |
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

From the clean-clone `.ci/run` of commit a1a5fb9 on 2026-12-21 (empty HOME, six runs at
once): `SIGNOFF OPEN tuned_taps (not signed off): 1 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals, faults`, spec 27 of 43 items passed, every failure in `signoff/pending`,
ci_wall_s = 4254 (71 minutes). Per bench, as `python3 tools/bench_cpu.py` printed it
at the end of that run:

| Bench | ngspice runs | analysis CPU (min) | ngspice elapsed (min) |
|---|---|---|---|
| false_lock | 1 | 7.2 | 7.3 |
| hit_receiver | 4 | 3.3 | 3.4 |
| intervals | 8 | 204.2 | 206.6 |
| line_range | 3 | 5.9 | 6.0 |
| lock | 4 | 49.8 | 50.1 |
| phase_detector | 4 | 3.6 | 3.7 |
| power | 1 | 13.3 | 13.6 |
| pump_buffer | 4 | 0.0 | 0.0 |
| pump_range | 4 | 1.0 | 1.0 |
| pump_step | 4 | 13.9 | 14.0 |
| relock | 1 | 8.3 | 8.4 |
| taps | 20 | 11.5 | 12.4 |
| trim | 4 | 12.0 | 12.2 |
| all | 62 | 333.9 | 338.7 |

The whole circuit holds 4,934 transistors. The intervals take most of the CPU. The
ff_cold sets ran 41.0 and 42.2 CPU-minutes, ss_cold 23.3 and 24.2, tt 19.9 and 20.0 and
ss_hot 16.0 and 17.8, and the ff_cold sets started about 23 minutes into the run and
finished last. The same benches took 560 CPU-minutes and 115 minutes of wall time in
the run of d1876bd on the same day, so the machine's speed varies by more than the
changes since: the block benches at 10 ps cost more, and the interval sets at tt and
ss_hot start up to 24 ns sooner. The per-bench time is ngspice's own report of its
analyses; loading the models comes on top.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and tdc_top |
| rtl/ | SystemVerilog of the logic, synthesised into build/ by the Makefile |
| benches/ | ngspice decks, their post scripts, and the logic testbench |
| measure/ | measurement code used by the post scripts |
| model/ | the trim procedure |
| tables/ | scripts that make the gm/ID and delay tables into build/tables/ |
| tools/ | synthesis script, logic netlister and transistor count |
| signoff/ | sign-off configuration, the locked limits (copied unchanged) and the pending list |
| doc/ | design review, design notes |
