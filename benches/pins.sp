.subckt tayro_bench_inputs CLK_src RST_N_src EN_src WE_src RCY_EN_src A0_src A1_src A2_src A3_src D0_src D1_src D2_src D3_src D4_src D5_src D6_src D7_src D8_src D9_src D10_src D11_src D12_src D13_src D14_src D15_src CLK RST_N EN WE RCY_EN A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 VBENCH VSS
xbuffer_clk CLK_src VSS VSS VBENCH VBENCH CLK sky130_fd_sc_hd__buf_2
xbuffer_rst_n RST_N_src VSS VSS VBENCH VBENCH RST_N sky130_fd_sc_hd__buf_2
xbuffer_en EN_src VSS VSS VBENCH VBENCH EN sky130_fd_sc_hd__buf_2
xbuffer_we WE_src VSS VSS VBENCH VBENCH WE sky130_fd_sc_hd__buf_2
xbuffer_rcy_en RCY_EN_src VSS VSS VBENCH VBENCH RCY_EN sky130_fd_sc_hd__buf_2
xbuffer_a0 A0_src VSS VSS VBENCH VBENCH A0 sky130_fd_sc_hd__buf_2
xbuffer_a1 A1_src VSS VSS VBENCH VBENCH A1 sky130_fd_sc_hd__buf_2
xbuffer_a2 A2_src VSS VSS VBENCH VBENCH A2 sky130_fd_sc_hd__buf_2
xbuffer_a3 A3_src VSS VSS VBENCH VBENCH A3 sky130_fd_sc_hd__buf_2
xbuffer_d0 D0_src VSS VSS VBENCH VBENCH D0 sky130_fd_sc_hd__buf_2
xbuffer_d1 D1_src VSS VSS VBENCH VBENCH D1 sky130_fd_sc_hd__buf_2
xbuffer_d2 D2_src VSS VSS VBENCH VBENCH D2 sky130_fd_sc_hd__buf_2
xbuffer_d3 D3_src VSS VSS VBENCH VBENCH D3 sky130_fd_sc_hd__buf_2
xbuffer_d4 D4_src VSS VSS VBENCH VBENCH D4 sky130_fd_sc_hd__buf_2
xbuffer_d5 D5_src VSS VSS VBENCH VBENCH D5 sky130_fd_sc_hd__buf_2
xbuffer_d6 D6_src VSS VSS VBENCH VBENCH D6 sky130_fd_sc_hd__buf_2
xbuffer_d7 D7_src VSS VSS VBENCH VBENCH D7 sky130_fd_sc_hd__buf_2
xbuffer_d8 D8_src VSS VSS VBENCH VBENCH D8 sky130_fd_sc_hd__buf_2
xbuffer_d9 D9_src VSS VSS VBENCH VBENCH D9 sky130_fd_sc_hd__buf_2
xbuffer_d10 D10_src VSS VSS VBENCH VBENCH D10 sky130_fd_sc_hd__buf_2
xbuffer_d11 D11_src VSS VSS VBENCH VBENCH D11 sky130_fd_sc_hd__buf_2
xbuffer_d12 D12_src VSS VSS VBENCH VBENCH D12 sky130_fd_sc_hd__buf_2
xbuffer_d13 D13_src VSS VSS VBENCH VBENCH D13 sky130_fd_sc_hd__buf_2
xbuffer_d14 D14_src VSS VSS VBENCH VBENCH D14 sky130_fd_sc_hd__buf_2
xbuffer_d15 D15_src VSS VSS VBENCH VBENCH D15 sky130_fd_sc_hd__buf_2
.ends tayro_bench_inputs

