* tayro macro bench: checkerboard, inverse and walking one written and read back
.include ../cells/tayro_macro.sp
.include pins.sp
.include ../tests/cases/macro.stim.sp

xinputs CLK_src RST_N_src EN_src WE_src RCY_EN_src A0_src A1_src A2_src A3_src
+ D0_src D1_src D2_src D3_src D4_src D5_src D6_src D7_src D8_src D9_src D10_src D11_src D12_src D13_src D14_src D15_src
+ CLK RST_N EN WE RCY_EN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VBENCH 0 tayro_bench_inputs
xdut CLK RST_N EN WE RCY_EN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDDB VDDC 0 tayro_macro
xloads Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VBENCH 0 tayro_bench_loads

vdd VDD 0 {vdd}
vddb VDDB 0 {vdd}
vddc VDDC 0 {vdd}
vbench VBENCH 0 {vdd}

* tanks at their settled levels
.ic v(xdut.xcore.t1_0)={vdd/4} v(xdut.xcore.t2_0)={vdd/2} v(xdut.xcore.t3_0)={3*vdd/4}
.ic v(xdut.xcore.t1_1)={vdd/4} v(xdut.xcore.t2_1)={vdd/2} v(xdut.xcore.t3_1)={3*vdd/4}
.ic v(xdut.xcore.t1_2)={vdd/4} v(xdut.xcore.t2_2)={vdd/2} v(xdut.xcore.t3_2)={3*vdd/4}
.ic v(xdut.xcore.t1_3)={vdd/4} v(xdut.xcore.t2_3)={vdd/2} v(xdut.xcore.t3_3)={3*vdd/4}

* a step longer than a tap skips an edge of the timing chain or clocks an enable flip-flop twice
* uic: the run starts from the .ic lines of the stimulus and of this deck, not from an operating point
.tran 0.5n {t_stop} 0 50p uic
.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xcore.pre_n) v(xdut.xcore.wm) v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.s3) v(xdut.xcore.wd) v(xdut.xcore.wl_en) v(xdut.xcore.se) v(cells_off_rail)
+ v(xdut.xcore.xgroup0.bus) v(xdut.xcore.xgroup1.bus) v(xdut.xcore.xgroup2.bus) v(xdut.xcore.xgroup3.bus)
+ v(xdut.xcore.xgroup3.xrecycler.s1_gate) v(xdut.xcore.xgroup3.xrecycler.s2_gate) v(xdut.xcore.xgroup3.xrecycler.s2_n) v(xdut.xcore.xgroup3.xrecycler.s3_n) v(xdut.xcore.xgroup3.xrecycler.wd_gate) v(xdut.xcore.t1_3) v(xdut.xcore.t2_3) v(xdut.xcore.t3_3)
+ v(xdut.xcore.wl0) v(xdut.xcore.wl1) v(xdut.xcore.wl2) v(xdut.xcore.wl3) v(xdut.xcore.wl4) v(xdut.xcore.wl5) v(xdut.xcore.wl6) v(xdut.xcore.wl7) v(xdut.xcore.wl8) v(xdut.xcore.wl9) v(xdut.xcore.wl10) v(xdut.xcore.wl11) v(xdut.xcore.wl12) v(xdut.xcore.wl13) v(xdut.xcore.wl14) v(xdut.xcore.wl15)
run
set wr_singlescale
set wr_vecnames
wrdata macro.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xcore.pre_n) v(xdut.xcore.wm) v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.s3) v(xdut.xcore.wd) v(xdut.xcore.wl_en) v(xdut.xcore.se) v(cells_off_rail)
+ v(xdut.xcore.xgroup0.bus) v(xdut.xcore.xgroup1.bus) v(xdut.xcore.xgroup2.bus) v(xdut.xcore.xgroup3.bus)
+ v(xdut.xcore.xgroup3.xrecycler.s1_gate) v(xdut.xcore.xgroup3.xrecycler.s2_gate) v(xdut.xcore.xgroup3.xrecycler.s2_n) v(xdut.xcore.xgroup3.xrecycler.s3_n) v(xdut.xcore.xgroup3.xrecycler.wd_gate) v(xdut.xcore.t1_3) v(xdut.xcore.t2_3) v(xdut.xcore.t3_3)
+ v(xdut.xcore.wl0) v(xdut.xcore.wl1) v(xdut.xcore.wl2) v(xdut.xcore.wl3) v(xdut.xcore.wl4) v(xdut.xcore.wl5) v(xdut.xcore.wl6) v(xdut.xcore.wl7) v(xdut.xcore.wl8) v(xdut.xcore.wl9) v(xdut.xcore.wl10) v(xdut.xcore.wl11) v(xdut.xcore.wl12) v(xdut.xcore.wl13) v(xdut.xcore.wl14) v(xdut.xcore.wl15)
.endc
.end
