* the sources on dp at two widths, neither of them the schematic's w=2
.subckt cell vdd vss inp out bias vbc
X7 vdd bias dp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.5 pd=4 as=0.5 ps=4 w=1.5 l=20
X9 dp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=20
.ends cell
