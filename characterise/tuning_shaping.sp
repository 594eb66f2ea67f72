* darter_quad G Rx, one extra cell in the filter's own bias against the measured Rx
.param rsel=1
.include ../benches/fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
vin vdiff 0 dc 0

* CELL UNDER TEST
* Inputs sit at vcm +/- vtest/2 and the outputs are held at vcm, so the holding sources read the
* differential output current. cmc comes from node 1's loop, as for the filter's own cells.
ecmi cin 0 vcm 0 1
etestp inp_t cin vtest 0 0.5
etestn inn_t cin vtest 0 -0.5
vtest vtest 0 dc 0
xcell vdd 0 inp_t inn_t outp_t outn_t xdut.vc1 xdut.vc2 xdut.cmc1 xdut.vbnr xdut.vbpr xdut.vbf xdut.vbcn xdut.vbcp rsel_pin xdut.rselb gm_cell
vholdp outp_t cin dc 0
vholdn outn_t cin dc 0

.nodeset v(xdut.vc2)=0.21 v(xdut.vc1)=0.01 v(xdut.n1p)=1.0 v(xdut.n1n)=1.0 v(xdut.n2p)=1.0 v(xdut.n2n)=1.0 v(outp)=1.0 v(outn)=1.0
.dc vtest -10m 10m 10m
.save i(vholdp) i(vholdn) v(vcm) v(xdut.vc1) v(xdut.vc2) v(xdut.xtune.rinp) v(xdut.xtune.rinn)
+ @r.xdut.xtune.xamp.xrx1.rend1[i] @r.xdut.xtune.xamp.xrx12.rend1[i]
.csparam tc_factor={xhigh_tc}

.control
set num_threads=1
run

* Rx in two halves, each from its own current (read in a head resistor of the kit model) and drop
let idiff = i(vholdp) - i(vholdn)
let g_us = 1e6*(idiff[2] - idiff[0])/20m
let upper_half = (v(xdut.xtune.rinp)[1] - v(vcm)[1])/@r.xdut.xtune.xamp.xrx1.rend1[i][1]
let lower_half = (v(vcm)[1] - v(xdut.xtune.rinn)[1])/@r.xdut.xtune.xamp.xrx12.rend1[i][1]
let rx_kohm = 1e-3*(upper_half + lower_half)
let irx_na = 1e9*@r.xdut.xtune.xamp.xrx1.rend1[i][1]
let vx_mv = 1e3*(v(xdut.xtune.rinp)[1] - v(xdut.xtune.rinn)[1])
let tune_mv = 1e3*(v(xdut.vc2)[1] - v(xdut.vc1)[1])
* G Rx at the simulated temperature, and referred to 25 C by the restored coefficient
let g_rx = g_us*rx_kohm*1e-3
let g_rx25 = g_rx/tc_factor
print g_us rx_kohm irx_na vx_mv tune_mv g_rx g_rx25
.endc
.end
