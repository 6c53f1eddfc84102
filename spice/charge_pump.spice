.include pump_buffer.spice

.subckt charge_pump up dn acq rst_n itrk vctrl vdda vss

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

* TRACKING STEERING
* small switches, about 1 fF of gate against 0.5 fC a pulse
xswupc source up_n vctrl vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xswupi source up_t idle vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* half-size dummy on the opposite phase
xdumup vctrl up_t vctrl vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswdnc sink dn_t vctrl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xswdni sink dn_n idle vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdumdn vctrl dn_n vctrl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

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
* 1:2 for about 50 uA, 25 mV in 4 ns on 8.2 pF
xmadn asink aref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmap apref aref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* same width as the nfet, a low VSG keeps headroom at 1.62 V
xmapd apref apref vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmapoff apref acq vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmaup asource apref vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ACQUIRE SWITCHES
* 75 uA at under 30 mV drop
xswaup asource acq_up_n vctrl vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswadn asink acq_dn vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Clamp both source drains to their rails while acq is low. Without them the
* mirror gates kick asource above vdda and asink below vss at shut-off, which
* opens the off switches and leaks several fC into vctrl.
xclampup asource acq vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclampdn asink acq_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET
* 8 pF from 0 V to vdda in 30 ns at ss
xmrst vctrl rst_g vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* LOOP CAPACITOR
* four 32 um plates, 8.2 pF in all
xcloop1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcloop2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcloop3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xcloop4 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends charge_pump
