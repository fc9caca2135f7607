.subckt tayro_sense_amp BL BLB SE WM Q VDD VSS

* input pass gates
xpass_true_se BL SE pass_true VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=0.99 $ small, the sense nodes carry only the latch gates
xpass_true_wm pass_true WM sense_true VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=0.99 ps=2.26 $ in series so that a write never reaches the latch
xpass_comp_se BLB SE pass_comp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.13 pd=2.26 ps=0.99 $ matches the true side
xpass_comp_wm pass_comp WM sense_comp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.13 as=0.24 pd=0.99 ps=2.26 $ matches the true side

* cross-coupled latch
xlatch_true_down sense_true sense_comp tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.15 pd=2.58 ps=1.3 $ area for about 15 mV of offset sigma at ss -40 C
xlatch_comp_down sense_comp sense_true tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.15 pd=2.58 ps=1.3 $ matches the true side
xlatch_true_up sense_true sense_comp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ restores the high side after the decision
xlatch_comp_up sense_comp sense_true VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ matches the true side
xtail tail SE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Q follows SE by 0.5 ns at tt and 0.7 ns at ss -40 C

* output set-reset latch
xset_up held sense_comp VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.063 as=0.12 pd=0.72 ps=1.42 $ long channel for idle leakage at ff 85 C
xset_up_fb held held_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.063 as=0.12 pd=0.72 ps=1.42 $ long channel for idle leakage at ff 85 C
xset_down held sense_comp set_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.063 pd=1.42 ps=0.72 $ minimum
xset_down_fb set_stack held_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.12 pd=0.72 ps=1.42 $ minimum
xreset_up held_n sense_true VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.063 as=0.12 pd=0.72 ps=1.42 $ long channel for idle leakage at ff 85 C
xreset_up_fb held_n held VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.063 as=0.12 pd=0.72 ps=1.42 $ long channel for idle leakage at ff 85 C
xreset_down held_n sense_true reset_stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.063 pd=1.42 ps=0.72 $ minimum
xreset_down_fb reset_stack held VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.12 pd=0.72 ps=1.42 $ minimum

* output driver
xout_up Q held_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ drives an inv_1 input and 20 fF, long channel for idle leakage at ff 85 C
xout_down Q held_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.86 ps=1.86 $ balanced against the pfet

.ends tayro_sense_amp
