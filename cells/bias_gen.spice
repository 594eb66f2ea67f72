.subckt bias_gen vdd vss ibias en rsel vcm vbn vbp vbnr vbpr vbcn vbcp vbt rselb enb

* ENABLE AND RANGE INVERTERS
* A pfet_01v8_lvt held off with its gate on its source is at least 1 um long: at l=0.35 it leaks
* about 0.2 uA at ff_hot.
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xenn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xrsp rselb rsel vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 as=0.24 ad=0.24 ps=2.26 pd=2.26
xrsn rselb rsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* REFERENCE DIODE
* Three columns of a 4 x w=4 l=20 stack, so each such stack on vbn carries ibias/3.
xra1 ibias ibias ra1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xra2 ra1 ibias ra2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xra3 ra2 ibias ra3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xra4 ra3 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrb1 ibias ibias rb1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrb2 rb1 ibias rb2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrb3 rb2 ibias rb3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrb4 rb3 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrc1 ibias ibias rc1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrc2 rc1 ibias rc2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrc3 rc2 ibias rc3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xrc4 rc3 ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
* vbn is a gate line, so a pass gate carries the diode voltage to it without error.
xrpn ibias en vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrpp ibias enb vbn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
* With en low the reference current is dumped to vss, so the diode is off too.
xroff ibias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xrnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* FIXED PMOS REFERENCE
* Same sink and diode as the 20 kHz vbpr, so vbp and vbpr agree there.
xbp1 vbp vbn bp1 vss sky130_fd_pr__nfet_01v8 w=2.35 l=20 as=0.68 ad=0.68 ps=5.28 pd=5.28
xbp2 bp1 vbn bp2 vss sky130_fd_pr__nfet_01v8 w=2.35 l=20 as=0.68 ad=0.68 ps=5.28 pd=5.28
xbp3 bp2 vbn bp3 vss sky130_fd_pr__nfet_01v8 w=2.35 l=20 as=0.68 ad=0.68 ps=5.28 pd=5.28
xbp4 bp3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.35 l=20 as=0.68 ad=0.68 ps=5.28 pd=5.28
xbpd1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 as=0.73 ad=0.73 ps=5.58 pd=5.58
xbpd2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 as=0.73 ad=0.73 ps=5.58 pd=5.58
xbpoff vbp en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42

* RANGE-SCALED PMOS REFERENCE
* The diode current is the same on both ranges and its width steps from two sections to five,
* so the density steps by exactly 2.5 and the 2 kHz range keeps the settling speed of 20 kHz.
xbprk1 vbpr vbn bprk1 vss sky130_fd_pr__nfet_01v8 w=2.35 l=20 as=0.68 ad=0.68 ps=5.28 pd=5.28
xbprk2 bprk1 vbn bprk2 vss sky130_fd_pr__nfet_01v8 w=2.35 l=20 as=0.68 ad=0.68 ps=5.28 pd=5.28
xbprk3 bprk2 vbn bprk3 vss sky130_fd_pr__nfet_01v8 w=2.35 l=20 as=0.68 ad=0.68 ps=5.28 pd=5.28
xbprk4 bprk3 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.35 l=20 as=0.68 ad=0.68 ps=5.28 pd=5.28
xbprd1 vbpr vbpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 as=0.73 ad=0.73 ps=5.58 pd=5.58
xbprd2 vbpr vbpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 as=0.73 ad=0.73 ps=5.58 pd=5.58
* The section switches are 4 um long, so three of them leak under 1% of the diode current at ff_hot.
xbprd3 bprd3 vbpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 as=0.73 ad=0.73 ps=5.58 pd=5.58
xbprs3 bprd3 rsel vbpr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbprd4 bprd4 vbpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 as=0.73 ad=0.73 ps=5.58 pd=5.58
xbprs4 bprd4 rsel vbpr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbprd5 bprd5 vbpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=20 as=0.73 ad=0.73 ps=5.58 pd=5.58
xbprs5 bprd5 rsel vbpr vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbproff vbpr en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42

