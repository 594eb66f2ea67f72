* darter_quad source-follower loops of the input and termination cells of node 1
* Each loop is opened at the follower's drain, ahead of the shunt and mirror gates. The extracted
* cell numbers its devices afresh, so the gates are found by net and pin, not by name.
*loop input1_p cell=gm_cell path=xdut.xin1 net=fp load=*:g
*loop input1_n cell=gm_cell path=xdut.xin1 net=fn load=*:g
*loop input2_p cell=gm_cell path=xdut.xin2 net=fp load=*:g
*loop input2_n cell=gm_cell path=xdut.xin2 net=fn load=*:g
*loop termination_p cell=gm_cell path=xdut.xt1 net=fp load=*:g
*loop termination_n cell=gm_cell path=xdut.xt1 net=fn load=*:g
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
