* darter_quad supply rejection at 1 kHz, differential output
.param rsel=1
.include fixture.spice

vsupply vdd 0 dc {vdd} ac 1
ven en_drive 0 {vdd}
vin vdiff 0 dc 0

.nodeset v(xdut.vc2)=0.21 v(xdut.vc1)=0.01 v(xdut.n1p)=1.0 v(xdut.n1n)=1.0 v(xdut.n2p)=1.0 v(xdut.n2n)=1.0 v(outp)=1.0 v(outn)=1.0

* The operating point starts from gmin stepping, as in the offset bench: on one 2 kHz mismatch
* sample the first plain Newton step drove a res_xhigh_po body source out of range.
.option noopiter
.ac dec 10 100 10k
.save v(outp) v(outn)

.control
set num_threads=1
run

let supply_gain = db(v(outp) - v(outn))
meas ac supply_gain_db find supply_gain at=1k
let psrr_db = -supply_gain_db
print psrr_db
.endc
.end
