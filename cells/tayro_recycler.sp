.subckt tayro_recycler BUS T1 T2 T3 S1 S2 S3 WD VDDBW VDDBR VSS

* step one drivers
xs1_first_up s1_n S1 VDDBR VDDBR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for idle leakage at ff 85 C
xs1_first_down s1_n S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xs1_last_up s1_gate s1_n VDDBR VDDBR sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel for idle leakage at ff 85 C
xs1_last_down s1_gate s1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* step two drivers
xs2_first_up s2_n S2 VDDBR VDDBR sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long channel for idle leakage at ff 85 C
xs2_first_down s2_n S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ equal edges on the pfet gate
xs2_last_up s2_gate s2_n VDDBR VDDBR sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ long channel for idle leakage at ff 85 C
xs2_last_down s2_gate s2_n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the nfet off before the next step

* step three driver
xs3_up s3_n S3 VDDBR VDDBR sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel for idle leakage at ff 85 C
xs3_down s3_n S3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast edge into the switch gate

* pull-down drivers
xwd_first_up wd_n WD VDDBW VDDBW sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for idle leakage at ff 85 C
xwd_first_down wd_n WD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xwd_last_up wd_gate wd_n VDDBW VDDBW sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel for idle leakage at ff 85 C
xwd_last_down wd_gate wd_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* switches
xswitch_t1 BUS s1_gate T1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ settles the bus and four lines within 2% of a step at tt
xswitch_t2_n BUS s2_gate T2 VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ mid-rail step settles to 12% of a step at tt, the width being set by gate energy
xswitch_t2_p BUS s2_n T2 VDDBR sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ carries the top of the down step and the end of the up step
xswitch_t3 BUS s3_n T3 VDDBR sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ settles the bus and four lines (about 140 fF) within 10% of a step at tt
xpull_down BUS wd_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bus under 50 mV while four cells flip at fs -40 C

* tanks
xtank_t1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
xtank_t2 T2 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
xtank_t3 T3 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

.ends tayro_recycler
