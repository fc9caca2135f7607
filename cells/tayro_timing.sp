.subckt tayro_timing START TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 TAP32 TAP33 TAP34 TAP35 TAP36 TAP37 TAP38 TAP39 TAP40 VDD VSS
* first stage
xps1a u1a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ weaker, matches the slow nfet below
xp1a b1 START u1a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn1a b1 START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow fall puts tap1 one half slot after start
xps1b u1b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp1b c1 b1 u1b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn1b c1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt1 TAP1 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt1 TAP1 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* stages 2 to 40
xps2a u2a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp2a b2 c1 u2a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn2a b2 c1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps2b u2b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp2b c2 b2 u2b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn2b c2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt2 TAP2 b2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt2 TAP2 b2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps3a u3a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp3a b3 c2 u3a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn3a b3 c2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps3b u3b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp3b c3 b3 u3b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn3b c3 b3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt3 TAP3 b3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt3 TAP3 b3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps4a u4a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp4a b4 c3 u4a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn4a b4 c3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps4b u4b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp4b c4 b4 u4b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn4b c4 b4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt4 TAP4 b4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt4 TAP4 b4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps5a u5a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp5a b5 c4 u5a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn5a b5 c4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps5b u5b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp5b c5 b5 u5b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn5b c5 b5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt5 TAP5 b5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt5 TAP5 b5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps6a u6a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp6a b6 c5 u6a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn6a b6 c5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps6b u6b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp6b c6 b6 u6b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn6b c6 b6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt6 TAP6 b6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt6 TAP6 b6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps7a u7a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp7a b7 c6 u7a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn7a b7 c6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps7b u7b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp7b c7 b7 u7b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn7b c7 b7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt7 TAP7 b7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt7 TAP7 b7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps8a u8a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp8a b8 c7 u8a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn8a b8 c7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps8b u8b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp8b c8 b8 u8b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn8b c8 b8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt8 TAP8 b8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt8 TAP8 b8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps9a u9a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp9a b9 c8 u9a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn9a b9 c8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps9b u9b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp9b c9 b9 u9b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn9b c9 b9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt9 TAP9 b9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt9 TAP9 b9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps10a u10a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp10a b10 c9 u10a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn10a b10 c9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps10b u10b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp10b c10 b10 u10b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn10b c10 b10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt10 TAP10 b10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt10 TAP10 b10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps11a u11a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp11a b11 c10 u11a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn11a b11 c10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps11b u11b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp11b c11 b11 u11b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn11b c11 b11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt11 TAP11 b11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt11 TAP11 b11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps12a u12a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp12a b12 c11 u12a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn12a b12 c11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps12b u12b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp12b c12 b12 u12b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn12b c12 b12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt12 TAP12 b12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt12 TAP12 b12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps13a u13a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp13a b13 c12 u13a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn13a b13 c12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps13b u13b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp13b c13 b13 u13b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn13b c13 b13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt13 TAP13 b13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt13 TAP13 b13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps14a u14a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp14a b14 c13 u14a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn14a b14 c13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps14b u14b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp14b c14 b14 u14b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn14b c14 b14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt14 TAP14 b14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt14 TAP14 b14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps15a u15a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp15a b15 c14 u15a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn15a b15 c14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps15b u15b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp15b c15 b15 u15b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn15b c15 b15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt15 TAP15 b15 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt15 TAP15 b15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps16a u16a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp16a b16 c15 u16a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn16a b16 c15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps16b u16b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp16b c16 b16 u16b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn16b c16 b16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt16 TAP16 b16 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt16 TAP16 b16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps17a u17a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp17a b17 c16 u17a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn17a b17 c16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps17b u17b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp17b c17 b17 u17b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn17b c17 b17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt17 TAP17 b17 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt17 TAP17 b17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps18a u18a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp18a b18 c17 u18a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn18a b18 c17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps18b u18b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp18b c18 b18 u18b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn18b c18 b18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt18 TAP18 b18 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt18 TAP18 b18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps19a u19a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp19a b19 c18 u19a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn19a b19 c18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps19b u19b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp19b c19 b19 u19b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn19b c19 b19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt19 TAP19 b19 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt19 TAP19 b19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps20a u20a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp20a b20 c19 u20a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn20a b20 c19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps20b u20b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp20b c20 b20 u20b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn20b c20 b20 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt20 TAP20 b20 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt20 TAP20 b20 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps21a u21a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp21a b21 c20 u21a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn21a b21 c20 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps21b u21b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp21b c21 b21 u21b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn21b c21 b21 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt21 TAP21 b21 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt21 TAP21 b21 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps22a u22a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp22a b22 c21 u22a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn22a b22 c21 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps22b u22b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp22b c22 b22 u22b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn22b c22 b22 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt22 TAP22 b22 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt22 TAP22 b22 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps23a u23a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp23a b23 c22 u23a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn23a b23 c22 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps23b u23b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp23b c23 b23 u23b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn23b c23 b23 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt23 TAP23 b23 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt23 TAP23 b23 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps24a u24a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp24a b24 c23 u24a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn24a b24 c23 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps24b u24b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp24b c24 b24 u24b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn24b c24 b24 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt24 TAP24 b24 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt24 TAP24 b24 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps25a u25a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp25a b25 c24 u25a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn25a b25 c24 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps25b u25b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp25b c25 b25 u25b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn25b c25 b25 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt25 TAP25 b25 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt25 TAP25 b25 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps26a u26a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp26a b26 c25 u26a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn26a b26 c25 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps26b u26b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp26b c26 b26 u26b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn26b c26 b26 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt26 TAP26 b26 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt26 TAP26 b26 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps27a u27a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp27a b27 c26 u27a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn27a b27 c26 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps27b u27b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp27b c27 b27 u27b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn27b c27 b27 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt27 TAP27 b27 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt27 TAP27 b27 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps28a u28a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp28a b28 c27 u28a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn28a b28 c27 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps28b u28b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp28b c28 b28 u28b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn28b c28 b28 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt28 TAP28 b28 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt28 TAP28 b28 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps29a u29a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp29a b29 c28 u29a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn29a b29 c28 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps29b u29b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp29b c29 b29 u29b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn29b c29 b29 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt29 TAP29 b29 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt29 TAP29 b29 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps30a u30a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp30a b30 c29 u30a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn30a b30 c29 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps30b u30b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp30b c30 b30 u30b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn30b c30 b30 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt30 TAP30 b30 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt30 TAP30 b30 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps31a u31a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp31a b31 c30 u31a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn31a b31 c30 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps31b u31b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp31b c31 b31 u31b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn31b c31 b31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt31 TAP31 b31 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt31 TAP31 b31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps32a u32a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp32a b32 c31 u32a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn32a b32 c31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps32b u32b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp32b c32 b32 u32b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn32b c32 b32 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt32 TAP32 b32 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt32 TAP32 b32 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps33a u33a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp33a b33 c32 u33a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn33a b33 c32 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps33b u33b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp33b c33 b33 u33b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn33b c33 b33 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt33 TAP33 b33 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt33 TAP33 b33 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps34a u34a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp34a b34 c33 u34a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn34a b34 c33 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps34b u34b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp34b c34 b34 u34b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn34b c34 b34 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt34 TAP34 b34 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt34 TAP34 b34 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps35a u35a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp35a b35 c34 u35a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn35a b35 c34 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps35b u35b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp35b c35 b35 u35b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn35b c35 b35 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt35 TAP35 b35 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt35 TAP35 b35 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps36a u36a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp36a b36 c35 u36a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn36a b36 c35 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps36b u36b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp36b c36 b36 u36b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn36b c36 b36 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt36 TAP36 b36 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt36 TAP36 b36 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps37a u37a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp37a b37 c36 u37a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn37a b37 c36 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps37b u37b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp37b c37 b37 u37b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn37b c37 b37 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt37 TAP37 b37 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt37 TAP37 b37 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps38a u38a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp38a b38 c37 u38a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn38a b38 c37 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps38b u38b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp38b c38 b38 u38b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn38b c38 b38 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt38 TAP38 b38 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt38 TAP38 b38 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps39a u39a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp39a b39 c38 u39a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn39a b39 c38 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps39b u39b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ sets the half slot
xp39b c39 b39 u39b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn39b c39 b39 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt39 TAP39 b39 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt39 TAP39 b39 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xps40a u40a VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.09 as=0.174 pd=0.75 ps=1.78 $ rise equal to the b side under the tap load
xp40a b40 c39 u40a VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn40a b40 c39 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xps40b u40b VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.063 as=0.122 pd=0.57 ps=1.42 $ keeps the last tap load equal
xp40b c40 b40 u40b VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.57 $ l 0.25 for leakage at ff 85 c
xn40b c40 b40 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, fast fall
xpt40 TAP40 b40 VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.25 ad=0.16 as=0.16 pd=1.68 ps=1.68 $ flop clock edge, l 0.25 for leakage
xnt40 TAP40 b40 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends tayro_timing
