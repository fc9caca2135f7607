.subckt tayro_row_decoder AQ0 AQ1 AQ2 AQ3 WL_EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
* address and enable inverters
xpa0 aqb0 AQ0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives two nand inputs, l 0.25 for leakage
xna0 aqb0 AQ0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpa1 aqb1 AQ1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives two nand inputs, l 0.25 for leakage
xna1 aqb1 AQ1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpa2 aqb2 AQ2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives two nand inputs, l 0.25 for leakage
xna2 aqb2 AQ2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpa3 aqb3 AQ3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives two nand inputs, l 0.25 for leakage
xna3 aqb3 AQ3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpe enb WL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sixteen nor inputs, l 0.18 for leakage
xne enb WL_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08 $ sixteen nor inputs, opens the word line

* predecoders, active low
xpppl0a pl0 aqb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four nor inputs, l 0.25 for leakage
xpppl0b pl0 aqb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four nor inputs, l 0.25 for leakage
xnppl0a pl0 aqb0 mpl0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.99 $ two in series
xnppl0b mpl0 aqb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.99 ps=2.26 $ two in series
xpppl1a pl1 AQ0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four nor inputs, l 0.25 for leakage
xpppl1b pl1 aqb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four nor inputs, l 0.25 for leakage
xnppl1a pl1 AQ0 mpl1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.99 $ two in series
xnppl1b mpl1 aqb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.99 ps=2.26 $ two in series
xpppl2a pl2 aqb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four nor inputs, l 0.25 for leakage
xpppl2b pl2 AQ1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four nor inputs, l 0.25 for leakage
xnppl2a pl2 aqb0 mpl2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.99 $ two in series
xnppl2b mpl2 AQ1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.99 ps=2.26 $ two in series
xpppl3a pl3 AQ0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four nor inputs, l 0.25 for leakage
xpppl3b pl3 AQ1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four nor inputs, l 0.25 for leakage
xnppl3a pl3 AQ0 mpl3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.99 $ two in series
xnppl3b mpl3 AQ1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.99 ps=2.26 $ two in series
xppph0a ph0 aqb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four nor inputs, l 0.25 for leakage
xppph0b ph0 aqb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four nor inputs, l 0.25 for leakage
xnpph0a ph0 aqb2 mph0 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.99 $ two in series
xnpph0b mph0 aqb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.99 ps=2.26 $ two in series
xppph1a ph1 AQ2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four nor inputs, l 0.25 for leakage
xppph1b ph1 aqb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four nor inputs, l 0.25 for leakage
xnpph1a ph1 AQ2 mph1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.99 $ two in series
xnpph1b mph1 aqb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.99 ps=2.26 $ two in series
xppph2a ph2 aqb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four nor inputs, l 0.25 for leakage
xppph2b ph2 AQ3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four nor inputs, l 0.25 for leakage
xnpph2a ph2 aqb2 mph2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.99 $ two in series
xnpph2b mph2 AQ3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.99 ps=2.26 $ two in series
xppph3a ph3 AQ2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four nor inputs, l 0.25 for leakage
xppph3b ph3 AQ3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four nor inputs, l 0.25 for leakage
xnpph3a ph3 AQ2 mph3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.126 pd=2.26 ps=0.99 $ two in series
xnpph3b mph3 AQ3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.244 pd=0.99 ps=2.26 $ two in series

* row 0
xpr0a x0a ph0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=1.15 ps=2.58 $ three in series, l 0.18 for leakage
xpr0b x0b pl0 x0a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.15 pd=1.15 ps=1.15 $ three in series, l 0.18 for leakage
xpr0c x0 enb x0b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=1.15 $ three in series, enable next to the output
xnr0a x0 ph0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr0b x0 pl0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr0c x0 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpd0a y0 x0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall, l 0.18 for leakage
xnd0a y0 x0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line rise
xpd0b WL0 y0 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ word line rise under 150 ps, l 0.18 for leakage
xnd0b WL0 y0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall

* row 1
xpr1a x1a ph0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=1.15 ps=2.58 $ three in series, l 0.18 for leakage
xpr1b x1b pl1 x1a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.15 pd=1.15 ps=1.15 $ three in series, l 0.18 for leakage
xpr1c x1 enb x1b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=1.15 $ three in series, enable next to the output
xnr1a x1 ph0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr1b x1 pl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr1c x1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpd1a y1 x1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall, l 0.18 for leakage
xnd1a y1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line rise
xpd1b WL1 y1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ word line rise under 150 ps, l 0.18 for leakage
xnd1b WL1 y1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall

