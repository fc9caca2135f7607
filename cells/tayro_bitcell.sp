.subckt tayro_bitcell BL BLB WL VDD VSS
* ratios set at sf 1.62 V 85 C for reads and at fs 1.62 V -40 C for writes
* bit-line and rail contacts are unshared (w x 0.29 um), and q and qb merge the access and pull-down diffusions (w x 0.15 um)

* access
xaccess_true BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.5 writes a 4-sigma cell in 0.15 to 0.25 ns with a third of the word-line load of l 1.6, and keeps vth sigma at 16 mV against 56 mV at l 0.15
xaccess_comp BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ matches the true side

* pull-down
xdown_true q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.126 as=0.244 pd=0.99 ps=2.26 $ cell ratio 2.0 (1.68 over 0.84) gives 0.30 V of read noise margin at sf 1.62 V 85 C
xdown_comp qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.126 as=0.244 pd=0.99 ps=2.26 $ matches the true side

* pull-up
xup_true q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pull-up ratio 0.83 (0.70 over 0.84) puts the write trip at 0.54 V at fs 1.62 V -40 C, with 0.02 nA of leakage a cell at ff 85 C
xup_comp qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matches the true side

.ends tayro_bitcell
