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
xfp  fp vbf dp vss sky130_fd_pr__nfet_01v8 w=15 l=20 as=4.35 ad=4.35 ps=30.6 pd=30.6
xfn  fn vbf dn vss sky130_fd_pr__nfet_01v8 w=15 l=20 as=4.35 ad=4.35 ps=30.6 pd=30.6
* Follower load 0.2 uA, 2.5 times the vbp reference: the follower's noise reaches the drains scaled by g_quad/gm.
xlp1 fp  vbp lp  vdd sky130_fd_pr__pfet_01v8_lvt w=8.5 l=17 as=2.47 ad=2.47 ps=17.6 pd=17.6
xlp2 lp  vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.5 l=17 as=2.47 ad=2.47 ps=17.6 pd=17.6
xln1 fn  vbp ln  vdd sky130_fd_pr__pfet_01v8_lvt w=8.5 l=17 as=2.47 ad=2.47 ps=17.6 pd=17.6
xln2 ln  vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.5 l=17 as=2.47 ad=2.47 ps=17.6 pd=17.6
* Shunt and mirror at about 0.35 V overdrive and 58 um2 each. Their gates set the loop's bandwidth,
* so the area is the least that keeps the mirror's share of the offset near 1.5 mV.
xsp1 sp  fp sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=12 as=0.70 ad=0.70 ps=6.18 pd=6.18
xsp2 sp1 fp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=12 as=0.70 ad=0.70 ps=6.18 pd=6.18
xspc dp vbcp sp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xsn1 sn  fn sn1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=12 as=0.70 ad=0.70 ps=6.18 pd=6.18
xsn2 sn1 fn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=12 as=0.70 ad=0.70 ps=6.18 pd=6.18
xsnc dn vbcp sn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* OUTPUT MIRRORS
xmp1 mp  fp mp1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=12 as=0.70 ad=0.70 ps=6.18 pd=6.18
xmp2 mp1 fp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=12 as=0.70 ad=0.70 ps=6.18 pd=6.18
xmpc outp vbcp mp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xmn1 mn  fn mn1 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=12 as=0.70 ad=0.70 ps=6.18 pd=6.18
xmn2 mn1 fn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=12 as=0.70 ad=0.70 ps=6.18 pd=6.18
xmnc outn vbcp mn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58

* OUTPUT SINKS
* Fixed part near 0.6 of the mirror current, the rest steered by cmc.
xop  op vbcn outp vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xop1 op  vbn op1 vss sky130_fd_pr__nfet_01v8 w=0.85 l=20 as=0.25 ad=0.25 ps=2.28 pd=2.28
xop2 op1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=20 as=0.25 ad=0.25 ps=2.28 pd=2.28
xopc op cmc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xon  on vbcn outn vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
xon1 on  vbn on1 vss sky130_fd_pr__nfet_01v8 w=0.85 l=20 as=0.25 ad=0.25 ps=2.28 pd=2.28
xon2 on1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.85 l=20 as=0.25 ad=0.25 ps=2.28 pd=2.28
xonc on cmc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58

* PHASE-LEAD CAPACITORS
* The follower loops put a pole near 150 kHz in G. A capacitor from each input to the opposite
* drain node adds s*C to the quad current ahead of that pole, so C = G/wc cancels its lag in the
* band. Across the cell instead, the caps of a gyrator pair would cancel each other's lead.
xffp inn dp sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xffn inp dn sky130_fd_pr__cap_mim_m3_1 w=28 l=28

.ends gm_cell
