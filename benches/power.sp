* tayro power bench: alternating word writes and reads of random data at 50 MHz, after two warm-up pairs
.include ../cells/tayro_macro.sp
.include pins.sp
.include ../tests/cases/power.stim.sp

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

.save i(vdd) i(vddb)

* energy of each measured cycle, the controller's own supply left out
.meas tran q_vdd_write4 integ i(vdd) from=95n to=115n
.meas tran q_vdd_write6 integ i(vdd) from=135n to=155n
.meas tran q_vdd_write8 integ i(vdd) from=175n to=195n
.meas tran q_vdd_write10 integ i(vdd) from=215n to=235n
.meas tran q_vdd_write12 integ i(vdd) from=255n to=275n
.meas tran q_vdd_write14 integ i(vdd) from=295n to=315n
.meas tran q_vdd_write16 integ i(vdd) from=335n to=355n
.meas tran q_vdd_write18 integ i(vdd) from=375n to=395n
.meas tran q_vdd_write20 integ i(vdd) from=415n to=435n
.meas tran q_vdd_write22 integ i(vdd) from=455n to=475n
.meas tran q_vdd_write24 integ i(vdd) from=495n to=515n
.meas tran q_vdd_write26 integ i(vdd) from=535n to=555n
.meas tran q_vdd_write28 integ i(vdd) from=575n to=595n
.meas tran q_vdd_write30 integ i(vdd) from=615n to=635n
.meas tran q_vdd_write32 integ i(vdd) from=655n to=675n
.meas tran q_vdd_write34 integ i(vdd) from=695n to=715n
.meas tran e_write_vdd_fj param='-(q_vdd_write4+q_vdd_write6+q_vdd_write8+q_vdd_write10+q_vdd_write12+q_vdd_write14+q_vdd_write16+q_vdd_write18+q_vdd_write20+q_vdd_write22+q_vdd_write24+q_vdd_write26+q_vdd_write28+q_vdd_write30+q_vdd_write32+q_vdd_write34)*vdd/16*1e15'
.meas tran q_vddb_write4 integ i(vddb) from=95n to=115n
.meas tran q_vddb_write6 integ i(vddb) from=135n to=155n
.meas tran q_vddb_write8 integ i(vddb) from=175n to=195n
.meas tran q_vddb_write10 integ i(vddb) from=215n to=235n
.meas tran q_vddb_write12 integ i(vddb) from=255n to=275n
.meas tran q_vddb_write14 integ i(vddb) from=295n to=315n
.meas tran q_vddb_write16 integ i(vddb) from=335n to=355n
.meas tran q_vddb_write18 integ i(vddb) from=375n to=395n
.meas tran q_vddb_write20 integ i(vddb) from=415n to=435n
.meas tran q_vddb_write22 integ i(vddb) from=455n to=475n
.meas tran q_vddb_write24 integ i(vddb) from=495n to=515n
.meas tran q_vddb_write26 integ i(vddb) from=535n to=555n
.meas tran q_vddb_write28 integ i(vddb) from=575n to=595n
.meas tran q_vddb_write30 integ i(vddb) from=615n to=635n
.meas tran q_vddb_write32 integ i(vddb) from=655n to=675n
.meas tran q_vddb_write34 integ i(vddb) from=695n to=715n
.meas tran e_write_vddb_fj param='-(q_vddb_write4+q_vddb_write6+q_vddb_write8+q_vddb_write10+q_vddb_write12+q_vddb_write14+q_vddb_write16+q_vddb_write18+q_vddb_write20+q_vddb_write22+q_vddb_write24+q_vddb_write26+q_vddb_write28+q_vddb_write30+q_vddb_write32+q_vddb_write34)*vdd/16*1e15'
.meas tran q_vdd_read5 integ i(vdd) from=115n to=135n
.meas tran q_vdd_read7 integ i(vdd) from=155n to=175n
.meas tran q_vdd_read9 integ i(vdd) from=195n to=215n
.meas tran q_vdd_read11 integ i(vdd) from=235n to=255n
.meas tran q_vdd_read13 integ i(vdd) from=275n to=295n
.meas tran q_vdd_read15 integ i(vdd) from=315n to=335n
.meas tran q_vdd_read17 integ i(vdd) from=355n to=375n
.meas tran q_vdd_read19 integ i(vdd) from=395n to=415n
.meas tran q_vdd_read21 integ i(vdd) from=435n to=455n
.meas tran q_vdd_read23 integ i(vdd) from=475n to=495n
.meas tran q_vdd_read25 integ i(vdd) from=515n to=535n
.meas tran q_vdd_read27 integ i(vdd) from=555n to=575n
.meas tran q_vdd_read29 integ i(vdd) from=595n to=615n
.meas tran q_vdd_read31 integ i(vdd) from=635n to=655n
.meas tran q_vdd_read33 integ i(vdd) from=675n to=695n
.meas tran q_vdd_read35 integ i(vdd) from=715n to=735n
.meas tran e_read_vdd_fj param='-(q_vdd_read5+q_vdd_read7+q_vdd_read9+q_vdd_read11+q_vdd_read13+q_vdd_read15+q_vdd_read17+q_vdd_read19+q_vdd_read21+q_vdd_read23+q_vdd_read25+q_vdd_read27+q_vdd_read29+q_vdd_read31+q_vdd_read33+q_vdd_read35)*vdd/16*1e15'
.meas tran q_vddb_read5 integ i(vddb) from=115n to=135n
.meas tran q_vddb_read7 integ i(vddb) from=155n to=175n
.meas tran q_vddb_read9 integ i(vddb) from=195n to=215n
.meas tran q_vddb_read11 integ i(vddb) from=235n to=255n
.meas tran q_vddb_read13 integ i(vddb) from=275n to=295n
.meas tran q_vddb_read15 integ i(vddb) from=315n to=335n
.meas tran q_vddb_read17 integ i(vddb) from=355n to=375n
.meas tran q_vddb_read19 integ i(vddb) from=395n to=415n
.meas tran q_vddb_read21 integ i(vddb) from=435n to=455n
.meas tran q_vddb_read23 integ i(vddb) from=475n to=495n
.meas tran q_vddb_read25 integ i(vddb) from=515n to=535n
.meas tran q_vddb_read27 integ i(vddb) from=555n to=575n
.meas tran q_vddb_read29 integ i(vddb) from=595n to=615n
.meas tran q_vddb_read31 integ i(vddb) from=635n to=655n
.meas tran q_vddb_read33 integ i(vddb) from=675n to=695n
.meas tran q_vddb_read35 integ i(vddb) from=715n to=735n
.meas tran e_read_vddb_fj param='-(q_vddb_read5+q_vddb_read7+q_vddb_read9+q_vddb_read11+q_vddb_read13+q_vddb_read15+q_vddb_read17+q_vddb_read19+q_vddb_read21+q_vddb_read23+q_vddb_read25+q_vddb_read27+q_vddb_read29+q_vddb_read31+q_vddb_read33+q_vddb_read35)*vdd/16*1e15'
.meas tran q_vdd_all integ i(vdd) from={t_pairs_start} to={t_pairs_stop}
.meas tran q_vddb_all integ i(vddb) from={t_pairs_start} to={t_pairs_stop}
.meas tran avg_uw param='-(q_vdd_all+q_vddb_all)*vdd/(t_pairs_stop-t_pairs_start)*1e6'

