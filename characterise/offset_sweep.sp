* gm_cell input-referred offset against vc2 - vc1, one cell in the filter's own bias
.param rsel=1
.param vtune=0.2
.include ../benches/fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
vin vdiff 0 dc 0

* CELL UNDER TEST
* The cell takes the filter's bias lines and vc1, with its own vc2 set vtune above vc1. Inputs
* and outputs sit at vcm, and the output currents are read through the holding sources.
ecmi cin 0 vcm 0 1
vtest inp_t cin dc 0
vtune vc2_t xdut.vc1 dc {vtune}
xcell vdd 0 inp_t cin outp_t outn_t xdut.vc1 vc2_t 0 xdut.vbnr xdut.vbpr xdut.vbf xdut.vbcn xdut.vbcp rsel_pin xdut.rselb gm_cell
vholdp outp_t cin dc 0
vholdn outn_t cin dc 0

* Drain injection: 1 nA into dp and out of dn, as a mismatch of shunt or follower would put there.
idrain xcell.dn xcell.dp dc 0

.nodeset v(xdut.vc2)=0.21 v(xdut.vc1)=0.01 v(xdut.n1p)=1.0 v(xdut.n1n)=1.0 v(xdut.n2p)=1.0 v(xdut.n2n)=1.0 v(outp)=1.0 v(outn)=1.0

.control
set num_threads=1
dc vtest -10m 10m 10m
let out = i(vholdp) - i(vholdn)
let g = (out[2] - out[0])/20m
let standing = out[1]
let g_us = 1e6*g
let offset_mv = -1e3*standing/g
print g_us offset_mv
set standing = "$&standing"
set g_value = "$&g"

alter idrain dc=1n
op
let drain_shift = i(vholdp) - i(vholdn) - $standing
let drain_mv_per_na = -1e3*drain_shift/$g_value
print drain_mv_per_na
.endc
.end
