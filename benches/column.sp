* tayro column bench: the far group writes and reads both values, with mismatch
.include ../cells/tayro_slice.sp
.include pins.sp
.include ../tests/cases/column.stim.sp

xinputs CLK_src RST_N_src EN_src WE_src RCY_EN_src A0_src A1_src A2_src A3_src D12_src D13_src D14_src D15_src
+ CLK RST_N EN WE RCY_EN A0 A1 A2 A3 D12 D13 D14 D15 VBENCH 0 tayro_slice_inputs
xdut CLK RST_N EN WE RCY_EN A0 A1 A2 A3 D12 D13 D14 D15
+ Q12 Q13 Q14 Q15 T1 T2 T3 VDD VDDBL VDDBP VDDBW VDDBR VDDC 0 tayro_slice
xloads Q12 Q13 Q14 Q15 VBENCH 0 tayro_slice_loads

vdd VDD 0 {vdd}
vddbl VDDBL 0 {vdd}
vddbp VDDBP 0 {vdd}
vddbw VDDBW 0 {vdd}
vddbr VDDBR 0 {vdd}
vddc VDDC 0 {vdd}
vbench VBENCH 0 {vdd}

* tanks at their settled levels
.ic v(t1)={vdd/4} v(t2)={vdd/2} v(t3)={3*vdd/4}

.save v(xdut.se) v(xdut.xgroup3.bl3) v(xdut.xgroup3.blb3) v(q12) v(q13) v(q14) v(q15)

* both reads of the far column, bit line pair 3 of group 3; the second read's Q is taken 8 ns after its clock edge,
* the access time that the specification allows
.meas tran bl_read0 find v(xdut.xgroup3.bl3) when v(xdut.se)={vdd/2} rise=1 td={first_edge+period}
.meas tran blb_read0 find v(xdut.xgroup3.blb3) when v(xdut.se)={vdd/2} rise=1 td={first_edge+period}
.meas tran diff_read0 param='blb_read0-bl_read0'
.meas tran q12_read0 find v(q12) at={first_edge+2*period-0.5n}
.meas tran q13_read0 find v(q13) at={first_edge+2*period-0.5n}
.meas tran q14_read0 find v(q14) at={first_edge+2*period-0.5n}
.meas tran q15_read0 find v(q15) at={first_edge+2*period-0.5n}
.meas tran bl_read1 find v(xdut.xgroup3.bl3) when v(xdut.se)={vdd/2} rise=1 td={first_edge+3*period}
.meas tran blb_read1 find v(xdut.xgroup3.blb3) when v(xdut.se)={vdd/2} rise=1 td={first_edge+3*period}
.meas tran diff_read1 param='bl_read1-blb_read1'
.meas tran q12_read1 find v(q12) at={first_edge+3*period+8n}
.meas tran q13_read1 find v(q13) at={first_edge+3*period+8n}
.meas tran q14_read1 find v(q14) at={first_edge+3*period+8n}
.meas tran q15_read1 find v(q15) at={first_edge+3*period+8n}
.meas tran errors param='(q12_read0 > vdd/2) + (q13_read0 > vdd/2) + (q14_read0 > vdd/2) + (q15_read0 > vdd/2) + (q12_read1 < vdd/2) + (q13_read1 < vdd/2) + (q14_read1 < vdd/2) + (q15_read1 < vdd/2)'
.meas tran bl_diff_mv param='min(diff_read0, diff_read1)*1000'

* a step longer than a tap can skip an edge of the timing chain or clock an enable flip-flop twice
* uic: the run starts from the .ic lines of the stimulus and of this deck, not from an operating point
.tran 0.5n {t_stop} 0 50p uic

* the control block runs the .tran line once, so that .meas param lines see their inputs,
* and quits, since ngspice -b otherwise runs the .tran again after the block when a deck has .meas lines
.control
save v(clk) v(xdut.pre_n) v(xdut.wm) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.wd) v(xdut.wl_en) v(xdut.se) v(cells_off_rail)
+ v(xdut.xgroup3.xrecycler.s1_gate) v(xdut.xgroup3.xrecycler.s2_gate) v(xdut.xgroup3.xrecycler.s2_n) v(xdut.xgroup3.xrecycler.s3_n) v(xdut.xgroup3.xrecycler.wd_gate) v(t1) v(t2) v(t3)
+ v(xdut.wl9) v(xdut.xgroup3.bus)
run
set wr_singlescale
set wr_vecnames
wrdata column.dat v(clk) v(xdut.pre_n) v(xdut.wm) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.wd) v(xdut.wl_en) v(xdut.se) v(cells_off_rail)
+ v(xdut.xgroup3.xrecycler.s1_gate) v(xdut.xgroup3.xrecycler.s2_gate) v(xdut.xgroup3.xrecycler.s2_n) v(xdut.xgroup3.xrecycler.s3_n) v(xdut.xgroup3.xrecycler.wd_gate) v(t1) v(t2) v(t3)
+ v(xdut.wl9) v(xdut.xgroup3.bus)
quit
.endc
.end
