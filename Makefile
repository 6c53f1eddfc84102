# tuned-taps: logic build, tests and sign-off

PYTHON ?= python3
RTL := rtl/sampler_bank.sv rtl/coarse_counter.sv rtl/hit_channel.sv rtl/conversion.sv \
       rtl/dll_control.sv rtl/tdc_logic.sv
SPICE := $(wildcard spice/*.spice)

.PHONY: all logic logic-bench layout test demo signoff count clean

all: logic layout

# LOGIC
# The DLL control alone serves the lock benches, whose only logic it is.
build/%.json: $(RTL) tools/synth.tcl
	@mkdir -p build
	TMPDIR=/tmp RTL_SOURCES="$(RTL)" SYNTH_TOP=$* SYNTH_OUTPUT=$@ yosys -q -l build/synth_$*.log -c tools/synth.tcl

build/%.spice: build/%.json tools/logic_netlist.py
	$(PYTHON) tools/logic_netlist.py --top $* $< $@

# The extracted-view power bench takes the logic with a wire estimate on each net.
build/tdc_logic_wired.spice: build/tdc_logic.json tools/logic_netlist.py
	$(PYTHON) tools/logic_netlist.py --wires --top tdc_logic $< $@

logic: build/tdc_logic.spice build/tdc_logic_wired.spice build/dll_control.spice

build/logic_tb.vvp: $(RTL) benches/logic_tb.sv
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ $(RTL) benches/logic_tb.sv

logic-bench: build/logic_tb.vvp
	vvp -n $<

# LAYOUT
build/layout/delay_line.gds: layout/delay_line.py
	$(PYTHON) layout/delay_line.py $@

layout: build/layout/delay_line.gds

# TESTS
test: logic logic-bench
	$(PYTHON) -m pytest -q tests

# MAIN JOB: one set of intervals through the whole circuit at typical
demo: logic
	signoff sim signoff/tuned_taps.toml intervals --corner tt

signoff: logic layout
	signoff run signoff/delay_line.toml
	signoff run signoff/tuned_taps.toml

count: logic
	$(PYTHON) tools/count_devices.py spice/tdc_top.spice build/tdc_logic.spice

clean:
	rm -rf build
