.subckt phase_detector tap0 tap16 early clk_dll vdda vss

* INPUT STAGES
xin0 tap0 vss vss vdda vdda arm0 sky130_fd_sc_hd__clkbuf_2
xin16 tap16 vss vss vdda vdda arm16 sky130_fd_sc_hd__clkbuf_2

* MUTEX
* Two NAND gates, drawn by hand in lvt so that the metastable point sits well
* above threshold at ss_cold. The kit nand2 resolved 1 ps of skew in over 2 ns
* there. The cross-coupled devices sit next to the outputs and the request
* devices at the foot, alike on both sides.
* pfet lvt at its minimum length
xpreq16 grant16 arm16 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcross16 grant16 grant0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the pfet strength against the two-high stack
xncross16 grant16 grant0 foot16 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnreq16 foot16 arm16 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpreq0 grant0 arm0 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpcross0 grant0 grant16 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xncross0 grant0 grant16 foot0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnreq0 foot0 arm0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* METASTABILITY FILTER
* A side wins only once its grant sits a threshold below the other one, so
* neither output moves while the mutex is still metastable.
* lvt pfet to open at a small grant difference
xfilterp16 won16 grant16 grant0 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, light load on the grants
xfiltern16 won16 grant16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfilterp0 won0 grant0 grant16 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfiltern0 won0 grant0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CLOCK DRIVER
* The tap16 arm carries an unloaded twin of the clk_dll driver, so both arms
* see the same input load.
xclk arm0 vss vss vdda vdda clk_dll sky130_fd_sc_hd__clkbuf_8
xclktwin arm16 vss vss vdda vdda clk_twin sky130_fd_sc_hd__clkbuf_8

* DECISION LATCH
* early may change only after clk_dll has risen, two gate delays after
* dll_control has taken the previous decision. A decision also needs both
* requests present, which keeps the hand-over of the grant at the end of the
* high phase out of the latch.
xset won16 arm0 clk_dll vss vss vdda vdda set_n sky130_fd_sc_hd__nand3_1
xreset won0 arm16 clk_dll vss vss vdda vdda reset_n sky130_fd_sc_hd__nand3_1
xlatch set_n early_n vss vss vdda vdda early sky130_fd_sc_hd__nand2_2
xlatchn reset_n early vss vss vdda vdda early_n sky130_fd_sc_hd__nand2_2

.ends phase_detector
