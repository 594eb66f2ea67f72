.subckt node_cap p n vss rselb mim_area=1414 gate_area=505 switched_mim_area=7906 switched_gate_area=2770

* UNIT SIZES
* Areas are per side in um2. Every group is a fixed number of square units, so a node sets only
* the four areas: 8 fixed MIM units, 4 fixed gate units, 20 switched MIM units, 15 switched gate
* units. Node 2, the largest, uses units of about 28 um (MIM) and 19 um (gate).
.param mim_side={sqrt(mim_area/8)}
.param gate_side={sqrt(gate_area/4)}
.param switched_mim_side={sqrt(switched_mim_area/20)}
.param switched_gate_side={sqrt(switched_gate_area/15)}
.param gate_junction={0.29*gate_side}
.param gate_perimeter={2*(gate_side+0.29)}
.param switched_junction={0.29*switched_gate_side}
.param switched_perimeter={2*(switched_gate_side+0.29)}

* FIXED MIM
xmp1 p vss sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xmp2 p vss sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xmp3 p vss sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xmp4 p vss sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xmp5 p vss sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xmp6 p vss sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xmp7 p vss sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xmp8 p vss sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xmn1 n vss sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xmn2 n vss sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xmn3 n vss sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xmn4 n vss sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xmn5 n vss sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xmn6 n vss sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xmn7 n vss sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}
xmn8 n vss sky130_fd_pr__cap_mim_m3_1 w={mim_side} l={mim_side}

* FIXED GATE CAPACITORS
* Gate on the node near 1 V with channel and body at vss, so the channel is inverted.
xgp1 vss p vss vss sky130_fd_pr__nfet_01v8 w={gate_side} l={gate_side} as={gate_junction} ad={gate_junction} ps={gate_perimeter} pd={gate_perimeter}
xgp2 vss p vss vss sky130_fd_pr__nfet_01v8 w={gate_side} l={gate_side} as={gate_junction} ad={gate_junction} ps={gate_perimeter} pd={gate_perimeter}
xgp3 vss p vss vss sky130_fd_pr__nfet_01v8 w={gate_side} l={gate_side} as={gate_junction} ad={gate_junction} ps={gate_perimeter} pd={gate_perimeter}
xgp4 vss p vss vss sky130_fd_pr__nfet_01v8 w={gate_side} l={gate_side} as={gate_junction} ad={gate_junction} ps={gate_perimeter} pd={gate_perimeter}
xgn1 vss n vss vss sky130_fd_pr__nfet_01v8 w={gate_side} l={gate_side} as={gate_junction} ad={gate_junction} ps={gate_perimeter} pd={gate_perimeter}
xgn2 vss n vss vss sky130_fd_pr__nfet_01v8 w={gate_side} l={gate_side} as={gate_junction} ad={gate_junction} ps={gate_perimeter} pd={gate_perimeter}
xgn3 vss n vss vss sky130_fd_pr__nfet_01v8 w={gate_side} l={gate_side} as={gate_junction} ad={gate_junction} ps={gate_perimeter} pd={gate_perimeter}
xgn4 vss n vss vss sky130_fd_pr__nfet_01v8 w={gate_side} l={gate_side} as={gate_junction} ad={gate_junction} ps={gate_perimeter} pd={gate_perimeter}

* SWITCHED MIM
xsmp1  p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp2  p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp3  p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp4  p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp5  p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp6  p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp7  p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp8  p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp9  p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp10 p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp11 p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp12 p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp13 p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp14 p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp15 p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp16 p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp17 p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp18 p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp19 p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmp20 p bottom_p sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn1  n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn2  n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn3  n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn4  n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn5  n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn6  n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn7  n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn8  n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn9  n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn10 n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn11 n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn12 n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn13 n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn14 n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn15 n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn16 n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn17 n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn18 n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn19 n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}
xsmn20 n bottom_n sky130_fd_pr__cap_mim_m3_1 w={switched_mim_side} l={switched_mim_side}

* SWITCHED GATE CAPACITORS
* Channel and body on the bottom side, which calls for an isolated p-well in layout.
xsgp1  bottom_p p bottom_p bottom_p sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgp2  bottom_p p bottom_p bottom_p sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgp3  bottom_p p bottom_p bottom_p sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgp4  bottom_p p bottom_p bottom_p sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgp5  bottom_p p bottom_p bottom_p sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgp6  bottom_p p bottom_p bottom_p sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgp7  bottom_p p bottom_p bottom_p sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgp8  bottom_p p bottom_p bottom_p sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgp9  bottom_p p bottom_p bottom_p sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgp10 bottom_p p bottom_p bottom_p sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgp11 bottom_p p bottom_p bottom_p sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgp12 bottom_p p bottom_p bottom_p sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgp13 bottom_p p bottom_p bottom_p sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgp14 bottom_p p bottom_p bottom_p sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgp15 bottom_p p bottom_p bottom_p sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgn1  bottom_n n bottom_n bottom_n sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgn2  bottom_n n bottom_n bottom_n sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgn3  bottom_n n bottom_n bottom_n sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgn4  bottom_n n bottom_n bottom_n sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgn5  bottom_n n bottom_n bottom_n sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgn6  bottom_n n bottom_n bottom_n sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgn7  bottom_n n bottom_n bottom_n sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgn8  bottom_n n bottom_n bottom_n sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgn9  bottom_n n bottom_n bottom_n sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgn10 bottom_n n bottom_n bottom_n sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgn11 bottom_n n bottom_n bottom_n sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgn12 bottom_n n bottom_n bottom_n sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgn13 bottom_n n bottom_n bottom_n sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgn14 bottom_n n bottom_n bottom_n sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}
xsgn15 bottom_n n bottom_n bottom_n sky130_fd_pr__nfet_01v8 w={switched_gate_side} l={switched_gate_side} as={switched_junction} ad={switched_junction} ps={switched_perimeter} pd={switched_perimeter}

* RANGE SWITCHES
* The switch sits on the bottom side at vss, so it sees the full supply as gate drive at every
* node voltage. With rselb low the bottom side floats and only its wiring loads the node.
xswp bottom_p rselb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
xswn bottom_n rselb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* WIRE LOAD ESTIMATES
cwbp bottom_p vss 100f
cwbn bottom_n vss 100f
.ends node_cap
