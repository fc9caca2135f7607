* tayro standby bench: supply current with the clock stopped, and with it running while EN is low
.include ../cells/tayro_macro.sp
.include pins.sp
.include ../tests/cases/standby.stim.sp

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

* stopped-clock window for the tank currents
.csparam t_stopped_start={t_stopped_start} t_stopped_stop={t_stopped_stop}

.save i(vdd) i(vddb) i(vddc)

* currents of every macro supply
.meas tran i_vdd_stopped avg i(vdd) from={t_stopped_start} to={t_stopped_stop}
.meas tran i_vddb_stopped avg i(vddb) from={t_stopped_start} to={t_stopped_stop}
.meas tran i_vddc_stopped avg i(vddc) from={t_stopped_start} to={t_stopped_stop}
.meas tran idd_ua param='-(i_vdd_stopped+i_vddb_stopped+i_vddc_stopped)*1e6'
.meas tran i_vdd_running avg i(vdd) from={t_running_start} to={t_running_stop}
.meas tran i_vddb_running avg i(vddb) from={t_running_start} to={t_running_stop}
.meas tran i_vddc_running avg i(vddc) from={t_running_start} to={t_running_stop}
.meas tran idd_clock_running_ua param='-(i_vdd_running+i_vddb_running+i_vddc_running)*1e6'

* device bypass is turned off because it keeps the last current of a device whose voltages barely move,
* which buries the tank currents in noise
.option bypass=0

* the operating point's direct Newton iteration does not converge on this deck at ff, and noopiter sends it straight
* to the gmin stepping where it ended anyway. The figures are unchanged and the run is about 80 s shorter.
.option noopiter

* a step longer than a tap can skip an edge of the timing chain or clock an enable flip-flop twice
* this bench alone starts from an operating point: it makes no access, so nothing drives the buses, and from a uic start
* (every bus at 0 V) T2 leaked into its bus at 0.11 nA through the stopped-clock window at ff, 85 C (doc/failures.rst)
.tran 0.5n {t_stop} 0 50p

* the control block runs the .tran line once, so that .meas param lines see their inputs,
* and quits, since ngspice -b otherwise runs the .tran again after the block when a deck has .meas lines
.control
save v(clk) v(xdut.xcore.pre_n) v(xdut.xcore.wm) v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.s3) v(xdut.xcore.wd) v(xdut.xcore.wl_en) v(xdut.xcore.se) v(cells_off_rail)
+ v(xdut.xcore.xgroup3.xrecycler.s1_gate) v(xdut.xcore.xgroup3.xrecycler.s2_gate) v(xdut.xcore.xgroup3.xrecycler.s2_n) v(xdut.xcore.xgroup3.xrecycler.s3_n) v(xdut.xcore.xgroup3.xrecycler.wd_gate) v(xdut.xcore.xgroup3.bus) v(xdut.xcore.t1_3) v(xdut.xcore.t2_3) v(xdut.xcore.t3_3)
save @c.xdut.xcore.xgroup0.xrecycler.xtank_t1.c1[i] @c.xdut.xcore.xgroup1.xrecycler.xtank_t1.c1[i] @c.xdut.xcore.xgroup2.xrecycler.xtank_t1.c1[i] @c.xdut.xcore.xgroup3.xrecycler.xtank_t1.c1[i] @c.xdut.xcore.xgroup0.xrecycler.xtank_t2.c1[i] @c.xdut.xcore.xgroup1.xrecycler.xtank_t2.c1[i] @c.xdut.xcore.xgroup2.xrecycler.xtank_t2.c1[i] @c.xdut.xcore.xgroup3.xrecycler.xtank_t2.c1[i] @c.xdut.xcore.xgroup0.xrecycler.xtank_t3.c1[i] @c.xdut.xcore.xgroup1.xrecycler.xtank_t3.c1[i] @c.xdut.xcore.xgroup2.xrecycler.xtank_t3.c1[i] @c.xdut.xcore.xgroup3.xrecycler.xtank_t3.c1[i]
run

* current through each tank capacitor, positive into the tank
let stopped_window = time ge t_stopped_start and time le t_stopped_stop
let tank_t1_0 = @c.xdut.xcore.xgroup0.xrecycler.xtank_t1.c1[i]
let tank_t1_1 = @c.xdut.xcore.xgroup1.xrecycler.xtank_t1.c1[i]
let tank_t1_2 = @c.xdut.xcore.xgroup2.xrecycler.xtank_t1.c1[i]
let tank_t1_3 = @c.xdut.xcore.xgroup3.xrecycler.xtank_t1.c1[i]
let tank_t2_0 = @c.xdut.xcore.xgroup0.xrecycler.xtank_t2.c1[i]
let tank_t2_1 = @c.xdut.xcore.xgroup1.xrecycler.xtank_t2.c1[i]
let tank_t2_2 = @c.xdut.xcore.xgroup2.xrecycler.xtank_t2.c1[i]
let tank_t2_3 = @c.xdut.xcore.xgroup3.xrecycler.xtank_t2.c1[i]
let tank_t3_0 = @c.xdut.xcore.xgroup0.xrecycler.xtank_t3.c1[i]
let tank_t3_1 = @c.xdut.xcore.xgroup1.xrecycler.xtank_t3.c1[i]
let tank_t3_2 = @c.xdut.xcore.xgroup2.xrecycler.xtank_t3.c1[i]
let tank_t3_3 = @c.xdut.xcore.xgroup3.xrecycler.xtank_t3.c1[i]

set wr_singlescale
set wr_vecnames
wrdata standby.dat v(clk) v(xdut.xcore.pre_n) v(xdut.xcore.wm) v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.s3) v(xdut.xcore.wd) v(xdut.xcore.wl_en) v(xdut.xcore.se) v(cells_off_rail) stopped_window tank_t1_0 tank_t1_1 tank_t1_2 tank_t1_3 tank_t2_0 tank_t2_1 tank_t2_2 tank_t2_3 tank_t3_0 tank_t3_1 tank_t3_2 tank_t3_3
+ v(xdut.xcore.xgroup3.xrecycler.s1_gate) v(xdut.xcore.xgroup3.xrecycler.s2_gate) v(xdut.xcore.xgroup3.xrecycler.s2_n) v(xdut.xcore.xgroup3.xrecycler.s3_n) v(xdut.xcore.xgroup3.xrecycler.wd_gate) v(xdut.xcore.xgroup3.bus) v(xdut.xcore.t1_3) v(xdut.xcore.t2_3) v(xdut.xcore.t3_3)
quit
.endc
.end
