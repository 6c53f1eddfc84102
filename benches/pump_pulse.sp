pump_pulse: tracking pulses at the pump's switch gates, and the line delay moved by each, against an idle twin
.include ../spice/hit_receiver.spice
.include ../spice/delay_line.spice
.include ../spice/replica_bias.spice
.include ../spice/phase_detector.spice
.include ../spice/charge_pump.spice
.include ../build/dll_control.spice

.param period = 4n
.param release = 2n

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* REFERENCE CLOCK
vclk clk_src 0 pulse(0 {vdd} 2n 100p 100p {period/2 - 100p} {period})
rclk clk_src clk 50
xreceiver clk vss vss vss vdda clk_int vdda vss hit_receiver

* LINE AT THE LOCK LEVEL
* A bench switch holds vctrl at the corner's lock level until the release, as in the
* whole-circuit warm starts. The line drifts for some 100 ns after the release as its
* bias settles, so an identical twin that gets no pump events is the reference.
.include lock_level.inc
swarm level vctrl hold 0 warm_switch
vhold hold 0 pwl(0 1 {release} 1 {release + 10p} 0)
.model warm_switch sw vt=0.5 vh=0.1 ron=0.1 roff=1e15
swarmtwin level twin_vctrl hold 0 warm_switch

* DLL
* The pump's reset is tied off, so only the control netlist is reset between bursts.
xline clk_int vctrl vbp s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 vdda vss delay_line
xdetector s0 s16 early clk_dll vdda vss phase_detector
xbias vctrl vbp itrk acq vdda vss replica_bias
xpump up dn acq wide vdda itrk vctrl vdda vss charge_pump

* TRACKING EVENTS
* The product's control netlist forms the pulses from the taps. Its early input comes
* from the bench instead of the detector, low (line sped up) in the first burst and
* high in the second. Each burst leaves reset for about 11 cycles, which holds four
* decisions at the tracking step, well short of the eight at which it would double, and
* the control is held in reset between bursts so that the line settles.
vreset rst_n 0 pwl(0 0 {release} 0 {release + 100p} {vdd} 48n {vdd} 48.1n 0 62n 0 62.1n {vdd} 108n {vdd} 108.1n 0)
vearly early_src 0 pwl(0 0 48n 0 48.1n {vdd})
xearly early_src vss vss vdda vdda bench_early sky130_fd_sc_hd__buf_1
xcontrol clk_dll rst_n bench_early d4 d6 d8 d10 d12 d14 d15 up dn acq wide locked vddd vss dll_control
cearly early vss 2f

.include dll_loads.inc

* TWIN
xtwinline clk_int twin_vctrl twin_vbp r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 r16
+ e0 e1 e2 e3 e4 e5 e6 e7 e8 e9 e10 e11 e12 e13 e14 e15 e16 vdda vss delay_line
xtwinbias twin_vctrl twin_vbp twin_itrk vss vdda vss replica_bias
xtwinpump vss vss vss vss vdda twin_itrk twin_vctrl vdda vss charge_pump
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
.tran 10p 150n
.control
set num_threads=1
save v(s0) v(s16) v(r0) v(r16) v(vctrl) v(vdda) v(up) v(dn) v(acq) v(xpump.up_n) v(xpump.dn_t)
run
wrdata pump_pulse.dat v(s0) v(s16) v(r0) v(r16) v(vctrl) v(vdda) v(up) v(dn) v(acq) v(xpump.up_n) v(xpump.dn_t)
rusage
.endc
.end
