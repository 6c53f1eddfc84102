* DLL
xline clk_int vctrl vbp s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 vdda vss delay_line
xdetector s0 s16 early clk_dll vdda vss phase_detector
xbias vctrl vbp itrk acq vdda vss replica_bias
xpump up dn acq wide rst_n itrk vctrl vdda vss charge_pump

.include dll_loads.inc
