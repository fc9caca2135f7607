.subckt tayro_write_mux BL BLB BUS DQ WM VDDBW VSS

* data inverter
xdata_up dq_n DQ VDDBW VDDBW sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for idle leakage at ff 85 C
xdata_down dq_n DQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* true side select, BL to BUS for a 0
xtrue_nand_up_wm sel_true_n WM VDDBW VDDBW sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.063 as=0.12 pd=0.72 ps=1.42 $ long channel for idle leakage at ff 85 C
xtrue_nand_up_dq sel_true_n dq_n VDDBW VDDBW sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.063 as=0.12 pd=0.72 ps=1.42 $ long channel for idle leakage at ff 85 C
xtrue_nand_down_wm sel_true_n WM true_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.063 pd=1.42 ps=0.72 $ minimum, loads WM
xtrue_nand_down_dq true_stack dq_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.12 pd=0.72 ps=1.42 $ minimum
xtrue_inv_up sel_true sel_true_n VDDBW VDDBW sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long channel for idle leakage at ff 85 C
xtrue_inv_down sel_true sel_true_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* complement side select, BLB to BUS for a 1
xcomp_nand_up_wm sel_comp_n WM VDDBW VDDBW sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.063 as=0.12 pd=0.72 ps=1.42 $ long channel for idle leakage at ff 85 C
xcomp_nand_up_dq sel_comp_n DQ VDDBW VDDBW sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.063 as=0.12 pd=0.72 ps=1.42 $ long channel for idle leakage at ff 85 C
xcomp_nand_down_wm sel_comp_n WM comp_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.063 pd=1.42 ps=0.72 $ minimum, loads WM
xcomp_nand_down_dq comp_stack DQ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.12 pd=0.72 ps=1.42 $ minimum
xcomp_inv_up sel_comp sel_comp_n VDDBW VDDBW sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long channel for idle leakage at ff 85 C
xcomp_inv_down sel_comp sel_comp_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* pass gates
xpass_true_n BL sel_true BUS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ carries the lower steps and the pull-down
xpass_true_p BL sel_true_n BUS VDDBW sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ passes the T3 step and the precharge
xpass_comp_n BLB sel_comp BUS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the true side
xpass_comp_p BLB sel_comp_n BUS VDDBW sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matches the true side

.ends tayro_write_mux