* each Q drives an inv_1 and 20 fF of wire, the load that the sense amplifier is sized for
.subckt tayro_bench_loads Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VBENCH VSS
xload0 Q0 VSS VSS VBENCH VBENCH load0 sky130_fd_sc_hd__inv_1
cwire0 Q0 VSS 20f
xload1 Q1 VSS VSS VBENCH VBENCH load1 sky130_fd_sc_hd__inv_1
cwire1 Q1 VSS 20f
xload2 Q2 VSS VSS VBENCH VBENCH load2 sky130_fd_sc_hd__inv_1
cwire2 Q2 VSS 20f
xload3 Q3 VSS VSS VBENCH VBENCH load3 sky130_fd_sc_hd__inv_1
cwire3 Q3 VSS 20f
xload4 Q4 VSS VSS VBENCH VBENCH load4 sky130_fd_sc_hd__inv_1
cwire4 Q4 VSS 20f
xload5 Q5 VSS VSS VBENCH VBENCH load5 sky130_fd_sc_hd__inv_1
cwire5 Q5 VSS 20f
xload6 Q6 VSS VSS VBENCH VBENCH load6 sky130_fd_sc_hd__inv_1
cwire6 Q6 VSS 20f
xload7 Q7 VSS VSS VBENCH VBENCH load7 sky130_fd_sc_hd__inv_1
cwire7 Q7 VSS 20f
xload8 Q8 VSS VSS VBENCH VBENCH load8 sky130_fd_sc_hd__inv_1
cwire8 Q8 VSS 20f
xload9 Q9 VSS VSS VBENCH VBENCH load9 sky130_fd_sc_hd__inv_1
cwire9 Q9 VSS 20f
xload10 Q10 VSS VSS VBENCH VBENCH load10 sky130_fd_sc_hd__inv_1
cwire10 Q10 VSS 20f
xload11 Q11 VSS VSS VBENCH VBENCH load11 sky130_fd_sc_hd__inv_1
cwire11 Q11 VSS 20f
xload12 Q12 VSS VSS VBENCH VBENCH load12 sky130_fd_sc_hd__inv_1
cwire12 Q12 VSS 20f
xload13 Q13 VSS VSS VBENCH VBENCH load13 sky130_fd_sc_hd__inv_1
cwire13 Q13 VSS 20f
xload14 Q14 VSS VSS VBENCH VBENCH load14 sky130_fd_sc_hd__inv_1
cwire14 Q14 VSS 20f
xload15 Q15 VSS VSS VBENCH VBENCH load15 sky130_fd_sc_hd__inv_1
cwire15 Q15 VSS 20f
.ends tayro_bench_loads

* the critical slice takes the far group's data only
.subckt tayro_slice_inputs CLK_src RST_N_src EN_src WE_src RCY_EN_src A0_src A1_src A2_src A3_src D12_src D13_src D14_src D15_src CLK RST_N EN WE RCY_EN A0 A1 A2 A3 D12 D13 D14 D15 VBENCH VSS
xbuffer_clk CLK_src VSS VSS VBENCH VBENCH CLK sky130_fd_sc_hd__buf_2
xbuffer_rst_n RST_N_src VSS VSS VBENCH VBENCH RST_N sky130_fd_sc_hd__buf_2
xbuffer_en EN_src VSS VSS VBENCH VBENCH EN sky130_fd_sc_hd__buf_2
xbuffer_we WE_src VSS VSS VBENCH VBENCH WE sky130_fd_sc_hd__buf_2
xbuffer_rcy_en RCY_EN_src VSS VSS VBENCH VBENCH RCY_EN sky130_fd_sc_hd__buf_2
xbuffer_a0 A0_src VSS VSS VBENCH VBENCH A0 sky130_fd_sc_hd__buf_2
xbuffer_a1 A1_src VSS VSS VBENCH VBENCH A1 sky130_fd_sc_hd__buf_2
xbuffer_a2 A2_src VSS VSS VBENCH VBENCH A2 sky130_fd_sc_hd__buf_2
xbuffer_a3 A3_src VSS VSS VBENCH VBENCH A3 sky130_fd_sc_hd__buf_2
xbuffer_d12 D12_src VSS VSS VBENCH VBENCH D12 sky130_fd_sc_hd__buf_2
xbuffer_d13 D13_src VSS VSS VBENCH VBENCH D13 sky130_fd_sc_hd__buf_2
xbuffer_d14 D14_src VSS VSS VBENCH VBENCH D14 sky130_fd_sc_hd__buf_2
xbuffer_d15 D15_src VSS VSS VBENCH VBENCH D15 sky130_fd_sc_hd__buf_2
.ends tayro_slice_inputs

.subckt tayro_slice_loads Q12 Q13 Q14 Q15 VBENCH VSS
xload12 Q12 VSS VSS VBENCH VBENCH load12 sky130_fd_sc_hd__inv_1
cwire12 Q12 VSS 20f
xload13 Q13 VSS VSS VBENCH VBENCH load13 sky130_fd_sc_hd__inv_1
cwire13 Q13 VSS 20f
xload14 Q14 VSS VSS VBENCH VBENCH load14 sky130_fd_sc_hd__inv_1
cwire14 Q14 VSS 20f
xload15 Q15 VSS VSS VBENCH VBENCH load15 sky130_fd_sc_hd__inv_1
cwire15 Q15 VSS 20f
.ends tayro_slice_loads
