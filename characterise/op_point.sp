* darter_quad operating point with en high and no input, every node voltage, for tools/op_hints.py
.param rsel=1
.include ../benches/fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
vin vdiff 0 dc 0

* The point is found from the typed hints alone, by gmin stepping, so that it does not lean on
* the hints that it renews.
.nodeset v(xdut.vc2)=0.21 v(xdut.vc1)=0.01 v(xdut.n1p)=1.0 v(xdut.n1n)=1.0 v(xdut.n2p)=1.0 v(xdut.n2n)=1.0 v(outp)=1.0 v(outn)=1.0
.option noopiter
.op

.control
set num_threads=1
run
let tune_mv = 1e3*(v(xdut.vc2) - v(xdut.vc1))
let out_cm_mv = 1e3*((v(outp) + v(outn))/2 - v(vcm))
print tune_mv out_cm_mv
set filetype=ascii
write op_point.raw all
.endc
.end