* RANGE-SCALED NMOS REFERENCE
* Same scheme: fixed current, two diode columns on the 20 kHz range and seven on the 2 kHz range,
* so the fixed sinks stay near 0.55 of the cells' lower 2 kHz shunt current.
xbnrp vbnr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=20 as=1.04 ad=1.04 ps=7.78 pd=7.78
xbnra1 vbnr vbnr bnra1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnra2 bnra1 vbnr bnra2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnra3 bnra2 vbnr bnra3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnra4 bnra3 vbnr vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrb1 vbnr vbnr bnrb1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrb2 bnrb1 vbnr bnrb2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrb3 bnrb2 vbnr bnrb3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrb4 bnrb3 vbnr vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrcs vbnr rselb bnrc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrc1 bnrc vbnr bnrc1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrc2 bnrc1 vbnr bnrc2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrc3 bnrc2 vbnr bnrc3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrc4 bnrc3 vbnr vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrds vbnr rselb bnrd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrd1 bnrd vbnr bnrd1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrd2 bnrd1 vbnr bnrd2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrd3 bnrd2 vbnr bnrd3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrd4 bnrd3 vbnr vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnres vbnr rselb bnre vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnre1 bnre vbnr bnre1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnre2 bnre1 vbnr bnre2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnre3 bnre2 vbnr bnre3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnre4 bnre3 vbnr vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrfs vbnr rselb bnrf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrf1 bnrf vbnr bnrf1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrf2 bnrf1 vbnr bnrf2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrf3 bnrf2 vbnr bnrf3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrf4 bnrf3 vbnr vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrgs vbnr rselb bnrg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrg1 bnrg vbnr bnrg1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrg2 bnrg1 vbnr bnrg2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrg3 bnrg2 vbnr bnrg3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnrg4 bnrg3 vbnr vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbnroff vbnr enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* TUNING CURRENT BIAS
* Rx carries a PTAT current and a copy of ibias. The PTAT part drops a multiple of VT across Rx
* (Rx/Rp is a ratio), the ibias part Ib Rx, which follows tc1 = -2.47e-3/K at typical. Vx is flat at
* 27 C when Vptat/Vib = -tc1 (273.15 + 27) = 0.74, so 42% PTAT and 58% ibias; tc2 then leaves about
* +0.8% at -40 C and +0.5% at 85 C. Only the ibias part follows the sheet, so G moves as Rs^-0.58.
* The mix is set to 41% PTAT (46 nA of ibias, 32 nA PTAT at typical) because Iref itself falls
* 1.7% from -40 C to 85 C.
* G carries 0.41 of any error in Iref and Ib against ibias, so neither comes from vbp: a unit
* copies vbp with a ratio that moves 6% over process. Each part is a count of units (two l 20 in
* series) on a diode of the same units; the copies into vbt are 0.77 wide against 0.8, which
* centres both ranges.
xbtu1a vbt vbi btu1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.77 l=20 as=0.22 ad=0.22 ps=2.12 pd=2.12
xbtu1b btu1 vbi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.77 l=20 as=0.22 ad=0.22 ps=2.12 pd=2.12
xbtu2a vbt vbi btu2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.77 l=20 as=0.22 ad=0.22 ps=2.12 pd=2.12
xbtu2b btu2 vbi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.77 l=20 as=0.22 ad=0.22 ps=2.12 pd=2.12
xbtu3a vbt vbi btu3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.77 l=20 as=0.22 ad=0.22 ps=2.12 pd=2.12
xbtu3b btu3 vbi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.77 l=20 as=0.22 ad=0.22 ps=2.12 pd=2.12
xbtp1a vbt ptp btp1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.77 l=20 as=0.22 ad=0.22 ps=2.12 pd=2.12
xbtp1b btp1 ptp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.77 l=20 as=0.22 ad=0.22 ps=2.12 pd=2.12
xbtp2a vbt ptp btp2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.77 l=20 as=0.22 ad=0.22 ps=2.12 pd=2.12
xbtp2b btp2 ptp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.77 l=20 as=0.22 ad=0.22 ps=2.12 pd=2.12
xbt1 vbt vbt bt1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbt2 bt1 vbt bt2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbt3 bt2 vbt bt3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbt4 bt3 vbt vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xbtoff vbt enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* IBIAS UNIT LINE
* A column of the reference diode stretched from four devices to sixteen gives 4/16 of ibias/3,
* 79 nA, which five units share.
xbis1 vbi vbn bis1 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbis2 bis1 vbn bis2 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbis3 bis2 vbn bis3 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbis4 bis3 vbn bis4 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbis5 bis4 vbn bis5 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbis6 bis5 vbn bis6 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbis7 bis6 vbn bis7 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbis8 bis7 vbn bis8 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbis9 bis8 vbn bis9 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbis10 bis9 vbn bis10 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbis11 bis10 vbn bis11 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbis12 bis11 vbn bis12 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbis13 bis12 vbn bis13 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbis14 bis13 vbn bis14 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbis15 bis14 vbn bis15 vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbis16 bis15 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbid1a vbi vbi bid1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xbid1b bid1 vbi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xbid2a vbi vbi bid2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xbid2b bid2 vbi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xbid3a vbi vbi bid3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xbid3b bid3 vbi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xbid4a vbi vbi bid4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xbid4b bid4 vbi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xbid5a vbi vbi bid5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xbid5b bid5 vbi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xbioff vbi en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42

