* DLL
xline clk_int vctrl vbp s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 vdda vss delay_line
xdetector d0 d16 early clk_dll vdda vss phase_detector
xbias vctrl vbp itrk vdda vss replica_bias
xpump up dn acq rst_n itrk vctrl vdda vss charge_pump
xcontrol clk_dll rst_n early d4 d5 d6 d8 d12 d15 up dn acq locked vddd vss dll_control

* SAMPLER LOADS
* The D-input stage of sky130_fd_sc_hd__dfxtp_1 stands in for each sampler.
.subckt sampler_input d vpwr vgnd
xp vpwr d q vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xn vgnd d q vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
cq q vgnd 1.5f
.ends
xload0a s0 vddd vss sampler_input
xload0b s0 vddd vss sampler_input
xload1a s1 vddd vss sampler_input
xload1b s1 vddd vss sampler_input
xload2a s2 vddd vss sampler_input
xload2b s2 vddd vss sampler_input
xload3a s3 vddd vss sampler_input
xload3b s3 vddd vss sampler_input
xload4a s4 vddd vss sampler_input
xload4b s4 vddd vss sampler_input
xload5a s5 vddd vss sampler_input
xload5b s5 vddd vss sampler_input
xload6a s6 vddd vss sampler_input
xload6b s6 vddd vss sampler_input
xload7a s7 vddd vss sampler_input
xload7b s7 vddd vss sampler_input
xload8a s8 vddd vss sampler_input
xload8b s8 vddd vss sampler_input
xload9a s9 vddd vss sampler_input
xload9b s9 vddd vss sampler_input
xload10a s10 vddd vss sampler_input
xload10b s10 vddd vss sampler_input
xload11a s11 vddd vss sampler_input
xload11b s11 vddd vss sampler_input
xload12a s12 vddd vss sampler_input
xload12b s12 vddd vss sampler_input
xload13a s13 vddd vss sampler_input
xload13b s13 vddd vss sampler_input
xload14a s14 vddd vss sampler_input
xload14b s14 vddd vss sampler_input
xload15a s15 vddd vss sampler_input
xload15b s15 vddd vss sampler_input
xload16a s16 vddd vss sampler_input
xload16b s16 vddd vss sampler_input

* WIRE ESTIMATES
cwclk clk_int vss 40f
cwdll clk_dll vss 20f
cws0 s0 vss 5f
cws1 s1 vss 5f
cws2 s2 vss 5f
cws3 s3 vss 5f
cws4 s4 vss 5f
cws5 s5 vss 5f
cws6 s6 vss 5f
cws7 s7 vss 5f
cws8 s8 vss 5f
cws9 s9 vss 5f
cws10 s10 vss 5f
cws11 s11 vss 5f
cws12 s12 vss 5f
cws13 s13 vss 5f
cws14 s14 vss 5f
cws15 s15 vss 5f
cws16 s16 vss 5f
