* tayro startup bench: tank rails after 128 writes from empty tanks
.include ../cells/tayro_slice.sp
.include pins.sp
.include ../tests/cases/startup.stim.sp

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

* tanks empty
.ic v(t1)=0 v(t2)=0 v(t3)=0

.save v(t1) v(t2) v(t3)

* worst tank error at the end of the run, as a share of the supply
.meas tran v_t1 find v(t1) at={t_stop-1n}
.meas tran v_t2 find v(t2) at={t_stop-1n}
.meas tran v_t3 find v(t3) at={t_stop-1n}
.meas tran tank_error_pct param='100*max(max(abs(v_t1-vdd/4), abs(v_t2-vdd/2)), abs(v_t3-3*vdd/4))/vdd'

* a step longer than a tap can skip an edge of the timing chain or clock an enable flip-flop twice
* uic: the run starts from the .ic lines of the stimulus and of this deck, not from an operating point
.tran 0.5n {t_stop} 0 50p uic

* the control block runs the .tran line once, so that .meas param lines see their inputs,
* and quits, since ngspice -b otherwise runs the .tran again after the block when a deck has .meas lines
.control
save v(clk) v(xdut.pre_n) v(xdut.wm) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.wd) v(xdut.wl_en) v(xdut.se) v(cells_off_rail)
+ v(xdut.xgroup3.xrecycler.s1_gate) v(xdut.xgroup3.xrecycler.s2_gate) v(xdut.xgroup3.xrecycler.s2_n) v(xdut.xgroup3.xrecycler.s3_n) v(xdut.xgroup3.xrecycler.wd_gate) v(t1) v(t2) v(t3)
+ v(xdut.wl15) v(xdut.xgroup3.bus)
run
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(clk) v(xdut.pre_n) v(xdut.wm) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.wd) v(xdut.wl_en) v(xdut.se) v(cells_off_rail)
+ v(xdut.xgroup3.xrecycler.s1_gate) v(xdut.xgroup3.xrecycler.s2_gate) v(xdut.xgroup3.xrecycler.s2_n) v(xdut.xgroup3.xrecycler.s3_n) v(xdut.xgroup3.xrecycler.wd_gate) v(t1) v(t2) v(t3)
+ v(xdut.wl15) v(xdut.xgroup3.bus)
quit
.endc
.end