* PTAT CORE
* Weak-inversion pair at 1 : 8 with a common bulk, so the source of the wide side sits at a fixed
* multiple of VT (2.47 to 2.50 VT over the corners in the kit's model) over Rp, seventeen of Rx's
* own segments: 67 nA at typical, four units on each side.
xptd1a ptp ptp ptd1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xptd1b ptd1 ptp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xptd2a ptp ptp ptd2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xptd2b ptd2 ptp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xptd3a ptp ptp ptd3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xptd3b ptd3 ptp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xptd4a ptp ptp ptd4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xptd4b ptd4 ptp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xptm1a ptg ptp ptm1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xptm1b ptm1 ptp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xptm2a ptg ptp ptm2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xptm2b ptm2 ptp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xptm3a ptg ptp ptm3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xptm3b ptm3 ptp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xptm4a ptg ptp ptm4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xptm4b ptm4 ptp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xpta ptg ptg vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.6 pd=40.6
* The cascode on vcm holds the wide side's drain near the diode's, so neither DIBL nor vdd moves
* the ratio.
xptc ptp vcm ptcd vss sky130_fd_pr__nfet_01v8 w=10 l=1 as=2.9 ad=2.9 ps=20.6 pd=20.6
xptb1 ptcd ptg pts vss sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.6 pd=40.6
xptb2 ptcd ptg pts vss sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.6 pd=40.6
xptb3 ptcd ptg pts vss sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.6 pd=40.6
xptb4 ptcd ptg pts vss sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.6 pd=40.6
xptb5 ptcd ptg pts vss sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.6 pd=40.6
xptb6 ptcd ptg pts vss sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.6 pd=40.6
xptb7 ptcd ptg pts vss sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.6 pd=40.6
xptb8 ptcd ptg pts vss sky130_fd_pr__nfet_01v8 w=20 l=4 as=5.8 ad=5.8 ps=40.6 pd=40.6
xptr1 pts ptr1 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xptr2 ptr1 ptr2 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xptr3 ptr2 ptr3 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xptr4 ptr3 ptr4 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xptr5 ptr4 ptr5 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xptr6 ptr5 ptr6 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xptr7 ptr6 ptr7 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xptr8 ptr7 ptr8 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xptr9 ptr8 ptr9 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xptr10 ptr9 ptr10 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xptr11 ptr10 ptr11 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xptr12 ptr11 ptr12 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xptr13 ptr12 ptr13 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xptr14 ptr13 ptr14 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xptr15 ptr14 ptr15 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xptr16 ptr15 ptr16 vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xptr17 ptr16 vss vss sky130_fd_pr__res_xhigh_po w=0.69 l={18*xhigh_tc}
xptoff ptp en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
xptgoff ptg enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* Start-up: a one-unit pull-up against a detector on ptg keeps the start device on until the
* core conducts; it then sits in triode a few mV above vss.
xpsu1 pss vbp psu vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xpsu2 psu vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xpsd pss ptg vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 as=2.9 ad=2.9 ps=20.6 pd=20.6
xpsoff pss enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xpst ptp pss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42

* COMMON-MODE REFERENCE
* A long stack in strong inversion keeps vcm near 1.04 V at every corner.
xcmp vcm vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=20 as=2.61 ad=2.61 ps=18.6 pd=18.6
xcm1 vcm vcm cm1 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcm2 cm1 vcm cm2 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcm3 cm2 vcm cm3 vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcm4 cm3 vcm vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 as=0.29 ad=0.29 ps=2.58 pd=2.58
xcmoff vcm enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42

* CASCODE BIASES
xbcnp vbcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20 as=1.02 ad=1.02 ps=7.58 pd=7.58
xbcn1 vbcn vbcn bcn1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcn2 bcn1 vbcn bcn2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcn3 bcn2 vbcn bcn3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcn4 bcn3 vbcn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcnoff vbcn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
* A PMOS diode sets vbcpd, so vdd - vbcpd tracks the mirror's own source-gate voltage.
* Its density steps with range like the mirror current: two columns, or five on 2 kHz.
xbcpk1 vbcpd vbn bcpk1 vss sky130_fd_pr__nfet_01v8 w=1.3 l=20 as=0.38 ad=0.38 ps=3.18 pd=3.18
xbcpk2 bcpk1 vbn bcpk2 vss sky130_fd_pr__nfet_01v8 w=1.3 l=20 as=0.38 ad=0.38 ps=3.18 pd=3.18
xbcpk3 bcpk2 vbn bcpk3 vss sky130_fd_pr__nfet_01v8 w=1.3 l=20 as=0.38 ad=0.38 ps=3.18 pd=3.18
xbcpk4 bcpk3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=20 as=0.38 ad=0.38 ps=3.18 pd=3.18
xbcpa1 vbcpd vbcpd bcpa1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcpa2 bcpa1 vbcpd bcpa2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcpa3 bcpa2 vbcpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcpb1 vbcpd vbcpd bcpb1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcpb2 bcpb1 vbcpd bcpb2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcpb3 bcpb2 vbcpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcpcs bcpc rsel vbcpd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbcpc1 bcpc vbcpd bcpc1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcpc2 bcpc1 vbcpd bcpc2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcpc3 bcpc2 vbcpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcpds bcpd rsel vbcpd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbcpd1 bcpd vbcpd bcpd1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcpd2 bcpd1 vbcpd bcpd2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcpd3 bcpd2 vbcpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcpes bcpe rsel vbcpd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42
xbcpe1 bcpe vbcpd bcpe1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcpe2 bcpe1 vbcpd bcpe2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcpe3 bcpe2 vbcpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xbcpoff vbcpd en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42

* SLEW ASSIST
* The PMOS lines and vbnr carry tens of pF of gates on sub-uA currents. Each line has
* a copy of its own diode set against a small fixed current; while the copy carries less, the
* detector node turns on a current-limited path that pulls the line towards its settled level.
xaps vbp_s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 as=1.45 ad=1.45 ps=10.6 pd=10.6
xapc1 vbp_s vbn apc1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xapc2 apc1 vbn apc2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xapc3 apc2 vbn apc3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xapc4 apc3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xapoff vbp_s en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
xapsw vbp vbp_s apl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xapl apl vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

xavs vbpr_s vbpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=20 as=1.45 ad=1.45 ps=10.6 pd=10.6
xavc1 vbpr_s vbn avc1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xavc2 avc1 vbn avc2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xavc3 avc2 vbn avc3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xavc4 avc3 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 as=0.15 ad=0.15 ps=1.58 pd=1.58
xavoff vbpr_s en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42
xavsw vbpr vbpr_s avl vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xavl avl vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 as=0.58 ad=0.58 ps=4.58 pd=4.58

xans1 vbnr_s vbnr ans1 vss sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xans2 ans1 vbnr ans2 vss sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xans3 ans2 vbnr ans3 vss sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xans4 ans3 vbnr vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
xanc1 vbnr_s vbp anc1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xanc2 anc1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xanoff vbnr_s enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42
xanl anl vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
xansw anl vbnr_s vbnr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* VBCP LINE BUFFER
* vbcp carries the gates of every follower load and cascode, about 200 pF, and steps by 0.14 to
* 0.21 V with the range. A unity-gain OTA on a 3.5 uA tail copies the diode onto it: 17 mV/us of
* slew and a 1/gm near 20 kohm, against the diode's 2 Mohm on 108 nA.
xcbt cbs vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 as=5.8 ad=5.8 ps=40.6 pd=40.6
* The pair runs in weak inversion, so its source sits low enough for the tail to keep 79 mV of
* saturation margin with vbcp at its highest (2 kHz range, ff_hot).
xcbi cbm vbcpd cbs vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 as=23.2 ad=23.2 ps=160.6 pd=160.6
xcbo vbcp vbcp cbs vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=4 as=23.2 ad=23.2 ps=160.6 pd=160.6
xcbm cbm cbm vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcbk vbcp cbm vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
xcboff vbcp en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42

* WIRE LOAD ESTIMATES
cwvbn vbn vss 100f
cwvbnr vbnr vss 150f
cwvbp vbp vss 100f
cwvbpr vbpr vss 150f
cwvbcn vbcn vss 150f
cwvbcp vbcp vss 150f
cwvbcpd vbcpd vss 50f
cwvbt vbt vss 50f
cwptp ptp vss 50f
cwptg ptg vss 50f
cwvbi vbi vss 50f
cwvcm vcm vss 150f
.ends bias_gen
