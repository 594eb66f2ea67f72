* gm_cell noise factor xi, one cell in the filter's own bias, outputs held at vcm
.param rsel=1
.include ../benches/fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
vin vdiff 0 dc 0

* CELL UNDER TEST
* Inputs and outputs sit at vcm; the output currents are read through the holding sources.
ecmi cin 0 vcm 0 1
vtest inp_t cin dc 0 ac 1
xcell vdd 0 inp_t cin outp_t outn_t xdut.vc1 xdut.vc2 0 xdut.vbnr xdut.vbpr xdut.vbf xdut.vbcn xdut.vbcp rsel_pin xdut.rselb gm_cell
ctestp outp_t 0 12p
ctestn outn_t 0 12p
vholdp outp_t cin dc 0
vholdn outn_t cin dc 0
hdiff sense 0 ccvs vholdp 1
hdiffm sensed sense ccvs vholdn -1
rsense sensed 0 1g noisy=0

.nodeset v(xdut.vc2)=0.21 v(xdut.vc1)=0.01 v(xdut.n1p)=1.0 v(xdut.n1n)=1.0 v(xdut.n2p)=1.0 v(xdut.n2n)=1.0 v(outp)=1.0 v(outn)=1.0
* THERMAL REFERENCE
* A plain 1 Mohm resistor gives 4kT at the simulated temperature.
vthermal thermal_in 0 dc 0 ac 1
rthermal_feed thermal_in thermal 1g noisy=0
rthermal thermal 0 1meg

.control
set num_threads=1
ac lin 1 1k 1k
let conductance = mag(i(vholdp) - i(vholdn))
set conductance = "$&conductance"
noise v(thermal) vthermal lin 1 10k 10k
let four_kt = onoise_spectrum^2/1meg
set four_kt = "$&four_kt"
noise v(sensed) vtest lin 3 10k 30k
setplot previous
let density = inoise_spectrum*inoise_spectrum
let g_us = 1e6*$conductance
let xi_10k = density[0]*$conductance/$four_kt
let xi_30k = density[2]*$conductance/$four_kt
print g_us xi_10k xi_30k
.endc
.end
