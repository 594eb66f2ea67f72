* gm_cell distortion, 300 mVpp differential input at 4 kHz, outputs held at vcm
.param rsel=1
.param ftone=4k amplitude=0.15
.param tsettle=0.5m tend={tsettle + 1/ftone}
* This configuration draws gm_cell alone, so the deck brings the blocks that bias it.
.include ../cells/bias_gen.spice
.include ../cells/tune_amp.spice
.include ../cells/tuning.spice

vsupply vdd 0 {vdd}

* BIAS AND TUNING
* The filter's own blocks: bias_gen from the bench's reference current, and the replica loop.
iref 0 ibias dc 1u
rref ibias 0 50meg
vrsel rsel_drive 0 {rsel*vdd}
rrsel rsel_drive rsel 10k
ven en_drive 0 {vdd}
ren en_drive en 1k
xbias vdd 0 ibias en rsel vcm vbn vbp vbnr vbpr vbcn vbcp vbt rselb enb bias_gen
xtune vdd 0 vcm vbn vbp vbnr vbpr vbt vbcn vbcp en enb rsel rselb vc1 vc2 vbf tuning

* INPUT SOURCE
* 2 kohm per side around vcm, as from the stage ahead.
vin vdiff 0 sin(0 {amplitude} {ftone})
esigp sigp 0 vol='v(vcm) + v(vdiff)/2'
esign sign 0 vol='v(vcm) - v(vdiff)/2'
rsigp sigp inp 2k
rsign sign inn 2k

* CELL UNDER TEST
* cmc on vss as in the replica; the outputs are held at vcm and read through the holding sources.
xcell vdd 0 inp inn outp outn vc1 vc2 0 vbnr vbpr vbf vbcn vbcp rsel rselb gm_cell
ehold hold 0 vcm 0 1
vholdp outp hold dc 0
vholdn outn hold dc 0

.nodeset v(vc2)=0.21 v(vc1)=0.01

* HARMONICS BY SYNCHRONOUS DETECTION
bs1 s1 0 v={(i(vholdp) - i(vholdn))*sin(1*2*pi*ftone*time)}
bc1 c1 0 v={(i(vholdp) - i(vholdn))*cos(1*2*pi*ftone*time)}
bs2 s2 0 v={(i(vholdp) - i(vholdn))*sin(2*2*pi*ftone*time)}
bc2 c2 0 v={(i(vholdp) - i(vholdn))*cos(2*2*pi*ftone*time)}
bs3 s3 0 v={(i(vholdp) - i(vholdn))*sin(3*2*pi*ftone*time)}
bc3 c3 0 v={(i(vholdp) - i(vholdn))*cos(3*2*pi*ftone*time)}
bs4 s4 0 v={(i(vholdp) - i(vholdn))*sin(4*2*pi*ftone*time)}
bc4 c4 0 v={(i(vholdp) - i(vholdn))*cos(4*2*pi*ftone*time)}
bs5 s5 0 v={(i(vholdp) - i(vholdn))*sin(5*2*pi*ftone*time)}
bc5 c5 0 v={(i(vholdp) - i(vholdn))*cos(5*2*pi*ftone*time)}
bs6 s6 0 v={(i(vholdp) - i(vholdn))*sin(6*2*pi*ftone*time)}
bc6 c6 0 v={(i(vholdp) - i(vholdn))*cos(6*2*pi*ftone*time)}
bs7 s7 0 v={(i(vholdp) - i(vholdn))*sin(7*2*pi*ftone*time)}
bc7 c7 0 v={(i(vholdp) - i(vholdn))*cos(7*2*pi*ftone*time)}

.tran 0.5u {tend + 2u} 0 1u
.save v(s1) v(c1) v(s2) v(c2) v(s3) v(c3) v(s4) v(c4) v(s5) v(c5) v(s6) v(c6) v(s7) v(c7)
.csparam tsettle={tsettle}
.csparam tend={tend}
.csparam ftone={ftone}

.control
set num_threads=1
run

meas tran sin1 integ v(s1) from=$&tsettle to=$&tend
meas tran cos1 integ v(c1) from=$&tsettle to=$&tend
meas tran sin2 integ v(s2) from=$&tsettle to=$&tend
meas tran cos2 integ v(c2) from=$&tsettle to=$&tend
meas tran sin3 integ v(s3) from=$&tsettle to=$&tend
meas tran cos3 integ v(c3) from=$&tsettle to=$&tend
meas tran sin4 integ v(s4) from=$&tsettle to=$&tend
meas tran cos4 integ v(c4) from=$&tsettle to=$&tend
meas tran sin5 integ v(s5) from=$&tsettle to=$&tend
meas tran cos5 integ v(c5) from=$&tsettle to=$&tend
meas tran sin6 integ v(s6) from=$&tsettle to=$&tend
meas tran cos6 integ v(c6) from=$&tsettle to=$&tend
meas tran sin7 integ v(s7) from=$&tsettle to=$&tend
meas tran cos7 integ v(c7) from=$&tsettle to=$&tend
let fundamental_na = 2e9*ftone*sqrt(sin1^2 + cos1^2)
let thd_dbc = 10*log10((sin2^2 + cos2^2 + sin3^2 + cos3^2 + sin4^2 + cos4^2 + sin5^2 + cos5^2 + sin6^2 + cos6^2 + sin7^2 + cos7^2)/(sin1^2 + cos1^2))
print fundamental_na thd_dbc
.endc
.end
