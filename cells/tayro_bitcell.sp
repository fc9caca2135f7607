.subckt tayro_bitcell BL BLB WL VDD VSS

* access
xaccess_true BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.12 as=0.063 pd=1.42 ps=0.72 $ long channel holds the read swing near 430 mV at tt and still writes at ff 85 C
xaccess_comp BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.6 ad=0.12 as=0.063 pd=1.42 ps=0.72 $ matches the true side

* pull-down
xdown_true q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.063 as=0.12 pd=0.72 ps=1.42 $ cell ratio 1.6 for read stability at sf 85 C
xdown_comp qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.063 as=0.12 pd=0.72 ps=1.42 $ matches the true side

* pull-up
xup_true q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pull-up ratio 0.8 for the write trip at fs -40 C
xup_comp qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches the true side

.ends tayro_bitcell
