.subckt tune_amp vdd vss vcm vbn vbp vbt en enb rsel rselb vc1 vc2 vbf rinp rinn routp routn

* REFERENCE RESISTOR
* Rx is centre-tapped on vcm, so the replica inputs sit at vcm +/- Irx Rx / 2.
xrtd1 rtg vbt rtd1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrtd2 rtd1 vbt rtd2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrtd3 rtd2 vbt rtd3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrtd4 rtd3 vbt vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrtp rtg rtg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrtoff rtg en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrts rinp rtg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrx1 rinp rx1 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xrx2 rx1 rx2 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xrx3 rx2 rx3 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xrx4 rx3 rx4 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xrx5 rx4 rx5 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xrx6 rx5 vcm vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xrx7 vcm rx7 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xrx8 rx7 rx8 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xrx9 rx8 rx9 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xrx10 rx9 rx10 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xrx11 rx10 rx11 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xrx12 rx11 rinn vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xrtk1 rinn vbt rtk1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrtk2 rtk1 vbt rtk2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrtk3 rtk2 vbt rtk3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrtk4 rtk3 vbt vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* IREF UNIT LINE
* Iref is a count of the same units as the two parts of Irx, on a diode of five units that a
* stretched column of the reference diode (4/16 of ibias/3, 83 nA) feeds.
xius1 vbu vbn ius1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xius2 ius1 vbn ius2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xius3 ius2 vbn ius3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xius4 ius3 vbn ius4 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xius5 ius4 vbn ius5 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xius6 ius5 vbn ius6 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xius7 ius6 vbn ius7 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xius8 ius7 vbn ius8 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xius9 ius8 vbn ius9 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xius10 ius9 vbn ius10 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xius11 ius10 vbn ius11 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xius12 ius11 vbn ius12 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xius13 ius12 vbn ius13 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xius14 ius13 vbn ius14 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xius15 ius14 vbn ius15 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xius16 ius15 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xiud1a vbu vbu iud1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xiud1b iud1 vbu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xiud2a vbu vbu iud2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xiud2b iud2 vbu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xiud3a vbu vbu iud3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xiud3b iud3 vbu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xiud4a vbu vbu iud4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xiud4b iud4 vbu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xiud5a vbu vbu iud5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xiud5b iud5 vbu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xiuoff vbu en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42

* CURRENT COMPARISON
* Both replica outputs sit on equal nfet diodes, so they see the same voltage. Iref joins the
* output that falls with G, five units on the 20 kHz range and two on 2 kHz. An idle unit has
* the gate of its output device on vdd, where a drain switch would leak, and its supply device
* on vbu, which holds the midpoint at vdd. Left to pA of leakage, the midpoint moved by mV
* between two solutions of the same state. Units 3 to 5, on the 20 kHz range only, are 0.85 wide
* against 0.8, which centres that range with the extracted gm_cell.
xciu11 routn vbu ciu1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xciu12 ciu1 vbu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xciu21 routn vbu ciu2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xciu22 ciu2 vbu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xciu31 routn cig ciu3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=20 as=0.25 ad=0.25 ps=2.28 pd=2.28
xciu32 ciu3 vbu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=20 as=0.25 ad=0.25 ps=2.28 pd=2.28
xciu41 routn cig ciu4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=20 as=0.25 ad=0.25 ps=2.28 pd=2.28
xciu42 ciu4 vbu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=20 as=0.25 ad=0.25 ps=2.28 pd=2.28
xciu51 routn cig ciu5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=20 as=0.25 ad=0.25 ps=2.28 pd=2.28
xciu52 ciu5 vbu vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.85 l=20 as=0.25 ad=0.25 ps=2.28 pd=2.28
xcign vbu rsel cig vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcigp vbu rselb cig vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcigoff cig rsel vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcdp1 routp routp cdp vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcdp2 cdp routp vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcdn1 routn routn cdn vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcdn2 cdn routn vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
* The integrator takes the routn copy through a PMOS mirror and the routp copy directly,
* so it collects Iref - G Irx Rx. On the 20 kHz range the replica's G and Iref are 2.5 times
* higher, so both copies drop from 1.1 to 0.6 of the diode current and the loop keeps its
* crossover near 13 kHz with a fixed integrator capacitance. Only the upper device of each b
* section is switched at its gate; the lower one stays on, so no node is left floating. The b
* sections are 0.5 wide because the kit's nfet_01v8 bin at w 0.42, l 20 stops ss runs (pclm < 0).
xcmna1 cmg routn cmna vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 as=0.17 ad=0.17 ps=1.78 pd=1.78
xcmna2 cmna routn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 as=0.17 ad=0.17 ps=1.78 pd=1.78
xcmnb1 cmg cgn cmnb vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xcmnb2 cmnb routn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xcgnn routn rselb cgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcgnp routn rsel cgn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcgnoff cgn rsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcmd1 cmg cmg cmd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcmd2 cmd cmg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcmoff cmg en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcmo1 vi cmg cmo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcmo2 cmo cmg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Keep-alive sinks, about 17 nA each at tt, on the mirror diode and on vi. Their currents cancel at vi.
* After enable the replica outputs stay off for up to 100 us at ss_cold on the 2 kHz range, and
* without them cmg rests at vdd and the mirror lags the direct copy when the outputs come up,
* which pulled vi down by 0.22 V.
xkam1 cmg vbn kam1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xkam2 kam1 vbn kam2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xkam3 kam2 vbn kam3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xkam4 kam3 vbn kam4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xkam5 kam4 vbn kam5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xkam6 kam5 vbn kam6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xkam7 kam6 vbn kam7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xkam8 kam7 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xkav1 vi vbn kav1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xkav2 kav1 vbn kav2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xkav3 kav2 vbn kav3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xkav4 kav3 vbn kav4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xkav5 kav4 vbn kav5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xkav6 kav5 vbn kav6 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xkav7 kav6 vbn kav7 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xkav8 kav7 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xcmpa1 vi routp cmpa vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 as=0.17 ad=0.17 ps=1.78 pd=1.78
xcmpa2 cmpa routp vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=20 as=0.17 ad=0.17 ps=1.78 pd=1.78
xcmpb1 vi cgp cmpb vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xcmpb2 cmpb routp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xcgpn routp rselb cgp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcgpp routp rsel cgp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xcgpoff cgp rsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* INTEGRATOR
* Part of the integrator capacitance hangs on enb. With en low the node is held at vdd, so vc2
* sits high and vc2 - vc1 is positive; the falling enb then drops it towards its settled level.
* The capacitance is the same on both ranges, so a range change moves no charge onto vi.
* The other part hangs on vdd, so with en tied to the supply vi follows 0.45 of the ramp and
* starts near its settled level instead of at vss. It also couples the supply onto vi, where the
* loop removes ripple only well below its 10 kHz crossover, and a supply dip pulls vc2 down with it.
xcia vi vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcib vi enb sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcipre vi en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42

