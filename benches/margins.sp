* tayro enable margins: the far group's word line against WD, S1, SE and the precharge in both writes and a read of the column bench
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

* word line 9 is written in the first and third accesses and read in the second
.save v(xdut.wl9) v(xdut.s1) v(xdut.wd) v(xdut.se) v(xdut.pre_n) v(xdut.xgroup3.xcell_r9_c3.q) v(xdut.xgroup3.xcell_r9_c3.qb)

* write word line open (above half the supply) and closed (below 10%)
.meas tran word_line_open_0 when v(xdut.wl9)={0.5*vdd} rise=1 td={first_edge}
.meas tran word_line_half_0 when v(xdut.wl9)={0.5*vdd} fall=1 td={first_edge}
.meas tran word_line_closed_0 when v(xdut.wl9)={0.1*vdd} fall=1 td={first_edge}
.meas tran word_line_closed_1 when v(xdut.wl9)={0.1*vdd} fall=1 td={first_edge+2*period}

* the second write flips cell 9 of column 3 from 0 to 1
.meas tran word_line_open_1 when v(xdut.wl9)={0.5*vdd} rise=1 td={first_edge+2*period}
.meas tran cell_flipped_1 when v(xdut.xgroup3.xcell_r9_c3.q)=v(xdut.xgroup3.xcell_r9_c3.qb) td={first_edge+2*period}

* s1 up-step, the second rise of each write
.meas tran s1_up_0 when v(xdut.s1)={0.5*vdd} rise=2 td={first_edge}
.meas tran s1_up_1 when v(xdut.s1)={0.5*vdd} rise=2 td={first_edge+2*period}

* write data released
.meas tran wd_off_0 when v(xdut.wd)={0.5*vdd} fall=1 td={first_edge}
.meas tran wd_off_1 when v(xdut.wd)={0.5*vdd} fall=1 td={first_edge+2*period}

* read
* the precharge pfets are off once PRE_N is within their lowest threshold, 0.24 V, of the supply
.meas tran read_precharge_off when v(xdut.pre_n)={vdd-0.24} rise=1 td={first_edge+period}
.meas tran read_word_line_open when v(xdut.wl9)={0.1*vdd} rise=1 td={first_edge+period}
.meas tran read_word_line_closed when v(xdut.wl9)={0.1*vdd} fall=1 td={first_edge+period}
.meas tran read_sense when v(xdut.se)={0.5*vdd} rise=1 td={first_edge+period}

.meas tran write_word_line_ns param='(word_line_half_0-word_line_open_0)*1e9'
.meas tran write_time_ns param='(cell_flipped_1-word_line_open_1)*1e9'
.meas tran s1_after_word_line_10pct_ps param='min(s1_up_0-word_line_closed_0, s1_up_1-word_line_closed_1)*1e12'
.meas tran wd_after_word_line_10pct_ps param='min(wd_off_0-word_line_closed_0, wd_off_1-word_line_closed_1)*1e12'
.meas tran se_after_read_word_line_ps param='(read_sense-read_word_line_closed)*1e12'
.meas tran read_word_line_after_precharge_ps param='(read_word_line_open-read_precharge_off)*1e12'

* uic: the run starts from the .ic lines of the stimulus and of this deck, not from an operating point
.tran 0.5n {t_stop} 0 50p uic

* ngspice -b runs the .tran again after a control block when a deck has .meas lines, so the block runs it once and quits
.control
save v(clk) v(xdut.pre_n) v(xdut.wm) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.wd) v(xdut.wl_en) v(xdut.se) v(cells_off_rail)
+ v(xdut.wl9) v(xdut.xgroup3.xcell_r9_c3.q) v(xdut.xgroup3.xcell_r9_c3.qb)
+ v(xdut.xgroup3.xrecycler.s1_gate) v(xdut.xgroup3.xrecycler.s2_gate) v(xdut.xgroup3.xrecycler.s2_n) v(xdut.xgroup3.xrecycler.s3_n) v(xdut.xgroup3.xrecycler.wd_gate) v(xdut.xgroup3.bus) v(t1) v(t2) v(t3)
run
set wr_singlescale
set wr_vecnames
wrdata margins.dat v(clk) v(xdut.pre_n) v(xdut.wm) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.wd) v(xdut.wl_en) v(xdut.se) v(cells_off_rail)
+ v(xdut.xgroup3.xrecycler.s1_gate) v(xdut.xgroup3.xrecycler.s2_gate) v(xdut.xgroup3.xrecycler.s2_n) v(xdut.xgroup3.xrecycler.s3_n) v(xdut.xgroup3.xrecycler.wd_gate) v(t1) v(t2) v(t3)
+ v(xdut.wl9) v(xdut.xgroup3.bus)
quit
.endc
.end
