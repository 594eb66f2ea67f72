* darter_quad tuning loop, opened at the gate of the vc2 driver in tune_amp
*loop tuning cell=tune_amp net=vi load=xvf:g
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
