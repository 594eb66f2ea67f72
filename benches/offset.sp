* darter_quad input-referred offset of one mismatch sample
.param rsel=1
.include fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
vin vdiff 0 dc 0

* Hints for the operating point at every named node of the filter, from tools/op_hints.py; the
* tuning loop and the common-mode loops have no other anchor (runs/op_hints.txt).
.include op_hints.spice

.dc vin -10m 10m 10m
.save v(outp) v(outn) v(xdut.n1p) v(xdut.n1n) v(xdut.n2p) v(xdut.n2n) v(xdut.vc1) v(xdut.vc2) v(vcm)

.control
set num_threads=1
run
let out = v(outp) - v(outn)
let gain = (out[2] - out[0])/20m
let tune = v(xdut.vc2)[1] - v(xdut.vc1)[1]
let reference = v(vcm)[1]
let shift1 = abs((v(xdut.n1p)[1] + v(xdut.n1n)[1])/2 - reference)
let shift2 = abs((v(xdut.n2p)[1] + v(xdut.n2n)[1])/2 - reference)
let shift3 = abs((v(outp)[1] + v(outn)[1])/2 - reference)
let worst_shift_mv = 1e3*max(max(shift1, shift2), shift3)
let tune_mv = 1e3*tune
print gain tune_mv worst_shift_mv

* A sample off its working state prints no offset, so the row fails rather than passes.
if (tune_mv > 80) & (tune_mv < 400) & (worst_shift_mv < 60) & (gain > 0.5)
  let offset_mv = 1e3*out[1]/gain
  print offset_mv
else
  echo sample off its working state: no offset
end
.endc
.end
