* tayro read bench: clock to Q over two reads that toggle every Q of the far group, on the critical slice
.include ../cells/tayro_slice.sp
.include pins.sp
.include ../tests/cases/read.stim.sp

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

* a step longer than a tap skips an edge of the timing chain or clocks an enable flip-flop twice
* uic: the run starts from the .ic lines of the stimulus and of this deck, not from an operating point
.tran 0.5n {t_stop} 0 50p uic
.control
save v(clk) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.pre_n) v(xdut.wm) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.wd) v(xdut.wl_en) v(xdut.se) v(cells_off_rail)
+ v(xdut.xgroup3.xrecycler.s1_gate) v(xdut.xgroup3.xrecycler.s2_gate) v(xdut.xgroup3.xrecycler.s2_n) v(xdut.xgroup3.xrecycler.s3_n) v(xdut.xgroup3.xrecycler.wd_gate) v(t1) v(t2) v(t3)
+ v(xdut.wl0) v(xdut.wl15) v(xdut.xgroup3.bus)
run
set wr_singlescale
set wr_vecnames
wrdata read.dat v(clk) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.pre_n) v(xdut.wm) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.wd) v(xdut.wl_en) v(xdut.se) v(cells_off_rail)
+ v(xdut.xgroup3.xrecycler.s1_gate) v(xdut.xgroup3.xrecycler.s2_gate) v(xdut.xgroup3.xrecycler.s2_n) v(xdut.xgroup3.xrecycler.s3_n) v(xdut.xgroup3.xrecycler.wd_gate) v(t1) v(t2) v(t3)
+ v(xdut.wl0) v(xdut.wl15) v(xdut.xgroup3.bus)
.endc
.end
