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
synthesised logic as sky130_fd_sc_hd transistors) simulated in ngspice by the CI run
of `signoff run signoff/tuned_taps.toml` named under the table. Nothing is drawn yet,
so no figure comes from an extracted layout, although the specification asks for the
extracted line in the lock, linearity and model rows. The model rows and the flow rows
have no bench yet. Every unmet row stands in `signoff/pending` with its reason.

RESULTS_TABLE

The whole circuit holds TRANSISTORS transistors counted from the netlists by
`make count` (logic COUNT_LOGIC, analog COUNT_ANALOG), against a budget of 4,000. The
synthesised logic is most of it, and its 88 flip-flops alone hold about 2,300.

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

CPU_TABLE

The per-bench time is ngspice's own report of its analyses in each run of the CI run
above (`python3 tools/bench_cpu.py`); loading the models and the operating point
come on top. The plan budgeted at most 25 CPU-minutes for any run and 480 in all.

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
