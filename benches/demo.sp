* tayro demo: a recycling write and a baseline write, each read back, at typical
.include ../cells/tayro_macro.sp
.include pins.sp
.include ../tests/cases/demo.stim.sp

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

* tanks at the startup bench's levels after 128 writes from empty tanks at tt
.ic v(xdut.xcore.t1_0)=0.467 v(xdut.xcore.t2_0)=0.837 v(xdut.xcore.t3_0)=1.300
.ic v(xdut.xcore.t1_1)=0.467 v(xdut.xcore.t2_1)=0.837 v(xdut.xcore.t3_1)=1.300
.ic v(xdut.xcore.t1_2)=0.467 v(xdut.xcore.t2_2)=0.837 v(xdut.xcore.t3_2)=1.300
.ic v(xdut.xcore.t1_3)=0.467 v(xdut.xcore.t2_3)=0.837 v(xdut.xcore.t3_3)=1.300

* energy from VDDB (precharge, mux, recyclers and their line drivers) in each write's cycle
.meas tran q_recycle integ i(vddb) from={t_recycle_start} to={t_recycle_stop}
.meas tran q_baseline integ i(vddb) from={t_baseline_start} to={t_baseline_stop}
.meas tran energy_recycle_fj param='-q_recycle*vdd*1e15'
.meas tran energy_baseline_fj param='-q_baseline*vdd*1e15'

* uic: the run starts from the .ic lines of the stimulus and of this deck, not from an operating point
.tran 0.5n {t_stop} 0 50p uic

* ngspice -b runs the .tran again after a control block when a deck has .meas lines, so the block runs it once and quits
.control
save v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vddb)
+ v(xdut.xcore.pre_n) v(xdut.xcore.wm) v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.s3) v(xdut.xcore.wd) v(xdut.xcore.wl_en) v(xdut.xcore.se) v(cells_off_rail)
run
set wr_singlescale
set wr_vecnames
wrdata demo.dat v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xdut.xcore.pre_n) v(xdut.xcore.wm) v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.s3) v(xdut.xcore.wd) v(xdut.xcore.wl_en) v(xdut.xcore.se) v(cells_off_rail)
quit
.endc
.end
