* tayro energy bench: word writes with recycling and in the full-swing baseline
.include ../cells/tayro_macro.sp
.include pins.sp
.include ../tests/cases/energy.stim.sp

xinputs CLK_src RST_N_src EN_src WE_src RCY_EN_src A0_src A1_src A2_src A3_src
+ D0_src D1_src D2_src D3_src D4_src D5_src D6_src D7_src D8_src D9_src D10_src D11_src D12_src D13_src D14_src D15_src
+ CLK RST_N EN WE RCY_EN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VBENCH 0 tayro_bench_inputs
xdut CLK RST_N EN WE RCY_EN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VDDBL VDDBP VDDBW VDDBR VDDC 0 tayro_core
xloads Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VBENCH 0 tayro_bench_loads

vdd VDD 0 {vdd}
vddbl VDDBL 0 {vdd}
vddbp VDDBP 0 {vdd}
vddbw VDDBW 0 {vdd}
vddbr VDDBR 0 {vdd}
vddc VDDC 0 {vdd}
vbench VBENCH 0 {vdd}

* tanks at the rails that the startup bench reaches after 128 writes from empty tanks at tt
.ic v(xdut.t1_0)=0.467 v(xdut.t2_0)=0.837 v(xdut.t3_0)=1.300
.ic v(xdut.t1_1)=0.467 v(xdut.t2_1)=0.837 v(xdut.t3_1)=1.300
.ic v(xdut.t1_2)=0.467 v(xdut.t2_2)=0.837 v(xdut.t3_2)=1.300
.ic v(xdut.t1_3)=0.467 v(xdut.t2_3)=0.837 v(xdut.t3_3)=1.300

* the kit's cap_mim_m3_1 of 22 x 22 um, for the tanks' charge balance
.param c_tank=1p

.save i(vddbl) i(vddbp) i(vddbw) i(vddbr) v(xdut.t1_0) v(xdut.t2_0) v(xdut.t3_0) v(xdut.t1_1) v(xdut.t2_1) v(xdut.t3_1) v(xdut.t1_2) v(xdut.t2_2) v(xdut.t3_2) v(xdut.t1_3) v(xdut.t2_3) v(xdut.t3_3)

* each part per word write, over the last eight writes of each mode
.meas tran q_l_recycle integ i(vddbl) from={t_recycle_start} to={t_recycle_stop}
.meas tran q_p_recycle integ i(vddbp) from={t_recycle_start} to={t_recycle_stop}
.meas tran q_w_recycle integ i(vddbw) from={t_recycle_start} to={t_recycle_stop}
.meas tran q_r_recycle integ i(vddbr) from={t_recycle_start} to={t_recycle_stop}
.meas tran q_l_baseline integ i(vddbl) from={t_baseline_start} to={t_baseline_stop}
.meas tran q_p_baseline integ i(vddbp) from={t_baseline_start} to={t_baseline_stop}
.meas tran q_w_baseline integ i(vddbw) from={t_baseline_start} to={t_baseline_stop}
.meas tran q_r_baseline integ i(vddbr) from={t_baseline_start} to={t_baseline_stop}
.meas tran e_l_recycle_fj param='-q_l_recycle*vdd/8*1e15'
.meas tran e_p_recycle_fj param='-q_p_recycle*vdd/8*1e15'
.meas tran e_w_recycle_fj param='-q_w_recycle*vdd/8*1e15'
.meas tran e_r_recycle_fj param='-q_r_recycle*vdd/8*1e15'
.meas tran e_recycle_fj param='e_l_recycle_fj+e_p_recycle_fj+e_w_recycle_fj+e_r_recycle_fj'
.meas tran e_l_baseline_fj param='-q_l_baseline*vdd/8*1e15'
.meas tran e_p_baseline_fj param='-q_p_baseline*vdd/8*1e15'
.meas tran e_w_baseline_fj param='-q_w_baseline*vdd/8*1e15'
.meas tran e_r_baseline_fj param='-q_r_baseline*vdd/8*1e15'
.meas tran e_baseline_fj param='e_l_baseline_fj+e_p_baseline_fj+e_w_baseline_fj+e_r_baseline_fj'
.meas tran ratio_pct param='100*e_recycle_fj/e_baseline_fj'
.meas tran v_t1g0_start find v(xdut.t1_0) at={t_recycle_start}
.meas tran v_t2g0_start find v(xdut.t2_0) at={t_recycle_start}
.meas tran v_t3g0_start find v(xdut.t3_0) at={t_recycle_start}
.meas tran v_t1g1_start find v(xdut.t1_1) at={t_recycle_start}
.meas tran v_t2g1_start find v(xdut.t2_1) at={t_recycle_start}
.meas tran v_t3g1_start find v(xdut.t3_1) at={t_recycle_start}
.meas tran v_t1g2_start find v(xdut.t1_2) at={t_recycle_start}
.meas tran v_t2g2_start find v(xdut.t2_2) at={t_recycle_start}
.meas tran v_t3g2_start find v(xdut.t3_2) at={t_recycle_start}
.meas tran v_t1g3_start find v(xdut.t1_3) at={t_recycle_start}
.meas tran v_t2g3_start find v(xdut.t2_3) at={t_recycle_start}
.meas tran v_t3g3_start find v(xdut.t3_3) at={t_recycle_start}
.meas tran v_t1g0_stop find v(xdut.t1_0) at={t_recycle_stop}
.meas tran v_t2g0_stop find v(xdut.t2_0) at={t_recycle_stop}
.meas tran v_t3g0_stop find v(xdut.t3_0) at={t_recycle_stop}
.meas tran v_t1g1_stop find v(xdut.t1_1) at={t_recycle_stop}
.meas tran v_t2g1_stop find v(xdut.t2_1) at={t_recycle_stop}
.meas tran v_t3g1_stop find v(xdut.t3_1) at={t_recycle_stop}
.meas tran v_t1g2_stop find v(xdut.t1_2) at={t_recycle_stop}
.meas tran v_t2g2_stop find v(xdut.t2_2) at={t_recycle_stop}
.meas tran v_t3g2_stop find v(xdut.t3_2) at={t_recycle_stop}
.meas tran v_t1g3_stop find v(xdut.t1_3) at={t_recycle_stop}
.meas tran v_t2g3_stop find v(xdut.t2_3) at={t_recycle_stop}
.meas tran v_t3g3_stop find v(xdut.t3_3) at={t_recycle_stop}
.meas tran tank_drift_pct param='100*abs(c_tank*(v_t1g0_stop-v_t1g0_start+v_t2g0_stop-v_t2g0_start+v_t3g0_stop-v_t3g0_start+v_t1g1_stop-v_t1g1_start+v_t2g1_stop-v_t2g1_start+v_t3g1_stop-v_t3g1_start+v_t1g2_stop-v_t1g2_start+v_t2g2_stop-v_t2g2_start+v_t3g2_stop-v_t3g2_start+v_t1g3_stop-v_t1g3_start+v_t2g3_stop-v_t2g3_start+v_t3g3_stop-v_t3g3_start))*vdd/(8*e_baseline_fj*1e-15)'