* VC2 DRIVER
xvf vdd vi vc2 vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.6 pd=16.6
* Standing sink, so vc2 can also take current back from the quads.
xvk1 vc2 vbn vk1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvk2 vk1 vbn vk2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvk3 vk2 vbn vk3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xvk4 vk3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
* In a dip of the supply to 1.0 V the followers lose their headroom and the quads drain vc2 into
* vc1; 13 pF here holds vc2 - vc1 above 35 mV through a 10 us dip at every crossing.
xcvc2 vc2 vss sky130_fd_pr__cap_mim_m3_1 w=80 l=80

* START-UP CLAMP
* The clamp follower copies a 20 nA diode at 32 times its W/L. It holds vc2 a few tens of mV
* above vss against the standing sink, with no bias from en, and carries under 50 nA once vc2
* passes 0.1 V.
xclp clg vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xcld clg clg vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcloff clg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xclf vdd clg vc2 vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.6 pd=32.6

* VC1 DRIVER
* Always on, so vc1 stays at vss whenever the block is powered. The resistor holds vc1 down while
* vdd is still below the switch threshold, where vc1 would otherwise float above vc2.
xv1 vc1 vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6
xv1r vc1 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l={20*xhigh_tc}

* VBF REPLICA
* Follower diode on one quad drain node of a cell, fed with the follower load current and the
* shunt current, so every cell's dp and dn sit where the quad takes both to vc1. The replica
* keeps both quad sections and the 20 kHz follower current on either range. The diode widens
* from two sections to five with the cells' follower current, so vbf slews as fast on both ranges.
* The cells' follower loads take their gate from vbcp, which steps with range. The replica's load
* takes a local copy of the 20 kHz vbcp instead, built of bias_gen's own sink and diode units, and is
* the same stack as a cell's, so the two currents track over corners.
xfvk1 fvbc vbn fvk1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=20 as=0.38 ad=0.38 ps=3.18 pd=3.18
xfvk2 fvk1 vbn fvk2 vss sky130_fd_pr__nfet_01v8 w=1.3 l=20 as=0.38 ad=0.38 ps=3.18 pd=3.18
xfvk3 fvk2 vbn fvk3 vss sky130_fd_pr__nfet_01v8 w=1.3 l=20 as=0.38 ad=0.38 ps=3.18 pd=3.18
xfvk4 fvk3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=20 as=0.38 ad=0.38 ps=3.18 pd=3.18
xfva1 fvbc fvbc fva1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xfva2 fva1 fvbc fva2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xfva3 fva2 fvbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xfvb1 fvbc fvbc fvb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xfvb2 fvb1 fvbc fvb2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xfvb3 fvb2 fvbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xfvoff fvbc en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
xfl1 vbf fvbc fl1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xfl2 fl1 fvbc fl2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xfl3 fl2 fvbc fl3 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xfl4 fl3 fvbc fl4 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xfl5 fl4 fvbc fl5 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xfl6 fl5 fvbc fl6 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xfl7 fl6 fvbc fl7 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xfl8 fl7 fvbc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xfd1 vbf vbf fx vss sky130_fd_pr__nfet_01v8 w=10 l=12 as=2.9 ad=2.9 ps=20.6 pd=20.6
xfd2 vbf vbf fx vss sky130_fd_pr__nfet_01v8 w=10 l=12 as=2.9 ad=2.9 ps=20.6 pd=20.6
xfd3s vbf rselb fd3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfd3 fd3 vbf fx vss sky130_fd_pr__nfet_01v8 w=10 l=12 as=2.9 ad=2.9 ps=20.6 pd=20.6
xfd4s vbf rselb fd4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfd4 fd4 vbf fx vss sky130_fd_pr__nfet_01v8 w=10 l=12 as=2.9 ad=2.9 ps=20.6 pd=20.6
xfd5s vbf rselb fd5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfd5 fd5 vbf fx vss sky130_fd_pr__nfet_01v8 w=10 l=12 as=2.9 ad=2.9 ps=20.6 pd=20.6
* The shunt copy is short by the current of the slew-assist detector, which also lands on fx.
* Its fourth unit is off on the 2 kHz range, so dp sits nearer the quad's balance point there and
* the cells' shunts carry 0.36 instead of 0.46 of their 20 kHz current, which cuts their offset.
xfs1a fx vbp fs1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.04 l=17 as=0.59 ad=0.59 ps=4.66 pd=4.66
xfs1b fs1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.04 l=17 as=0.59 ad=0.59 ps=4.66 pd=4.66
xfs2a fx vbp fs2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.04 l=17 as=0.59 ad=0.59 ps=4.66 pd=4.66
xfs2b fs2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.04 l=17 as=0.59 ad=0.59 ps=4.66 pd=4.66
xfs3a fx vbp fs3 vdd sky130_fd_pr__pfet_01v8_lvt w=2.04 l=17 as=0.59 ad=0.59 ps=4.66 pd=4.66
xfs3b fs3 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.04 l=17 as=0.59 ad=0.59 ps=4.66 pd=4.66
xfs4a fs4s vbp fs4 vdd sky130_fd_pr__pfet_01v8_lvt w=2.04 l=17 as=0.59 ad=0.59 ps=4.66 pd=4.66
xfs4b fs4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.04 l=17 as=0.59 ad=0.59 ps=4.66 pd=4.66
xfs4s fx rsel fs4s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xfoff vbf enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xfqa1 vc2 vcm fqa1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 as=0.16 ad=0.16 ps=1.68 pd=1.68
xfqa2 fqa1 vcm fx vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 as=0.16 ad=0.16 ps=1.68 pd=1.68
xfqa3 fx vcm fqa3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 as=0.16 ad=0.16 ps=1.68 pd=1.68
xfqa4 fqa3 vcm vc1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 as=0.16 ad=0.16 ps=1.68 pd=1.68
xfqb1 vc2 vcm fqb1 vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xfqb2 fqb1 vcm fx vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xfqb3 fx vcm fqb3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xfqb4 fqb3 vcm vc1 vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18

* VBF SLEW ASSIST
* The follower gates of nine cells load vbf with some 25 pF. A 1/17 copy of the follower diode,
* switched with it, is set against 6 nA; while it carries less, vbf is pulled up through 3 uA.
xfas1 fas vbf fx vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfas2 fas vbf fx vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfas3s fas rselb fas3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xfas3 fas3 vbf fx vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfas4s fas rselb fas4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xfas4 fas4 vbf fx vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfas5s fas rselb fas5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xfas5 fas5 vbf fx vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xfac1 fas vbp fac1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xfac2 fac1 vbp fac2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xfac3 fac2 vbp fac3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xfac4 fac3 vbp fac4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xfac5 fac4 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xfaoff fas enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xfal fal vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xfasw fal fas vbf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* WIRE LOAD ESTIMATES
cwvbf vbf vss 150f
cwvbu vbu vss 100f
.ends tune_amp
