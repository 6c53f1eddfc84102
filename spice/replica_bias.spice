.subckt replica_bias vctrl vbp itrk acq vdda vss

* REPLICA LEGS
* Four legs in parallel quarter the time constant of vbp, which drives the line's
* 30 um2 of PMOS starving gate a cell and lags vctrl through the acquire slew. One
* leg held the DLL's settling up by several cycles.
Xpd vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 0.8 of line pmos, evens rise and fall
Xpb vbp vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as line pmos bleeder
Xsw vbp vdda vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as line nmos switch, held on
Xns vn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same as line nmos starving device
Xnb vn vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as line nmos bleeder
Xpd2 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xpb2 vbp vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsw2 vbp vdda vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xns2 vn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnb2 vn vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpd3 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xpb3 vbp vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsw3 vbp vdda vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xns3 vn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnb3 vn vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpd4 vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xpb4 vbp vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xsw4 vbp vdda vn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xns4 vn vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnb4 vn vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ACQUISITION LEGS
* Twelve more legs while acq is high give vbp four times the conductance, so it follows
* the acquire slew within a period. The pfet's gate stays on vbp and only its drain is
* switched, so the leg needs no settling when it turns on.
Xpdx dx vbp vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=1 m=12 ad=2.32 as=2.32 pd=16.6 ps=16.6
Xpbx dx vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=2 m=12 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xonx dx acq vbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xswx vbp acq vnx vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnsx vnx vctrl vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xnbx vnx vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=12 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TRACKING CURRENT
Xtrk itrk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ the largest tracking step under 0.075 mV a 2/16-period event, which ss_cold sets

.ends
