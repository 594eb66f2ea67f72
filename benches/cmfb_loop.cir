* darter_quad common-mode loops, opened at each node in common mode
* Each node is cut between the cell outputs and node capacitance on one side and every input
* that senses it on the other. Opened at cmc the loop would also hold the termination cell's own
* positive common-mode feedback, a right-half-plane pole of the opened circuit.
*loop cmfb_node1 cell=darter_quad net=n1p,n1n load=xcm1:inp,xcm1:inn,xt1:inp,xt1:inn,xg21:inp,xg21:inn
*loop cmfb_node2 cell=darter_quad net=n2p,n2n load=xcm2:inp,xcm2:inn,xg12:inp,xg12:inn,xg23:inp,xg23:inn
*loop cmfb_node3 cell=darter_quad net=outp,outn load=xcm3:inp,xcm3:inn,xt3:inp,xt3:inn,xg32:inp,xg32:inn
*check tuning_span 0.08 0.5 v(xdut.vc2)-v(xdut.vc1)
*check node1_cm -0.05 0.05 (v(xdut.n1p)+v(xdut.n1n))/2-v(vcm)
*check node2_cm -0.05 0.05 (v(xdut.n2p)+v(xdut.n2n))/2-v(vcm)
*check output_cm -0.05 0.05 (v(outp)+v(outn))/2-v(vcm)

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
vin vdiff 0 dc 0

* Hints for the operating point at every named node of the filter, from tools/op_hints.py; the
* tuning loop and the common-mode loops have no other anchor (runs/op_hints.txt).
.include op_hints.spice
.end
