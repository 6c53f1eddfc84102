.include pump_buffer.spice

.subckt charge_pump up dn acq wide rst_n itrk vctrl vdda vss

* INPUT GATES
xinvup1 up vss vss vdda vdda up_n sky130_fd_sc_hd__inv_1
xinvup2 up_n vss vss vdda vdda up_t sky130_fd_sc_hd__inv_1
xinvdn1 dn vss vss vdda vdda dn_n sky130_fd_sc_hd__inv_1
xinvdn2 dn_n vss vss vdda vdda dn_t sky130_fd_sc_hd__inv_1
xinvacq acq vss vss vdda vdda acq_n sky130_fd_sc_hd__inv_1
xnandup up acq vss vss vdda vdda acq_up_n sky130_fd_sc_hd__nand2_1
xnanddn dn acq vss vss vdda vdda acq_dn_n sky130_fd_sc_hd__nand2_1
xinvadn acq_dn_n vss vss vdda vdda acq_dn sky130_fd_sc_hd__inv_1
xinvrst1 rst_n vss vss vdda vdda rst sky130_fd_sc_hd__inv_1
xinvrst2 rst vss vss vdda vdda rst_g sky130_fd_sc_hd__inv_2

* TRACKING MIRROR
* L = 2 for 1:1 at 2 uA over the vctrl range
xmtrk itrk itrk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtrkdn sink itrk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtrkp ptrk itrk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pfet twice as wide for a like overdrive
xmtrkpd ptrk ptrk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtrkup source ptrk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WINDOW LEGS
* Fifteen more tracking legs, switched in by wide, make the window's upper rungs sixteen
* times the tracking current, so that each rung of the ladder doubles the one below.
xinvwide wide vss vss vdda vdda wide_n sky130_fd_sc_hd__inv_1
xmtrkdnw sinkw itrk vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswwdn sinkw wide sink vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtrkupw sourcew ptrk vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=2 m=15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswwup sourcew wide_n source vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TRACKING STEERING
* Small switches, about 1 fF of gate against 0.5 fC a pulse. They may stay short,
* because the idle buffer holds their far side within its offset of vctrl, where
* they leak well under 0.1 nA at ff and 125 C.
xswupc source up_n vctrl vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xswupi source up_t idle vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* half-size dummy on the opposite phase
xdumup vctrl up_t vctrl vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The nfet switches are minimum size. At 0.84 um their channel charge moved about
* 0.2 fC up each down event, a quarter of the tracking charge, while the pfets,
* weakly on under body effect, move almost none.
xswdnc sink dn_t vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswdni sink dn_n idle vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdumdn vctrl dn_n vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ smallest drawable

* IDLE BUFFER
xbuffer vctrl idle idle vdda vss pump_buffer

* ACQUIRE REFERENCE
* off with acq low
xmaen vdda acq_n aref_top vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 um of poly for about 18 uA
xraref aref_top aref vss sky130_fd_pr__res_high_po_0p35 l=50
* wide for a low VGS, less supply spread of the current
xmaref aref aref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmaoff aref acq_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1:2, about 50 uA, 16 to 35 mV a period on 8.2 pF. At 1:4 the vctrl slew outran
* vbp at tt, the line's pulses shrank and were lost, and the loop never found lock.
xmadn asink aref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmap apref aref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same width as the nfet, a low VSG keeps headroom at 1.62 V
xmapd apref apref vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmapoff apref acq vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmaup asource apref vdda vdda sky130_fd_pr__pfet_01v8 w=8.8 l=1 m=2 ad=2.552 as=2.552 pd=18.18 ps=18.18  $ a tenth over the sink, against the fast path's share near lock

* ACQUIRE SWITCHES
* A 0.15 um pfet off across 1.4 V leaks about 190 nA into vctrl at ff and 125 C,
* and 0.25 um leaves only the junction. Both switches are 0.25 um long for that.
xswaup asource acq_up_n vctrl vdda sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ W/L of the 4/0.15 it replaces
xswadn asink acq_dn vctrl vss sky130_fd_pr__nfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ W/L near that of the 2/0.15 it replaces
* Clamp both source drains to their rails while acq is low. Without them the
* mirror gates kick asource above vdda and asink below vss at shut-off, which
* opens the off switches and leaks several fC into vctrl.
xclampup asource acq vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampdn asink acq_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FAST ACQUIRE
* A down current that grows with vctrl above the nmos threshold, so the line leaves its
* fully-on range in a few cycles. Twice the first size shortens the slow acquisition at
* ss_hot. Three times put the acquire down step at ss_cold's lock level 27% over the up
* step, past the balance row.
xswfast vctrl acq_dn fast vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ off like the acquire switch
xmfast fast vctrl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 4.4 uA at the ss_cold lock level, 57 uA at 1.6 V at ss_hot

* RESET
* Long, because the 8/0.15 um device leaked 400 nA into vctrl at ff, 125 C and 1.98 V.
xmrst vctrl rst_g vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 52 ns to within 50 mV of vdda at ss_cold

* LOOP CAPACITOR
* four 32 um plates, 8.2 pF in all
xcloop1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcloop2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcloop3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcloop4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends charge_pump
