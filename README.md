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
synthesised logic as sky130_fd_sc_hd transistors) simulated in ngspice, from runs of
`signoff sim signoff/tuned_taps.toml BENCH --corner C` on this circuit (the window
legs of `doc/notes/dll_window_legs.rst`, the warm-start levels of
`benches/lock_level.inc`). The delay line is drawn (`layout/delay_line.py`), and
`signoff/delay_line.toml` checks it with DRC, LVS and its extracted line_range bench;
the whole-circuit benches still use the line's schematic. The model rows and the flow
rows have no bench yet. Every unmet row stands in `signoff/pending` with its reason.
A whole sign-off run of this circuit has not ended at the time of writing; the
figures below are from single runs.

| Row | Limit | Result | Corners run | Status |
|---|---|---|---|---|
| Lock from reset (lock) | at most 200 cycles | 76 (tt), 72 (ss_cold), 163 (ff_cold), 157 (ss_hot) | all four | met |
| LOCKED rises (lock) | within the run | 153.6, 146.9, 197.5 and 216.8 cycles | all four | rose in each run |
| Static phase error (lock) | at most 15 ps | 0.11 (tt), 0.01 (ss_cold), 10.78 (ff_cold), 0.67 (ss_hot) | all four | met |
| Peak error after lock (lock) | at most 15 ps | 8.99 (tt), 5.48 (ss_cold), 16.94 (ff_cold), 21.2 (ss_hot) | all four | not met |
| Lock at slow, cold (stretch) | at most 100 cycles | 72 | ss_cold | met |
| Tap DNL (taps, 20 samples) | at most 0.25 LSB | 0.0564 LSB worst (sample 10) | tt | met |
| Tap INL (taps, 3 sigma of 20) | at most 0.5 LSB | 0.166 LSB | tt | met |
| Conversion error (intervals) | at most 1 LSB | 0 LSB over the six intervals of set 1, LOCKED high at every hit; set 2 not run yet | tt | met where run |
| Latency (intervals) | at most 4 cycles | 3.46 cycles (set 1) | tt | met where run |
| Second edge inside the busy time (intervals set 1) | at most 1 LSB | 0 LSB, four second edges at the logic | tt | met |
| Trim residual (trim) | at most 0.25 LSB | 0.150 LSB, 0 decode failures | tt | met |
| Power (power) | at most 2.0 mW | 1.925 mW (1.254 analog, 0.671 logic), LOCKED high at the hit | tt | met |
| Tracking pulse at the pump (pump_pulse) | at least 150 ps | 521.7 ps | tt | met |
| Line step per tracking event (pump_pulse) | at most 3 ps | 0.416 ps | tt | met |
| Acquire step (pump_range) | at least 25 mV | 24.1 mV | tt | not met |
| Tracking step (pump_range) | at most 0.075 mV | 0.038 mV | tt | met |
| Detector offset (phase_detector) | at most 3 ps | 0.36 ps | ff_cold | met |
| No false lock from 2.2 T (false_lock) | 15 ps | 1.17 ps, 18 pulses lost at the start; the line started near 1.24 T, not 2.2 T | tt | met, start not as named |

## Ports

| Port | Dir | Description |
|---|---|---|
| START, STOP | in | 1.8 V hits, rising edge, driven through 50 ohm with 100 ps edges; a second edge within 3 to 4 reference cycles of an accepted one is ignored |
| CLK | in | 250 MHz reference, 50% duty |
| TRIM[3:0] | in | STOP-path trim code, static while converting; code 8 matches START |
| RST_N | in | asynchronous reset, low for at least 100 ns |
| COUNT[7:0], CODE[3:0] | out | result = 16 COUNT + CODE in LSB, held until the next result |
| VALID | out | one reference cycle high when a result is loaded |
| OVER | out | with VALID: the interval was 4096 LSB or more (START older than 384 cycles included), and the result reads 0xFFF |
| NEG | out | with VALID: STOP came up to 32 LSB before START, and the result reads 4096 less its size |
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
| line_range | 3 | 9.2 | 3.1 |
| taps | 20 | 19.0 | 1.0 |
| pump_buffer | 4 | 0.2 | 0.1 |
| pump_range | 4 | 0.4 | 0.1 |
| phase_detector | 4 | 6.6 | 1.7 |
| hit_receiver | 4 | 5.9 | 1.5 |
| pump_step | 4 | 28.1 | 7.0 |
| lock | 4 | 100.6 | 25.2 |
| relock | 1 | 12.8 | 12.8 |
| false_lock | 1 | 11.8 | 11.8 |
| intervals | 3 of 12 | 63.2 | 21.1 |
| power | 1 | 20.7 | 20.7 |
| trim | 4 decks | 43.1 | 43.1 for the bench |

These come from the sign-off run of commit baa1b7c, an earlier circuit with shorter lock and
interval decks, and are not yet measured on this circuit. They are its runs that ended normally, on a machine
loaded with eight runs at once, so they overstate a quieter run. The twelve interval
runs come to about 250 CPU-minutes, and the whole sign-off to about 510, which is
above the plan's 480. The lock runs (600 ns each) and the trim bench exceed the plan's
25 CPU-minutes a run. With six runs at once CI needs about 90 minutes on this 8-core
machine. On this circuit one packed interval run (set 1 at tt, 483 ns) took 53.2
CPU-minutes, 31 of them before LOCKED rose. The logic testbench and pytest take seconds.

The per-bench time is ngspice's own report of its analyses (`python3 tools/bench_cpu.py`,
which CI prints at its end); loading the models comes on top.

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
