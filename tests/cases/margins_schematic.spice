* follower, two-device load stack, cascode over a two-device source, and parallel sources at two widths
.subckt cell vdd vss inp out bias vbc
xf  fp inp dp vss sky130_fd_pr__nfet_01v8 w=20 l=12 as=5.8 ad=5.8 ps=40.6 pd=40.6
xl1 fp bias l1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xl2 l1 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xc  out vbc s vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xs1 s fp s1 vdd sky130_fd_pr__pfet_01v8 w=3.4 l=17 as=0.99 ad=0.99 ps=7.38 pd=7.38
xs2 s1 fp vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=17 as=0.99 ad=0.99 ps=7.38 pd=7.38
xp1 dp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp2 dp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xp3 dp bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends cell
