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
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_isobufsrc_1 -dont_use sky130_fd_sc_hd__lpflow_inputiso1p_1
opt_clean
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean
check -assert
stat -liberty $liberty
write_json $output
