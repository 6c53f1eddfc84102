* DETECTOR INPUT DUMMIES
.subckt detector_dummy tap vdda vss
* The gates of the detector's input stage, the first inverter of its clkbuf_2, with
* their channels on the rails so that the copy loads the tap without switching.
xp vdda tap vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xn vss tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends
xdetdummy1 s1 vdda vss detector_dummy
xdetdummy2 s2 vdda vss detector_dummy
xdetdummy3 s3 vdda vss detector_dummy
xdetdummy4 s4 vdda vss detector_dummy
xdetdummy5 s5 vdda vss detector_dummy
xdetdummy6 s6 vdda vss detector_dummy
xdetdummy7 s7 vdda vss detector_dummy
xdetdummy8 s8 vdda vss detector_dummy
xdetdummy9 s9 vdda vss detector_dummy
xdetdummy10 s10 vdda vss detector_dummy
xdetdummy11 s11 vdda vss detector_dummy
xdetdummy12 s12 vdda vss detector_dummy
xdetdummy13 s13 vdda vss detector_dummy
xdetdummy14 s14 vdda vss detector_dummy
xdetdummy15 s15 vdda vss detector_dummy

* CLOCK PINS
* The 36 flip-flops that clk_int clocks in the product, as the CLK input inverter of
* sky130_fd_sc_hd__dfxtp_1 and the gates behind it.
.subckt clock_pins clk vpwr vgnd
xn clkn clk vgnd vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=36 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xp clkn clk vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 m=36 ad=0.1728 as=0.1728 pd=1.82 ps=1.82
cgates clkn vgnd 72f
.ends
xclock_pins clk_int vddd vss clock_pins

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
