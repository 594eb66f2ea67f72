* follower loops of one gm_cell on ideal stand-in biases
*loop follower_p cell=gm_cell path=x1 net=dp driver=xspc:d
*loop follower_n cell=gm_cell path=x1 net=dn driver=xsnc:d
*check shunt_drive_p 0.3 1.2 v(vdd)-v(x1.fp)
*check shunt_drive_n 0.3 1.2 v(vdd)-v(x1.fn)
*check drain_p 0.02 0.4 v(x1.dp)-v(vc1)
*check drain_n 0.02 0.4 v(x1.dn)-v(vc1)
*check shunt_headroom 0.35 1 v(vdd)-v(x1.sp)

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vcm=1.0 scale={0.4+0.6*rsel}

* SUPPLIES AND CONTROL
vdd vdd 0 {vdd}
vrs rsel 0 {rsel*vdd}
vrsb rselb 0 {(1-rsel)*vdd}
vc1 vc1 0 0.01
vc2 vc2 0 0.21
vcm vcm 0 {vcm}
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vcmc cmc 0 0.62

* BIAS STAND-INS
* Cell references carry 1/2.5 of their current on the 2 kHz range.
ibn vdd vbn {0.33u*scale}
xbn1 vbn vbn bn1 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbn2 bn1 vbn bn2 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbn3 bn2 vbn bn3 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
xbn4 bn3 vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 as=1.16 ad=1.16 ps=8.58 pd=8.58
ibp vbp 0 {0.08u*scale}
xbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20 as=0.58 ad=0.58 ps=4.58 pd=4.58
* Cascode gate a diode drop below vdd - 0.5 V, so the shunt stays saturated at every corner.
vbcs vdd bcs 0.5
xbc bcs vbcp vbcp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58
ibc vbcp 0 {0.25u*scale}
vbcn vbcn 0 0.85

* FOLLOWER BIAS STAND-IN
* Follower diode at the follower load current over a half-quad replica that also takes the shunt current.
ibf vdd vbf {0.2u*scale}
xbf vbf vbf rq 0 sky130_fd_pr__nfet_01v8 w=15 l=20 as=4.35 ad=4.35 ps=30.6 pd=30.6
ish vdd rq {0.25u*scale}
vgb gb 0 {rsel*vcm}
xra1 vc2 vcm ra1 0 sky130_fd_pr__nfet_01v8 w=0.55 l=20 as=0.16 ad=0.16 ps=1.68 pd=1.68
xra2 ra1 vcm rq 0 sky130_fd_pr__nfet_01v8 w=0.55 l=20 as=0.16 ad=0.16 ps=1.68 pd=1.68
xra3 rq vcm ra3 0 sky130_fd_pr__nfet_01v8 w=0.55 l=20 as=0.16 ad=0.16 ps=1.68 pd=1.68
xra4 ra3 vcm vc1 0 sky130_fd_pr__nfet_01v8 w=0.55 l=20 as=0.16 ad=0.16 ps=1.68 pd=1.68
xrb1 vc2 gb rb1 0 sky130_fd_pr__nfet_01v8 w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xrb2 rb1 gb rq 0 sky130_fd_pr__nfet_01v8 w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xrb3 rq gb rb3 0 sky130_fd_pr__nfet_01v8 w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18
xrb4 rb3 gb vc1 0 sky130_fd_pr__nfet_01v8 w=0.8 l=20 as=0.23 ad=0.23 ps=2.18 pd=2.18

* OUTPUT NODES
* The 1 MH inductors hold the outputs at vcm in the operating point and are open above 100 Hz.
cop outp 0 12p
con outn 0 12p
lop outp vcmo 1meg
lon outn vcmo 1meg
vcmo vcmo 0 {vcm}

x1 vdd 0 inp inn outp outn vc1 vc2 cmc vbn vbp vbf vbcn vbcp rsel rselb gm_cell
.end
