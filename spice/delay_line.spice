.subckt delay_cell in out s d vctrl vbp vdda vss

* Two identical starved inverters with identical loads. A cell's high time changes by
* the difference of its stages' rise-minus-fall errors, which cancels at every corner
* only when the two stages and their loads are equal, so the node between the stages
* carries copies of the tap's buffer inputs.

* FIRST STARVED INVERTER
Xpsa vpa vbp vdda vdda sky130_fd_pr__pfet_01v8 w=27.5 l=1 ad=7.975 as=7.975 pd=55.58 ps=55.58  $ 2.5x the nmos current for equal rise and fall, l as the replica
Xpla vpa vss vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ always-on bleeder, sets the most-starved line
Xpa mid in vpa vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ switch, 2x for mobility; wider only loads the tap and costs power
Xna mid in vna vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ switch, limits only the fully-on line
Xnsa vna vctrl vss vss sky130_fd_pr__nfet_01v8 w=13.75 l=1.25 ad=3.9875 as=3.9875 pd=28.08 ps=28.08  $ 17 um2, lock current for a node of about 21 fF
Xnla vna vdda vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ keeps edges moving at vctrl = 0.2 V

* MID-NODE LOAD
* Gates of the tap buffers' input stages, channels on the rails so that they don't switch
Xmsn vss mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as Xsn1
Xmsp vdda mid vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.4 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as Xsp1
Xmdn vss mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as Xdn1
Xmdp vdda mid vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as Xdp1

* SECOND STARVED INVERTER
* Equal to the first
Xpsb vpb vbp vdda vdda sky130_fd_pr__pfet_01v8 w=27.5 l=1 ad=7.975 as=7.975 pd=55.58 ps=55.58
Xplb vpb vss vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpb out mid vpb vdda sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xnb out mid vnb vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnsb vnb vctrl vss vss sky130_fd_pr__nfet_01v8 w=13.75 l=1.25 ad=3.9875 as=3.9875 pd=28.08 ps=28.08
Xnlb vnb vdda vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SAMPLER-SIDE TAP BUFFER
Xsn1 sx out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 0.6 um2, threshold sigma about 17 mV
Xsp1 sx out vdda vdda sky130_fd_pr__pfet_01v8 w=1.5 l=0.4 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 0.6 um2, shorter than the nmos to balance the drive
Xsn2 s sx vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ two sampler inputs, a clkbuf_2 and the wire
Xsp2 s sx vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 2x for mobility

* DETECTOR-SIDE TAP BUFFER
Xdn1 dx out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, times nothing that enters a result
Xdp1 dx out vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xdn2 d dx vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xdp2 d dx vdda vdda sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18

.ends delay_cell

.subckt delay_line clk_in vctrl vbp s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 vdda vss

* INPUT DUMMY AND 16 CELLS
Xin clk_in t0 s0 d0 vctrl vbp vdda vss delay_cell
X1 t0 t1 s1 d1 vctrl vbp vdda vss delay_cell
X2 t1 t2 s2 d2 vctrl vbp vdda vss delay_cell
X3 t2 t3 s3 d3 vctrl vbp vdda vss delay_cell
X4 t3 t4 s4 d4 vctrl vbp vdda vss delay_cell
X5 t4 t5 s5 d5 vctrl vbp vdda vss delay_cell
X6 t5 t6 s6 d6 vctrl vbp vdda vss delay_cell
X7 t6 t7 s7 d7 vctrl vbp vdda vss delay_cell
X8 t7 t8 s8 d8 vctrl vbp vdda vss delay_cell
X9 t8 t9 s9 d9 vctrl vbp vdda vss delay_cell
X10 t9 t10 s10 d10 vctrl vbp vdda vss delay_cell
X11 t10 t11 s11 d11 vctrl vbp vdda vss delay_cell
X12 t11 t12 s12 d12 vctrl vbp vdda vss delay_cell
X13 t12 t13 s13 d13 vctrl vbp vdda vss delay_cell
X14 t13 t14 s14 d14 vctrl vbp vdda vss delay_cell
X15 t14 t15 s15 d15 vctrl vbp vdda vss delay_cell
X16 t15 t16 s16 d16 vctrl vbp vdda vss delay_cell

* LOAD DUMMY
* Loads t16 exactly as every cell loads the tap before it; its outputs stay open.
Xload t16 tl sl dl vctrl vbp vdda vss delay_cell

* ROW-END DUMMIES
* The far end of each folded row holds an idle cell, so cells 8 and 9 have the same
* neighbours as the rest. Its input is held low and its starving gates are off, so it
* adds no load to vctrl or vbp.
Xend1 vss te1 se1 de1 vss vdda vdda vss delay_cell
Xend2 vss te2 se2 de2 vss vdda vdda vss delay_cell

.ends delay_line
