.subckt tayro_precharge BL BLB PRE_N VDDBL

xpull_true BL PRE_N VDDBL VDDBL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum device restores 0 V to within 10 mV of VDD in 2.6 ns at ss -40 C
xpull_comp BLB PRE_N VDDBL VDDBL sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the true side

.ends tayro_precharge
