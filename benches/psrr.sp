* darter_quad supply rejection at 1 kHz, differential output
.param rsel=1
.include fixture.spice

vsupply vdd 0 dc {vdd} ac 1
ven en_drive 0 {vdd}
vin vdiff 0 dc 0

* Hints for the operating point at every named node of the filter, from tools/op_hints.py; the
* tuning loop and the common-mode loops have no other anchor (runs/op_hints.txt).
.include op_hints.spice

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
