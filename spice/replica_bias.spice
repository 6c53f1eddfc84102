.subckt replica_bias vctrl vbp itrk vdda vss

* REPLICA LEGS
* Two legs in parallel halve the time constant of vbp, which lags vctrl by two
* cycles during the acquire slew with one leg and holds up the DLL's settling.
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

* TRACKING CURRENT
Xtrk itrk vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.7 l=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ 2 uA at lock, 2 ps a pump event

.ends
