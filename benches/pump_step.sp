pump_step: line delay moved by one tracking pump event, against an idle twin
.include ../spice/hit_receiver.spice
.include ../spice/delay_line.spice
.include ../spice/replica_bias.spice
.include ../spice/charge_pump.spice

.param period = 4n
.param release = 2n

* SUPPLIES
vdda vdda 0 {vdd}
vss vss 0 0

* REFERENCE CLOCK
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p {period/2 - 100p} {period})
rclk clk_src clk 50
xreceiver clk vss vss vss vdda clk_int vdda vss hit_receiver

* LINE AT THE LOCK LEVEL
* A bench switch holds vctrl at the corner's lock level until the release, as in the
* whole-circuit warm starts. The line drifts for some 100 ns after the release as its
* bias settles, so an identical twin that gets no pump events is the reference.
blevel level 0 v = temper > 100 ? 0.722 : (vdd > 1.9 ? 0.679 : (temper < 0 ? 0.827 : 0.706))
swarm level vctrl hold 0 warm_switch
vhold hold 0 pwl(0 1 {release} 1 {release + 10p} 0)
.model warm_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e15
swarmtwin level twin_vctrl hold 0 warm_switch
xline clk_int vctrl vbp s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 vdda vss delay_line
xbias vctrl vbp itrk vdda vss replica_bias
xpump up dn vss vdda itrk vctrl vdda vss charge_pump
xtwinline clk_int twin_vctrl twin_vbp r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 vdda vss delay_line
xtwinbias twin_vctrl twin_vbp twin_itrk vdda vss replica_bias
xtwinpump vss vss vss vdda twin_itrk twin_vctrl vdda vss charge_pump
xtwinup e5 e4 vss vss vss vdda vdda twin_up sky130_fd_sc_hd__and3b_1
xtwindn e5 e4 vss vss vss vdda vdda twin_dn sky130_fd_sc_hd__and3b_1

* TRACKING PULSES
* Four up events in cycles 8 to 11, four down events in cycles 18 to 21, each the
* tracking step's d4 and not d5 window, gated as the DLL control gates it.
venup enup_src 0 pwl(0 0 33n 0 33.1n {vdd} 48n {vdd} 48.1n 0)
vendn endn_src 0 pwl(0 0 73n 0 73.1n {vdd} 88n {vdd} 88.1n 0)
xbufup enup_src vss vss vdda vdda enup sky130_fd_sc_hd__buf_1
xbufdn endn_src vss vss vdda vdda endn sky130_fd_sc_hd__buf_1
xgateup d5 d4 enup vss vss vdda vdda up sky130_fd_sc_hd__and3b_1
xgatedn d5 d4 endn vss vss vdda vdda dn sky130_fd_sc_hd__and3b_1

