.subckt detector_dummy tap vdda vss
* The gates of the detector's input stage, the first inverter of its clkbuf_2, with
* their channels on the rails so that the copy loads the tap without switching.
xp vdda tap vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.27 as=0.27 pd=2.54 ps=2.54
xn vss tap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
.ends detector_dummy

.subckt tdc_top start stop clk trim0 trim1 trim2 trim3 rst_n count0 count1 count2 count3 count4 count5 count6 count7 code0 code1 code2 code3 valid over neg locked vdda vddd vss
.include delay_line.spice
.include replica_bias.spice
.include phase_detector.spice
.include charge_pump.spice
.include hit_receiver.spice

* RECEIVERS
* START and CLK carry the mid trim code (8), so STOP's code 8 matches them
xclk_receiver clk vss vss vss vdda clk_int vdda vss hit_receiver
xstart_receiver start vss vss vss vdda start_int vdda vss hit_receiver
xstop_receiver stop trim0 trim1 trim2 trim3 stop_int vdda vss hit_receiver

* DELAY-LOCKED LINE
xline clk_int vctrl vbp s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 vdda vss delay_line
* The detector compares the same buffered taps 0 and 16 that the samplers see, and
* every other sampler tap carries a copy of its input stage.
xdetector s0 s16 early clk_dll vdda vss phase_detector
xbias vctrl vbp itrk acq vdda vss replica_bias
xpump up dn acq wide rst_n itrk vctrl vdda vss charge_pump

* detector input dummies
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

* tap 16 sampler dummies
xdummy0 vss s16 vss vss vddd vddd dummy_q0 sky130_fd_sc_hd__dfxtp_1
xdummy1 vss s16 vss vss vddd vddd dummy_q1 sky130_fd_sc_hd__dfxtp_1

* LOGIC
xlogic clk_int rst_n start_int stop_int s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 clk_dll early d4 d6 d8 d10 d12 d14 d15
+ count0 count1 count2 count3 count4 count5 count6 count7 code0 code1 code2 code3 valid over neg locked up dn acq wide vddd vss tdc_logic

* WIRE ESTIMATES
cwclk clk_int vss 40f
cwstart start_int vss 30f
cwstop stop_int vss 30f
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
.ends tdc_top