* row 2
xpr2a x2a ph0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=1.15 ps=2.58 $ three in series, l 0.18 for leakage
xpr2b x2b pl2 x2a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.15 pd=1.15 ps=1.15 $ three in series, l 0.18 for leakage
xpr2c x2 enb x2b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=1.15 $ three in series, enable next to the output
xnr2a x2 ph0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr2b x2 pl2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr2c x2 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpd2a y2 x2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall, l 0.18 for leakage
xnd2a y2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line rise
xpd2b WL2 y2 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ word line rise under 150 ps, l 0.18 for leakage
xnd2b WL2 y2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall

* row 3
xpr3a x3a ph0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=1.15 ps=2.58 $ three in series, l 0.18 for leakage
xpr3b x3b pl3 x3a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.15 pd=1.15 ps=1.15 $ three in series, l 0.18 for leakage
xpr3c x3 enb x3b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=1.15 $ three in series, enable next to the output
xnr3a x3 ph0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr3b x3 pl3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr3c x3 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpd3a y3 x3 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall, l 0.18 for leakage
xnd3a y3 x3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line rise
xpd3b WL3 y3 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ word line rise under 150 ps, l 0.18 for leakage
xnd3b WL3 y3 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall

* row 4
xpr4a x4a ph1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=1.15 ps=2.58 $ three in series, l 0.18 for leakage
xpr4b x4b pl0 x4a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.15 pd=1.15 ps=1.15 $ three in series, l 0.18 for leakage
xpr4c x4 enb x4b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=1.15 $ three in series, enable next to the output
xnr4a x4 ph1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr4b x4 pl0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr4c x4 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpd4a y4 x4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall, l 0.18 for leakage
xnd4a y4 x4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line rise
xpd4b WL4 y4 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ word line rise under 150 ps, l 0.18 for leakage
xnd4b WL4 y4 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall

* row 5
xpr5a x5a ph1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=1.15 ps=2.58 $ three in series, l 0.18 for leakage
xpr5b x5b pl1 x5a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.15 pd=1.15 ps=1.15 $ three in series, l 0.18 for leakage
xpr5c x5 enb x5b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=1.15 $ three in series, enable next to the output
xnr5a x5 ph1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr5b x5 pl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr5c x5 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpd5a y5 x5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall, l 0.18 for leakage
xnd5a y5 x5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line rise
xpd5b WL5 y5 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ word line rise under 150 ps, l 0.18 for leakage
xnd5b WL5 y5 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall

* row 6
xpr6a x6a ph1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=1.15 ps=2.58 $ three in series, l 0.18 for leakage
xpr6b x6b pl2 x6a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.15 pd=1.15 ps=1.15 $ three in series, l 0.18 for leakage
xpr6c x6 enb x6b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=1.15 $ three in series, enable next to the output
xnr6a x6 ph1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr6b x6 pl2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr6c x6 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpd6a y6 x6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall, l 0.18 for leakage
xnd6a y6 x6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line rise
xpd6b WL6 y6 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ word line rise under 150 ps, l 0.18 for leakage
xnd6b WL6 y6 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall

* row 7
xpr7a x7a ph1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=1.15 ps=2.58 $ three in series, l 0.18 for leakage
xpr7b x7b pl3 x7a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.15 pd=1.15 ps=1.15 $ three in series, l 0.18 for leakage
xpr7c x7 enb x7b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=1.15 $ three in series, enable next to the output
xnr7a x7 ph1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr7b x7 pl3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr7c x7 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpd7a y7 x7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall, l 0.18 for leakage
xnd7a y7 x7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line rise
xpd7b WL7 y7 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ word line rise under 150 ps, l 0.18 for leakage
xnd7b WL7 y7 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall

* row 8
xpr8a x8a ph2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=1.15 ps=2.58 $ three in series, l 0.18 for leakage
xpr8b x8b pl0 x8a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.15 pd=1.15 ps=1.15 $ three in series, l 0.18 for leakage
xpr8c x8 enb x8b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=1.15 $ three in series, enable next to the output
xnr8a x8 ph2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr8b x8 pl0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr8c x8 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpd8a y8 x8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall, l 0.18 for leakage
xnd8a y8 x8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line rise
xpd8b WL8 y8 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ word line rise under 150 ps, l 0.18 for leakage
xnd8b WL8 y8 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall

* row 9
xpr9a x9a ph2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=1.15 ps=2.58 $ three in series, l 0.18 for leakage
xpr9b x9b pl1 x9a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.15 pd=1.15 ps=1.15 $ three in series, l 0.18 for leakage
xpr9c x9 enb x9b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=1.15 $ three in series, enable next to the output
xnr9a x9 ph2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr9b x9 pl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr9c x9 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpd9a y9 x9 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall, l 0.18 for leakage
xnd9a y9 x9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line rise
xpd9b WL9 y9 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ word line rise under 150 ps, l 0.18 for leakage
xnd9b WL9 y9 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall

* row 10
xpr10a x10a ph2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=1.15 ps=2.58 $ three in series, l 0.18 for leakage
xpr10b x10b pl2 x10a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.15 pd=1.15 ps=1.15 $ three in series, l 0.18 for leakage
xpr10c x10 enb x10b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=1.15 $ three in series, enable next to the output
xnr10a x10 ph2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr10b x10 pl2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr10c x10 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpd10a y10 x10 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall, l 0.18 for leakage
xnd10a y10 x10 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line rise
xpd10b WL10 y10 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ word line rise under 150 ps, l 0.18 for leakage
xnd10b WL10 y10 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall

* row 11
xpr11a x11a ph2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=1.15 ps=2.58 $ three in series, l 0.18 for leakage
xpr11b x11b pl3 x11a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.15 pd=1.15 ps=1.15 $ three in series, l 0.18 for leakage
xpr11c x11 enb x11b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=1.15 $ three in series, enable next to the output
xnr11a x11 ph2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr11b x11 pl3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr11c x11 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpd11a y11 x11 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall, l 0.18 for leakage
xnd11a y11 x11 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line rise
xpd11b WL11 y11 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ word line rise under 150 ps, l 0.18 for leakage
xnd11b WL11 y11 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall

* row 12
xpr12a x12a ph3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=1.15 ps=2.58 $ three in series, l 0.18 for leakage
xpr12b x12b pl0 x12a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.15 pd=1.15 ps=1.15 $ three in series, l 0.18 for leakage
xpr12c x12 enb x12b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=1.15 $ three in series, enable next to the output
xnr12a x12 ph3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr12b x12 pl0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr12c x12 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpd12a y12 x12 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall, l 0.18 for leakage
xnd12a y12 x12 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line rise
xpd12b WL12 y12 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ word line rise under 150 ps, l 0.18 for leakage
xnd12b WL12 y12 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall

* row 13
xpr13a x13a ph3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=1.15 ps=2.58 $ three in series, l 0.18 for leakage
xpr13b x13b pl1 x13a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.15 pd=1.15 ps=1.15 $ three in series, l 0.18 for leakage
xpr13c x13 enb x13b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=1.15 $ three in series, enable next to the output
xnr13a x13 ph3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr13b x13 pl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr13c x13 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpd13a y13 x13 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall, l 0.18 for leakage
xnd13a y13 x13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line rise
xpd13b WL13 y13 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ word line rise under 150 ps, l 0.18 for leakage
xnd13b WL13 y13 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall

* row 14
xpr14a x14a ph3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=1.15 ps=2.58 $ three in series, l 0.18 for leakage
xpr14b x14b pl2 x14a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.15 pd=1.15 ps=1.15 $ three in series, l 0.18 for leakage
xpr14c x14 enb x14b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=1.15 $ three in series, enable next to the output
xnr14a x14 ph3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr14b x14 pl2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr14c x14 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpd14a y14 x14 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall, l 0.18 for leakage
xnd14a y14 x14 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line rise
xpd14b WL14 y14 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ word line rise under 150 ps, l 0.18 for leakage
xnd14b WL14 y14 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall

* row 15
xpr15a x15a ph3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.29 pd=1.15 ps=2.58 $ three in series, l 0.18 for leakage
xpr15b x15b pl3 x15a VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.15 as=0.15 pd=1.15 ps=1.15 $ three in series, l 0.18 for leakage
xpr15c x15 enb x15b VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.15 pd=2.58 ps=1.15 $ three in series, enable next to the output
xnr15a x15 ph3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr15b x15 pl3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xnr15c x15 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xpd15a y15 x15 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.18 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall, l 0.18 for leakage
xnd15a y15 x15 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line rise
xpd15b WL15 y15 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.18 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ word line rise under 150 ps, l 0.18 for leakage
xnd15b WL15 y15 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ word line fall
.ends tayro_row_decoder
