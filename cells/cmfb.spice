.subckt cmfb vdd vss inp inn vcm cmc vbn vbp en enb

* DIFFERENCE PAIRS
* Node-side drains meet at sense, vcm-side drains at reference. Both pairs run in weak inversion
* so that the tails keep their headroom at vcm - 0.12 V and ss_cold.
xap sense     inp tail_p vss sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.6 pd=16.6
xam reference vcm tail_p vss sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.6 pd=16.6
xbp sense     inn tail_n vss sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.6 pd=16.6
xbm reference vcm tail_n vss sky130_fd_pr__nfet_01v8 w=8 l=8 as=2.32 ad=2.32 ps=16.6 pd=16.6

* TAILS
* The en switch at the foot of each tail turns the pairs off even if vbn is still up.
xtp1 tail_p vbn tp1 vss sky130_fd_pr__nfet_01v8 w=2.7 l=20 as=0.78 ad=0.78 ps=5.98 pd=5.98 ; 0.21 uA
xtp2 tp1    vbn tp2 vss sky130_fd_pr__nfet_01v8 w=2.7 l=20 as=0.78 ad=0.78 ps=5.98 pd=5.98
xtp3 tp2    vbn tp3 vss sky130_fd_pr__nfet_01v8 w=2.7 l=20 as=0.78 ad=0.78 ps=5.98 pd=5.98
xtp4 tp3    vbn tp4 vss sky130_fd_pr__nfet_01v8 w=2.7 l=20 as=0.78 ad=0.78 ps=5.98 pd=5.98
xtpe tp4    en  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xtn1 tail_n vbn tn1 vss sky130_fd_pr__nfet_01v8 w=2.7 l=20 as=0.78 ad=0.78 ps=5.98 pd=5.98
xtn2 tn1    vbn tn2 vss sky130_fd_pr__nfet_01v8 w=2.7 l=20 as=0.78 ad=0.78 ps=5.98 pd=5.98
xtn3 tn2    vbn tn3 vss sky130_fd_pr__nfet_01v8 w=2.7 l=20 as=0.78 ad=0.78 ps=5.98 pd=5.98
xtn4 tn3    vbn tn4 vss sky130_fd_pr__nfet_01v8 w=2.7 l=20 as=0.78 ad=0.78 ps=5.98 pd=5.98
xtne tn4    en  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SENSE NODE
* The vbp sources (0.20 uA) supply nearly all of the pair current, so the diode carries mainly the
* integrator's sink current (about 0.1 uA), which about doubles its gain to cmc.
xsf1 sense vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsf2 sense vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xsf3 sense vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsd  sense sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
* Integrator output. A long stack keeps its transconductance low, so the integrator capacitance
* can stay small for the same zero.
xa1 sense hold a1  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xa2 a1    hold a2  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xa3 a2    hold a3  vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xa4 a3    hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58

* OUTPUT MIRROR
xso1 cmc sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xso2 cmc sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xso3 cmc sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xso4 cmc sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58
xso5 cmc sense vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CMC DIODES
* Copies of the cells' steered sink, so cmc starts near the value the cells need. Four of them put
* the pole at cmc near 1 MHz with four cells on the line, well above the 170 kHz crossing.
xr1 cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xr2 cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xr3 cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xr4 cmc cmc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58

* INTEGRATING PATH
* A second pair of difference pairs charges hold, so the node common mode settles on vcm
* whatever steered current the cells need. Its zero sits well below the slowest crossing
* (node 2 on the 2 kHz range, about 10 kHz).
xcp mirror inp slow_p vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcq hold   vcm slow_p vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcn mirror inn slow_n vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcr hold   vcm slow_n vss sky130_fd_pr__nfet_01v8 w=4 l=8 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsp1 slow_p vbn sp1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 as=0.44 ad=0.44 ps=3.58 pd=3.58 ; 0.1 uA
xsp2 sp1    vbn sp2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
xsp3 sp2    vbn sp3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
xsp4 sp3    vbn sp4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
xspe sp4    en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xsn1 slow_n vbn sn1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
xsn2 sn1    vbn sn2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
xsn3 sn2    vbn sn3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
xsn4 sn3    vbn sn4 vss sky130_fd_pr__nfet_01v8 w=1.5 l=20 as=0.44 ad=0.44 ps=3.58 pd=3.58
xsne sn4    en  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
* Narrow mirror in strong inversion: it sits lower, closer to hold, which halves the systematic
* offset from the drain voltage difference.
xmd mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
xmo hold   mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42
* Three fifths of the integrator capacitance hang on en. hold is held at vss while en is low, and
* the rising en lifts it towards its settled level (about 0.9 V), so the loop does not start from a
* rail. Part of the lift is lost while enb is still high, so hold may start some 0.2 V low.
xci1 hold vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci2 hold vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci3 hold en  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci4 hold en  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xci5 hold en  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* START-UP SOURCE
* Three vbp copies (0.24 uA) hold reference high while it carries one tail (0.21 uA). Once the
* common mode is about 10 mV below vcm the vcm devices take more, reference falls, and the excess
* flows through the rectifier diode, mirrored into each node side (2 uA or more at -100 mV).
* The w=1 diode runs at a lower threshold than the w=16 outputs, so the ratio is about 5 each.
* Rectifier and outputs are pfet_01v8, since lvt outputs would conduct at ff_hot with reference
* 0.3 V below vdd. At ss_cold reference then falls to about 0.6 V while starting, still above the
* tails.
xrf1 reference vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrf2 reference vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xrf3 reference vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
* The clamp takes the surplus of the vbp copies at balance (about 20 nA), so they stay saturated
* with reference some 0.3 V below vdd. It turns off as reference falls, and its en switch keeps it
* off while reference is pulled to vdd.
xrc  reference vbp clamp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 as=2.9 ad=2.9 ps=20.6 pd=20.6
xrce clamp     en  vss   vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrd  reference reference vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xup1 inp reference vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.6 pd=32.6
xup2 inp reference vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.6 pd=32.6
xup3 inp reference vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.6 pd=32.6
xup4 inp reference vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.6 pd=32.6
xun1 inn reference vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.6 pd=32.6
xun2 inn reference vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.6 pd=32.6
xun3 inn reference vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.6 pd=32.6
xun4 inn reference vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.6 pd=32.6

* ENABLE
* The pull-ups are pfet_01v8 because an lvt device of this size leaks 0.2 uA at ff_hot.
xes sense     en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xer reference en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xem mirror    en  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42
xeh hold      enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xec cmc       enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xep inp       enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xen inn       enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* WIRE LOAD ESTIMATES
cwcmc cmc vss 40f
.ends cmfb
