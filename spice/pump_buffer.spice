.subckt pump_buffer inp inn out vdda vss

* BIAS
* 200 um of poly for about 5 uA
xrbias vdda nbias vss sky130_fd_pr__res_high_po_0p35 l=200
* long to match the tail
xmbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* INPUT PAIR AND MIRROR
* long for output resistance
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt in weak inversion for a 0.6 V input floor
xmin1 mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmin2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt to reach 1.3 V input at 1.62 V
xmload1 mirror mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmload2 out mirror vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HOLD CAPACITOR
* 0.5 pF dominant pole, absorbs the steering steps
xchold out vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

.ends pump_buffer
