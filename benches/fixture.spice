* FILTER UNDER TEST
.include ../cells/tuning.spice
.include ../cells/darter_quad.spice
xdut vdd 0 inp inn outp outn ibias en rsel_pin vcm darter_quad

* REFERENCE CURRENT
* Norton source of 1 uA with 50 Mohm, pushed into the pin.
iref 0 ibias dc 1u
rref ibias 0 50meg

* RANGE PIN
* The range level follows the supply, as logic of the same domain does. A deck may step it once,
* at trange with a 100 ns edge, by setting trange after this file.
.param trange=1
brsel rsel_drive 0 v={v(vdd)*(rsel + (1 - 2*rsel)*min(max((time - trange)/100n, 0), 1))}
rrsel rsel_drive rsel_pin 10k

* INPUT SOURCE
* The source ahead takes its common mode from vcm and has 2 kohm per side.
esigp sigp 0 vol='v(vcm) + v(vdiff)/2'
esign sign 0 vol='v(vcm) - v(vdiff)/2'
rsigp sigp inp 2k
rsign sign inn 2k

* ENABLE PIN
ren en_drive en 1k

* NEXT STAGE
cloadp outp 0 1p
cloadn outn 0 1p
