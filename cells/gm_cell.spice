.subckt gm_cell vdd vss inp inn outp outn vc1 vc2 cmc vbn vbp vbf vbcn vbcp rsel rselb

* TRIODE QUAD
* Section a (w 0.55) is always on, section b (w 0.8) only on the 20 kHz range: G steps by 2.45.
* Each device is two 20 um halves in series, since no nfet_01v8 bin is longer.
xqa1a dp  inp qa1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 as=0.16 ad=0.16 ps=1.68 pd=1.68
xqa1b qa1 inp vc1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 as=0.16 ad=0.16 ps=1.68 pd=1.68
xqa2a vc2 inn qa2 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 as=0.16 ad=0.16 ps=1.68 pd=1.68
xqa2b qa2 inn dp  vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 as=0.16 ad=0.16 ps=1.68 pd=1.68
xqa3a dn  inn qa3 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 as=0.16 ad=0.16 ps=1.68 pd=1.68
xqa3b qa3 inn vc1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 as=0.16 ad=0.16 ps=1.68 pd=1.68
xqa4a vc2 inp qa4 vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 as=0.16 ad=0.16 ps=1.68 pd=1.68
xqa4b qa4 inp dn  vss sky130_fd_pr__nfet_01v8 w=0.55 l=20 as=0.16 ad=0.16 ps=1.68 pd=1.68
xqb1a dp  gbp qb1 vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xqb1b qb1 gbp vc1 vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xqb2a vc2 gbn qb2 vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xqb2b qb2 gbn dp  vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xqb3a dn  gbn qb3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xqb3b qb3 gbn vc1 vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xqb4a vc2 gbp qb4 vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xqb4b qb4 gbp dn  vss sky130_fd_pr__nfet_01v8 w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18

* RANGE SWITCH
* Gate switches of section b; the off gates are held at vss. The pfets are 1 um long because
* a short pfet held off leaks a few tenths of a uA from the node at ff_hot.
xsbpn inp rsel  gbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsbpp inp rselb gbp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsbpo gbp rselb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsbnn inn rsel  gbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsbnp inn rselb gbn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsbno gbn rselb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58

* SOURCE-FOLLOWER LOOPS
* The quad itself takes the follower and shunt currents to vc1: vbf puts dp and dn above the quad's
* balance point by just that much. A drain sink would sit at 0.2 V in triode and add its noise.
* The follower runs at 0.25 uA near weak inversion, so its noise and the load's reach the drains
* through g_quad/gm of about 0.5. Its gate-source capacitance sets the pole at dp, which is why it
* is no larger: at 480 um2 the loop kept 21 deg of margin on the 2 kHz range.
xfp  fp vbf dp vss sky130_fd_pr__nfet_01v8 w=20 l=12 as=5.8 ad=5.8 ps=40.6 pd=40.6
xfn  fn vbf dn vss sky130_fd_pr__nfet_01v8 w=20 l=12 as=5.8 ad=5.8 ps=40.6 pd=40.6
* The follower load hangs on vbcp, about 0.45 V of overdrive, so its gm is under half of what vbp
* would give for the same current; eight devices in series make its current error small. The vbp
* pin reaches no device in the cell.
xlp1 fp vbcp lp1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xlp2 lp1 vbcp lp2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xlp3 lp2 vbcp lp3 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xlp4 lp3 vbcp lp4 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xlp5 lp4 vbcp lp5 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xlp6 lp5 vbcp lp6 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xlp7 lp6 vbcp lp7 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xlp8 lp7 vbcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xln1 fn vbcp ln1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xln2 ln1 vbcp ln2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xln3 ln2 vbcp ln3 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xln4 ln3 vbcp ln4 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xln5 ln4 vbcp ln5 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xln6 ln5 vbcp ln6 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xln7 ln6 vbcp ln7 vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
xln8 ln7 vbcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.6 l=20 as=2.2 ad=2.2 ps=15.8 pd=15.8
* Shunt and mirror are pfet_01v8, whose threshold mismatch coefficient in the kit is 1.9 times
* smaller than the lvt device's. Their area, 116 um2 a stack, sets the mirror's share of the
* offset; their gates on fp set the loop's crossover, and the lead capacitors below cancel the lag
* that is left in the band.
xsp1 sp  fp sp1 vdd sky130_fd_pr__pfet_01v8 w=3.4 l=17 as=0.99 ad=0.99 ps=7.38 pd=7.38
xsp2 sp1 fp vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=17 as=0.99 ad=0.99 ps=7.38 pd=7.38
xspc dp vbcp sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsn1 sn  fn sn1 vdd sky130_fd_pr__pfet_01v8 w=3.4 l=17 as=0.99 ad=0.99 ps=7.38 pd=7.38
xsn2 sn1 fn vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=17 as=0.99 ad=0.99 ps=7.38 pd=7.38
xsnc dn vbcp sn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* OUTPUT MIRRORS
xmp1 mp  fp mp1 vdd sky130_fd_pr__pfet_01v8 w=3.4 l=17 as=0.99 ad=0.99 ps=7.38 pd=7.38
xmp2 mp1 fp vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=17 as=0.99 ad=0.99 ps=7.38 pd=7.38
xmpc outp vbcp mp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn1 mn  fn mn1 vdd sky130_fd_pr__pfet_01v8 w=3.4 l=17 as=0.99 ad=0.99 ps=7.38 pd=7.38
xmn2 mn1 fn vdd vdd sky130_fd_pr__pfet_01v8 w=3.4 l=17 as=0.99 ad=0.99 ps=7.38 pd=7.38
xmnc outn vbcp mn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* OUTPUT SINKS
* Fixed part near 0.6 of the mirror current, the rest steered by cmc. Each is a stack of 20 um
* devices with four times the area of a stack half as long at the same W/L, which halves its
* current error.
xop  op vbcn outp vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xop1 op  vbn op1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=20 as=0.49 ad=0.49 ps=3.98 pd=3.98
xop2 op1 vbn op2 vss sky130_fd_pr__nfet_01v8 w=1.7 l=20 as=0.49 ad=0.49 ps=3.98 pd=3.98
xop3 op2 vbn op3 vss sky130_fd_pr__nfet_01v8 w=1.7 l=20 as=0.49 ad=0.49 ps=3.98 pd=3.98
xop4 op3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=20 as=0.49 ad=0.49 ps=3.98 pd=3.98
xopc1 op  cmc opc vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xopc2 opc cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xon  on vbcn outn vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xon1 on  vbn on1 vss sky130_fd_pr__nfet_01v8 w=1.7 l=20 as=0.49 ad=0.49 ps=3.98 pd=3.98
xon2 on1 vbn on2 vss sky130_fd_pr__nfet_01v8 w=1.7 l=20 as=0.49 ad=0.49 ps=3.98 pd=3.98
xon3 on2 vbn on3 vss sky130_fd_pr__nfet_01v8 w=1.7 l=20 as=0.49 ad=0.49 ps=3.98 pd=3.98
xon4 on3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=20 as=0.49 ad=0.49 ps=3.98 pd=3.98
xonc1 on  cmc onc vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xonc2 onc cmc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58

* PHASE-LEAD CAPACITORS
* The follower loops put a pole near 130 kHz (2 kHz range) and 180 kHz (20 kHz range) in G. A
* capacitor from each input to the opposite drain node adds s*C to the quad current ahead of that
* pole, so C = G/wc cancels its lag in the band. Across the cell instead, the caps of a gyrator
* pair would cancel each other's lead.
xffp inn dp sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xffn inp dn sky130_fd_pr__cap_mim_m3_1 w=31 l=31

.ends gm_cell
