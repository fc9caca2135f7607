.subckt tayro_recycler BUS T1 T2 T3 S1 S2 S3 WD VDDBW VDDBR VSS

* step one drivers
xs1_first_up s1_n S1 VDDBR VDDBR sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for idle leakage at ff 85 C
xs1_first_down s1_n S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xs1_last_up s1_gate s1_n VDDBR VDDBR sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long channel for idle leakage at ff 85 C, scaled with the 1 um switch
xs1_last_down s1_gate s1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ scaled with the 1 um switch

* step two drivers
xs2_first_up s2_n S2 VDDBR VDDBR sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the minimum, so that T2 turns off in the up-step before T3 turns on at ff and sf
xs2_first_down s2_n S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xs2_last_up s2_gate s2_n VDDBR VDDBR sky130_fd_pr__pfet_01v8 w=0.75 l=0.25 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ long channel for idle leakage at ff 85 C, a quarter of the first cut's width, from the energy sweep
xs2_last_down s2_gate s2_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ discharges the 7 um T2 gate: at 0.42 um, T2 was still on when T3 turned on in the up-step at ff 85 C

* step three driver
xs3_up s3_n S3 VDDBR VDDBR sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ long channel for idle leakage at ff 85 C, scaled with the 3 um switch
xs3_down s3_n S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ scaled with the 3 um switch

* pull-down drivers
xwd_first_up wd_n WD VDDBW VDDBW sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel for idle leakage at ff 85 C
xwd_first_down wd_n WD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
xwd_last_up wd_gate wd_n VDDBW VDDBW sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel for idle leakage at ff 85 C
xwd_last_down wd_gate wd_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

* switches
xswitch_t1 BUS s1_gate T1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ at 0.5 um the down-step into T1 ended 0.29 V above it at ss -40 C and T1 settled 6% of VDD low at fs
xswitch_t2_n BUS s2_gate T2 VSS sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ kept at half of the 14 um for the mid-rail step at ss 1.62 V -40 C, the weakest step; 3.5 um saves about 70 fJ a word at tt
xswitch_t2_p BUS s2_n T2 VDDBR sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ carries the top of the down step, a quarter width from the energy sweep
xswitch_t3 BUS s3_n T3 VDDBR sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ at 1.5 um the up-step ended 0.33 V under T3 at ss -40 C and T3 settled high
xpull_down BUS wd_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bus under 50 mV while four cells flip at fs -40 C

* idle bus clamp
xbus_clamp BUS T2 VSS VDDBW sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the idle bus a threshold above T2 against the mux pfets' leakage; long, so that the held precharge lifts the bus to within 30 mV of VDD before S3 at ff (1/0.25 um left it 0.1 V low)

* tanks
xtank_t1 T1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
xtank_t2 T2 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF
xtank_t3 T3 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF

.ends tayro_recycler
