# Synthesis of the converter logic into sky130_fd_sc_hd cells for transistor-level benches.
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set sources $::env(RTL_SOURCES)
set output $::env(SYNTH_OUTPUT)
set top $::env(SYNTH_TOP)

read_liberty -lib $liberty
yosys read_slang {*}$sources --top $top
synth -top $top -flatten
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__edfxtp_1
# Mapped for a 3 ns delay with buffering, and without the weakest and four-input cells,
# because the DLL control's paths from early must fit the 4 ns period at the slow corners.
abc -D 3000 -constr tools/abc.constr -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use *_0 -dont_use *or4* -dont_use *nor4* -dont_use *and4* -dont_use *nand4*
opt_clean
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
check -assert
stat -liberty $liberty
write_json $output
