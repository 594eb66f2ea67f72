* the extracted cell with the cascode's gate on another net, so xc has no match
.subckt cell vdd vss inp out bias vbc
X0 l1 bias fp vdd sky130_fd_pr__pfet_01v8_lvt ad=2.28 pd=15.8 as=2.28 ps=15.8 w=7.6 l=20
X1 vdd bias l1 vdd sky130_fd_pr__pfet_01v8_lvt ad=2.28 pd=15.8 as=2.28 ps=15.8 w=7.6 l=20
X2 dp inp fp vss sky130_fd_pr__nfet_01v8 ad=6 pd=40.6 as=6 ps=40.6 w=20 l=12
X4 s bias out vdd sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=8.6 as=1.2 ps=8.6 w=4 l=2
X5 s1 fp s vdd sky130_fd_pr__pfet_01v8 ad=1.02 pd=7.4 as=1.02 ps=7.4 w=3.4 l=17
X6 vdd fp s1 vdd sky130_fd_pr__pfet_01v8 ad=1.02 pd=7.4 as=1.02 ps=7.4 w=3.4 l=17
.ends cell