* LOADS
.subckt sampler_input d vpwr vgnd
xp vpwr d q vpwr sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
xn vgnd d q vgnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1134 as=0.1134 pd=1.38 ps=1.38
cq q vgnd 1.5f
.ends
xload0a s0 vdda vss sampler_input
xload0b s0 vdda vss sampler_input
cws0 s0 vss 5f
xload1a s1 vdda vss sampler_input
xload1b s1 vdda vss sampler_input
cws1 s1 vss 5f
xload2a s2 vdda vss sampler_input
xload2b s2 vdda vss sampler_input
cws2 s2 vss 5f
xload3a s3 vdda vss sampler_input
xload3b s3 vdda vss sampler_input
cws3 s3 vss 5f
xload4a s4 vdda vss sampler_input
xload4b s4 vdda vss sampler_input
cws4 s4 vss 5f
xload5a s5 vdda vss sampler_input
xload5b s5 vdda vss sampler_input
cws5 s5 vss 5f
xload6a s6 vdda vss sampler_input
xload6b s6 vdda vss sampler_input
cws6 s6 vss 5f
xload7a s7 vdda vss sampler_input
xload7b s7 vdda vss sampler_input
cws7 s7 vss 5f
xload8a s8 vdda vss sampler_input
xload8b s8 vdda vss sampler_input
cws8 s8 vss 5f
xload9a s9 vdda vss sampler_input
xload9b s9 vdda vss sampler_input
cws9 s9 vss 5f
xload10a s10 vdda vss sampler_input
xload10b s10 vdda vss sampler_input
cws10 s10 vss 5f
xload11a s11 vdda vss sampler_input
xload11b s11 vdda vss sampler_input
cws11 s11 vss 5f
xload12a s12 vdda vss sampler_input
xload12b s12 vdda vss sampler_input
cws12 s12 vss 5f
xload13a s13 vdda vss sampler_input
xload13b s13 vdda vss sampler_input
cws13 s13 vss 5f
xload14a s14 vdda vss sampler_input
xload14b s14 vdda vss sampler_input
cws14 s14 vss 5f
xload15a s15 vdda vss sampler_input
xload15b s15 vdda vss sampler_input
cws15 s15 vss 5f
xload16a s16 vdda vss sampler_input
xload16b s16 vdda vss sampler_input
cws16 s16 vss 5f
cwclk clk_int vss 40f
xtwinload0a r0 vdda vss sampler_input
xtwinload0b r0 vdda vss sampler_input
cwr0 r0 vss 5f
xtwinload1a r1 vdda vss sampler_input
xtwinload1b r1 vdda vss sampler_input
cwr1 r1 vss 5f
xtwinload2a r2 vdda vss sampler_input
xtwinload2b r2 vdda vss sampler_input
cwr2 r2 vss 5f
xtwinload3a r3 vdda vss sampler_input
xtwinload3b r3 vdda vss sampler_input
cwr3 r3 vss 5f
xtwinload4a r4 vdda vss sampler_input
xtwinload4b r4 vdda vss sampler_input
cwr4 r4 vss 5f
xtwinload5a r5 vdda vss sampler_input
xtwinload5b r5 vdda vss sampler_input
cwr5 r5 vss 5f
xtwinload6a r6 vdda vss sampler_input
xtwinload6b r6 vdda vss sampler_input
cwr6 r6 vss 5f
xtwinload7a r7 vdda vss sampler_input
xtwinload7b r7 vdda vss sampler_input
cwr7 r7 vss 5f
xtwinload8a r8 vdda vss sampler_input
xtwinload8b r8 vdda vss sampler_input
cwr8 r8 vss 5f
xtwinload9a r9 vdda vss sampler_input
xtwinload9b r9 vdda vss sampler_input
cwr9 r9 vss 5f
xtwinload10a r10 vdda vss sampler_input
xtwinload10b r10 vdda vss sampler_input
cwr10 r10 vss 5f
xtwinload11a r11 vdda vss sampler_input
xtwinload11b r11 vdda vss sampler_input
cwr11 r11 vss 5f
xtwinload12a r12 vdda vss sampler_input
xtwinload12b r12 vdda vss sampler_input
cwr12 r12 vss 5f
xtwinload13a r13 vdda vss sampler_input
xtwinload13b r13 vdda vss sampler_input
cwr13 r13 vss 5f
xtwinload14a r14 vdda vss sampler_input
xtwinload14b r14 vdda vss sampler_input
cwr14 r14 vss 5f
xtwinload15a r15 vdda vss sampler_input
xtwinload15b r15 vdda vss sampler_input
cwr15 r15 vss 5f
xtwinload16a r16 vdda vss sampler_input
xtwinload16b r16 vdda vss sampler_input
cwr16 r16 vss 5f

.options klu reltol=1e-4
.tran 10p 112n
.control
set num_threads=1
save v(s0) v(s16) v(r0) v(r16) v(vctrl) v(vdda)
run
wrdata pump_step.dat v(s0) v(s16) v(r0) v(r16) v(vctrl) v(vdda)
rusage
.endc
.end
