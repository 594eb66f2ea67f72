* darter_quad start-up from discharged nodes, output common mode and vc2 - vc1 after enable
.param rsel=1
.param ton=20u tcheck={ton + 200u} tfinal={ton + 600u + 1.4m*(1 - rsel)}
.include fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 pwl(0 0 {ton} 0 {ton + 100n} {vdd})
vin vdiff 0 dc 0

bcm cm 0 v={(v(outp) + v(outn))/2}
bcm1 cm1 0 v={(v(xdut.n1p) + v(xdut.n1n))/2}
bcm2 cm2 0 v={(v(xdut.n2p) + v(xdut.n2n))/2}
btune tune 0 v={v(xdut.vc2) - v(xdut.vc1)}

* One femtofarad on every node, as in the supply bench. At ff_hot the time steps crowd at the
* enable edge (2100 steps between 20 and 40 us on the 20 kHz range), and without it the 2 kHz run
* did not finish in 30 minutes.
.option cshunt=1f
.tran 0.2u {tfinal + 2u} 0 1u
.save v(cm) v(cm1) v(cm2) v(tune) v(vcm)
.csparam tcheck={tcheck}
.csparam tfinal={tfinal}
.csparam ton={ton}

.control
set num_threads=1
run

meas tran cm_at_check find v(cm) at=$&tcheck
meas tran cm_final find v(cm) at=$&tfinal
meas tran vcm_final find v(vcm) at=$&tfinal
meas tran node1_final find v(cm1) at=$&tfinal
meas tran node2_final find v(cm2) at=$&tfinal
let after = ton + 1u
meas tran tune_lowest min v(tune) from=$&after to=$&tfinal
meas tran tune_at_check find v(tune) at=$&tcheck
meas tran tune_final find v(tune) at=$&tfinal
let cm_settle_mv = 1e3*abs(cm_at_check - cm_final)
let tune_min_mv = 1e3*tune_lowest
let tune_settle_pct = 100*abs(tune_at_check - tune_final)/tune_final
print cm_settle_mv tune_min_mv tune_settle_pct
.endc
.end