* the largest move of any rail, and the change of the energy the tanks store, as a share of the baseline energy
.meas tran tank_rail_change_mv param='1000*max(max(max(max(max(max(max(max(max(max(max(abs(v_t1g0_stop-v_t1g0_start),abs(v_t2g0_stop-v_t2g0_start)),abs(v_t3g0_stop-v_t3g0_start)),abs(v_t1g1_stop-v_t1g1_start)),abs(v_t2g1_stop-v_t2g1_start)),abs(v_t3g1_stop-v_t3g1_start)),abs(v_t1g2_stop-v_t1g2_start)),abs(v_t2g2_stop-v_t2g2_start)),abs(v_t3g2_stop-v_t3g2_start)),abs(v_t1g3_stop-v_t1g3_start)),abs(v_t2g3_stop-v_t2g3_start)),abs(v_t3g3_stop-v_t3g3_start))'
.meas tran tank_energy_pct param='100*c_tank/2*(v_t1g0_stop*v_t1g0_stop-v_t1g0_start*v_t1g0_start+v_t2g0_stop*v_t2g0_stop-v_t2g0_start*v_t2g0_start+v_t3g0_stop*v_t3g0_stop-v_t3g0_start*v_t3g0_start+v_t1g1_stop*v_t1g1_stop-v_t1g1_start*v_t1g1_start+v_t2g1_stop*v_t2g1_stop-v_t2g1_start*v_t2g1_start+v_t3g1_stop*v_t3g1_stop-v_t3g1_start*v_t3g1_start+v_t1g2_stop*v_t1g2_stop-v_t1g2_start*v_t1g2_start+v_t2g2_stop*v_t2g2_stop-v_t2g2_start*v_t2g2_start+v_t3g2_stop*v_t3g2_stop-v_t3g2_start*v_t3g2_start+v_t1g3_stop*v_t1g3_stop-v_t1g3_start*v_t1g3_start+v_t2g3_stop*v_t2g3_stop-v_t2g3_start*v_t2g3_start+v_t3g3_stop*v_t3g3_stop-v_t3g3_start*v_t3g3_start)/(8*e_baseline_fj*1e-15)'

* a step longer than a tap can skip an edge of the timing chain or clock an enable flip-flop twice
* uic: the run starts from the .ic lines of the stimulus and of this deck, not from an operating point
.tran 0.5n {t_stop} 0 50p uic

* the control block runs the .tran line once, so that .meas param lines see their inputs,
* and quits, since ngspice -b otherwise runs the .tran again after the block when a deck has .meas lines
.control
save v(clk) v(xdut.pre_n) v(xdut.wm) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.wd) v(xdut.wl_en) v(xdut.se) v(cells_off_rail)
+ v(xdut.xgroup3.xrecycler.s1_gate) v(xdut.xgroup3.xrecycler.s2_gate) v(xdut.xgroup3.xrecycler.s2_n) v(xdut.xgroup3.xrecycler.s3_n) v(xdut.xgroup3.xrecycler.wd_gate) v(xdut.t1_3) v(xdut.t2_3) v(xdut.t3_3)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14)
+ v(xdut.xgroup0.bus) v(xdut.xgroup1.bus) v(xdut.xgroup2.bus) v(xdut.xgroup3.bus)
run
set wr_singlescale
set wr_vecnames
wrdata energy.dat v(clk) v(xdut.pre_n) v(xdut.wm) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.wd) v(xdut.wl_en) v(xdut.se) v(cells_off_rail)
+ v(xdut.xgroup3.xrecycler.s1_gate) v(xdut.xgroup3.xrecycler.s2_gate) v(xdut.xgroup3.xrecycler.s2_n) v(xdut.xgroup3.xrecycler.s3_n) v(xdut.xgroup3.xrecycler.wd_gate) v(xdut.t1_3) v(xdut.t2_3) v(xdut.t3_3)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14)
+ v(xdut.xgroup0.bus) v(xdut.xgroup1.bus) v(xdut.xgroup2.bus) v(xdut.xgroup3.bus)
quit
.endc
.end
