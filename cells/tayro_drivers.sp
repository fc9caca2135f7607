.subckt tayro_drivers PRE_N_IN WM_IN S1_IN S2_IN S3_IN WD_IN WL_EN_IN WL_READ_IN SE_IN AQ0_IN AQ1_IN AQ2_IN AQ3_IN PRE_N WM S1 S2 S3 WD WL_EN SE AQ0 AQ1 AQ2 AQ3 VDD VDDBP VDDBW VDDBR VSS
* PRE_N driver
xppre_n1 pre_n_b PRE_N_IN VDDBP VDDBP sky130_fd_pr__pfet_01v8 w=2.2 l=0.18 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ small input, fanout about five, l 0.18 for leakage
xnpre_n1 pre_n_b PRE_N_IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input
xppre_n2 PRE_N pre_n_b VDDBP VDDBP sky130_fd_pr__pfet_01v8 w=12 l=0.18 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ rise about 100 ps into 70 fF, l 0.18 for leakage
xnpre_n2 PRE_N pre_n_b VSS VSS sky130_fd_pr__nfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ fall about 100 ps into 70 fF

* WM driver
xpwm1 wm_b WM_IN VDDBW VDDBW sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small input, fanout about five, l 0.18 for leakage
xnwm1 wm_b WM_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ small input
xpwm2 WM wm_b VDDBW VDDBW sky130_fd_pr__pfet_01v8 w=10.3 l=0.18 ad=2.99 as=2.99 pd=21.2 ps=21.2 $ rise about 100 ps into 60 fF, l 0.18 for leakage
xnwm2 WM wm_b VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fall about 100 ps into 60 fF

* S1 driver
xps11 s1_b S1_IN VDDBR VDDBR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, l 0.18 for leakage
xns11 s1_b S1_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps12 S1 s1_b VDDBR VDDBR sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ a quarter of a 100 ps driver, from the energy sweep: the edge is short against a 0.58 ns step, l 0.18 for leakage
xns12 S1 s1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, from the energy sweep

* S2 driver
xps21 s2_b S2_IN VDDBR VDDBR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, l 0.18 for leakage
xns21 s2_b S2_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps22 S2 s2_b VDDBR VDDBR sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ a quarter of a 100 ps driver, from the energy sweep: the edge is short against a 0.58 ns step, l 0.18 for leakage
xns22 S2 s2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, from the energy sweep

* S3 driver
xps31 s3_b S3_IN VDDBR VDDBR sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, l 0.18 for leakage
xns31 s3_b S3_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps32 S3 s3_b VDDBR VDDBR sky130_fd_pr__pfet_01v8 w=1.3 l=0.18 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ a quarter of a 100 ps driver, from the energy sweep: the edge is short against a 0.58 ns step, l 0.18 for leakage
xns32 S3 s3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the minimum for the doubled local T3 drivers: at 0.42 um the precharge came on before T3 was off at ss -40 C under mismatch

* WD driver
xpwd1 wd_b WD_IN VDDBW VDDBW sky130_fd_pr__pfet_01v8 w=1.1 l=0.18 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ small input, fanout about five, l 0.18 for leakage
xnwd1 wd_b WD_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small input
xpwd2 WD wd_b VDDBW VDDBW sky130_fd_pr__pfet_01v8 w=5.2 l=0.18 ad=1.51 as=1.51 pd=11 ps=11 $ rise about 100 ps into 30 fF, l 0.18 for leakage
xnwd2 WD wd_b VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fall about 100 ps into 30 fF

* WL_EN driver
xpwl_en1 wl_en_b WL_EN_IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input, fanout about five with the nand's 2 um nfet, l 0.18 for leakage
xnwl_en1 wl_en_b WL_EN_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small input
xpwl_read1 wl_read_b WL_READ_IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.8 l=0.18 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ as the write input
xnwl_read1 wl_read_b WL_READ_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as the write input
xpwl_en2 WL_EN wl_en_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ rise about 100 ps into 20 fF, l 0.18 for leakage
xpwl_read2 WL_EN wl_read_b VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.18 ad=1.01 as=1.01 pd=7.58 ps=7.58 $ nand of the write and read windows, each side as the one-input driver
xnwl_en2 WL_EN wl_en_b wl_en_m VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2.15 $ output side, so that the write window's close finds the inner node discharged
xnwl_read2 wl_en_m wl_read_b VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2.15 ps=4.58 $ two in series at twice the one-input 1 um, fall about 100 ps into 20 fF

* SE driver
xpse1 se_b SE_IN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.18 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ small input, fanout about five, l 0.18 for leakage
xnse1 se_b SE_IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ small input
xpse2 SE se_b VDD VDD sky130_fd_pr__pfet_01v8 w=13.5 l=0.18 ad=3.91 as=3.91 pd=27.6 ps=27.6 $ rise about 100 ps into 80 fF, l 0.18 for leakage
xnse2 SE se_b VSS VSS sky130_fd_pr__nfet_01v8 w=3.8 l=0.15 ad=1.1 as=1.1 pd=8.18 ps=8.18 $ fall about 100 ps into 80 fF

* AQ0 driver
xpaq01 aq0_b AQ0_IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ small input, fanout about five, l 0.18 for leakage
xnaq01 aq0_b AQ0_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small input
xpaq02 AQ0 aq0_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.18 ad=0.507 as=0.507 pd=4.08 ps=4.08 $ rise about 100 ps into 10 fF, l 0.18 for leakage
xnaq02 AQ0 aq0_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ fall about 100 ps into 10 fF

* AQ1 driver
xpaq11 aq1_b AQ1_IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ small input, fanout about five, l 0.18 for leakage
xnaq11 aq1_b AQ1_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small input
xpaq12 AQ1 aq1_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.18 ad=0.507 as=0.507 pd=4.08 ps=4.08 $ rise about 100 ps into 10 fF, l 0.18 for leakage
xnaq12 AQ1 aq1_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ fall about 100 ps into 10 fF

* AQ2 driver
xpaq21 aq2_b AQ2_IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ small input, fanout about five, l 0.18 for leakage
xnaq21 aq2_b AQ2_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small input
xpaq22 AQ2 aq2_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.18 ad=0.507 as=0.507 pd=4.08 ps=4.08 $ rise about 100 ps into 10 fF, l 0.18 for leakage
xnaq22 AQ2 aq2_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ fall about 100 ps into 10 fF

* AQ3 driver
xpaq31 aq3_b AQ3_IN VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ small input, fanout about five, l 0.18 for leakage
xnaq31 aq3_b AQ3_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small input
xpaq32 AQ3 aq3_b VDD VDD sky130_fd_pr__pfet_01v8 w=1.75 l=0.18 ad=0.507 as=0.507 pd=4.08 ps=4.08 $ rise about 100 ps into 10 fF, l 0.18 for leakage
xnaq32 AQ3 aq3_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ fall about 100 ps into 10 fF
.ends tayro_drivers
