* trim burst of START and STOP pairs
.include ${header}
.include ${netlist}
${kit_cells}
.include ${lock_level}

* SUPPLIES
vanalog vdda 0 {vdd}
vlogic vddd 0 {vdd}

* REFERENCE AND CLOCK RECEIVER
vref refsrc 0 pulse(0 1.8 0.95n 100p 100p 1.9n 4n)
rref refsrc ref 50
xclk ref 0 0 0 vdda clk vdda 0 hit_receiver
* wire estimate
cclk clk 0 30f
xclkpin0 clk 0 0 vddd vddd clkpin0 sky130_fd_sc_hd__inv_1
xclkpin1 clk 0 0 vddd vddd clkpin1 sky130_fd_sc_hd__inv_1
xclkpin2 clk 0 0 vddd vddd clkpin2 sky130_fd_sc_hd__inv_1
xclkpin3 clk 0 0 vddd vddd clkpin3 sky130_fd_sc_hd__inv_1
xclkpin4 clk 0 0 vddd vddd clkpin4 sky130_fd_sc_hd__inv_1
xclkpin5 clk 0 0 vddd vddd clkpin5 sky130_fd_sc_hd__inv_1
xclkpin6 clk 0 0 vddd vddd clkpin6 sky130_fd_sc_hd__inv_1
xclkpin7 clk 0 0 vddd vddd clkpin7 sky130_fd_sc_hd__inv_1
xclkpin8 clk 0 0 vddd vddd clkpin8 sky130_fd_sc_hd__inv_1
xclkpin9 clk 0 0 vddd vddd clkpin9 sky130_fd_sc_hd__inv_1
xclkpin10 clk 0 0 vddd vddd clkpin10 sky130_fd_sc_hd__inv_1
xclkpin11 clk 0 0 vddd vddd clkpin11 sky130_fd_sc_hd__inv_1
xclkpin12 clk 0 0 vddd vddd clkpin12 sky130_fd_sc_hd__inv_1
xclkpin13 clk 0 0 vddd vddd clkpin13 sky130_fd_sc_hd__inv_1
xclkpin14 clk 0 0 vddd vddd clkpin14 sky130_fd_sc_hd__inv_1
xclkpin15 clk 0 0 vddd vddd clkpin15 sky130_fd_sc_hd__inv_1
xclkpin16 clk 0 0 vddd vddd clkpin16 sky130_fd_sc_hd__inv_1
xclkpin17 clk 0 0 vddd vddd clkpin17 sky130_fd_sc_hd__inv_1
xclkpin18 clk 0 0 vddd vddd clkpin18 sky130_fd_sc_hd__inv_1
xclkpin19 clk 0 0 vddd vddd clkpin19 sky130_fd_sc_hd__inv_1

* LINE, OPEN LOOP AT THE LOCK LEVEL
bvctl vctrl 0 v = v(level)
xbias vctrl vbp itrk 0 vdda 0 replica_bias
* stands in for the charge pump's tracking input diode
xpumpdiode itrk itrk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xline clk vctrl vbp s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 vdda 0 delay_line
${tap_loads}

* HITS
vstart startsrc 0 pwl(${start_pwl})
rstart startsrc starthit 50
vstop stopsrc 0 pwl(${stop_pwl})
rstop stopsrc stophit 50
xstart starthit 0 0 0 vdda startclk vdda 0 hit_receiver
${trim_drive}
xstop stophit trim0 trim1 trim2 trim3 stopclk vdda 0 hit_receiver

* SAMPLER BANKS
${banks}

.tran 20p ${stop_time}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ${saved}
run
wrdata ${output} ${saved}
rusage
.endc
.end
