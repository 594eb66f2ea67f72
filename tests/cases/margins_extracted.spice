* the cell of margins_schematic.spice as an extraction: numbered devices, drain and source swapped
* on some, the follower in two fingers and the w=2 sources as one device each
.subckt cell vdd vss inp out bias vbc
X0 l1 bias fp vdd sky130_fd_pr__pfet_01v8_lvt ad=2.28 pd=15.8 as=2.28 ps=15.8 w=7.6 l=20
X1 vdd bias l1 vdd sky130_fd_pr__pfet_01v8_lvt ad=2.28 pd=15.8 as=2.28 ps=15.8 w=7.6 l=20
X2 dp inp fp vss sky130_fd_pr__nfet_01v8 ad=3 pd=20.6 as=3 ps=20.6 w=10 l=12
X3 fp inp dp vss sky130_fd_pr__nfet_01v8 ad=3 pd=20.6 as=3 ps=20.6 w=10 l=12
X4 s vbc out vdd sky130_fd_pr__pfet_01v8_lvt ad=1.2 pd=8.6 as=1.2 ps=8.6 w=4 l=2
X5 s1 fp s vdd sky130_fd_pr__pfet_01v8 ad=1.02 pd=7.4 as=1.02 ps=7.4 w=3.4 l=17
X6 vdd fp s1 vdd sky130_fd_pr__pfet_01v8 ad=1.02 pd=7.4 as=1.02 ps=7.4 w=3.4 l=17
X7 vdd bias dp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=20
X8 dp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.6 pd=4.6 as=0.6 ps=4.6 w=2 l=20
X9 dp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=20
X10 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.165 pd=1.7 as=0.165 ps=1.7 w=0.55 l=20
C0 out vss 1.2e-15
.ends cell