* a step longer than a tap can skip an edge of the timing chain or clock an enable flip-flop twice
.tran 0.5n {t_stop} 0 50p

* the control block runs the .tran line once, so that .meas param lines see their inputs,
* and quits, since ngspice -b otherwise runs the .tran again after the block when a deck has .meas lines
.control
save v(clk) v(xdut.xcore.pre_n) v(xdut.xcore.wm) v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.s3) v(xdut.xcore.wd) v(xdut.xcore.wl_en) v(xdut.xcore.se) v(cells_off_rail)
+ v(xdut.xcore.xgroup3.xrecycler.s1_gate) v(xdut.xcore.xgroup3.xrecycler.s2_gate) v(xdut.xcore.xgroup3.xrecycler.s2_n) v(xdut.xcore.xgroup3.xrecycler.s3_n) v(xdut.xcore.xgroup3.xrecycler.wd_gate)
+ v(xdut.xcore.wl1) v(xdut.xcore.wl3) v(xdut.xcore.wl5) v(xdut.xcore.wl6) v(xdut.xcore.wl7) v(xdut.xcore.wl8) v(xdut.xcore.wl9) v(xdut.xcore.wl11) v(xdut.xcore.wl13) v(xdut.xcore.wl14) v(xdut.xcore.wl15)
+ v(xdut.xcore.xgroup0.bus) v(xdut.xcore.xgroup1.bus) v(xdut.xcore.xgroup2.bus) v(xdut.xcore.xgroup3.bus)
run
set wr_singlescale
set wr_vecnames
wrdata power.dat v(clk) v(xdut.xcore.pre_n) v(xdut.xcore.wm) v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.s3) v(xdut.xcore.wd) v(xdut.xcore.wl_en) v(xdut.xcore.se) v(cells_off_rail)
+ v(xdut.xcore.xgroup3.xrecycler.s1_gate) v(xdut.xcore.xgroup3.xrecycler.s2_gate) v(xdut.xcore.xgroup3.xrecycler.s2_n) v(xdut.xcore.xgroup3.xrecycler.s3_n) v(xdut.xcore.xgroup3.xrecycler.wd_gate)
+ v(xdut.xcore.wl1) v(xdut.xcore.wl3) v(xdut.xcore.wl5) v(xdut.xcore.wl6) v(xdut.xcore.wl7) v(xdut.xcore.wl8) v(xdut.xcore.wl9) v(xdut.xcore.wl11) v(xdut.xcore.wl13) v(xdut.xcore.wl14) v(xdut.xcore.wl15)
+ v(xdut.xcore.xgroup0.bus) v(xdut.xcore.xgroup1.bus) v(xdut.xcore.xgroup2.bus) v(xdut.xcore.xgroup3.bus)
quit
.endc
.end
