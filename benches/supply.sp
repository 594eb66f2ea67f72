* darter_quad power-up with en tied to the supply, then a 10 us supply dip to 1.0 V
.param rsel=1
.param tramp=20u tsettle={200u + 100u*(1 - rsel)}
.param tdip={tramp + 2*tsettle} tdipend={tdip + 10u}
.param tend={tdipend + 2*tsettle}
.include fixture.spice

* Every node starts discharged with the supply at 0 V, where many model nodes have no
* capacitance and the time step collapses to a fraction of a nanosecond. One femtofarad on every
* node, far below any wiring load, keeps the step near that of the other benches.
.option cshunt=1f

* The supply ramps from 0 and later dips to 1.0 V for 10 us. en and rsel follow it, so nothing
* precharges.
vsupply vdd 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip + 1u} 1.0 {tdipend} 1.0 {tdipend + 1u} {vdd})
een en_drive 0 vdd 0 1
vin vdiff 0 dc 0

bcm cm 0 v={(v(outp) + v(outn))/2}
btune tune 0 v={v(xdut.vc2) - v(xdut.vc1)}

.tran 1u {tend + 2u} 0 2u uic
.save v(cm) v(tune)
.csparam tramp={tramp}
.csparam tdip={tdip}
.csparam tdipend={tdipend}
.csparam tend={tend}

.control
set num_threads=1
run

let ramp_check = tramp + 200u
let ramp_settled = tdip - 1u
let dip_check = tdipend + 200u
meas tran ramp_cm_check find v(cm) at=$&ramp_check
meas tran ramp_cm_final find v(cm) at=$&ramp_settled
meas tran dip_cm_check find v(cm) at=$&dip_check
meas tran dip_cm_final find v(cm) at=$&tend
meas tran tune_lowest min v(tune) from=$&tramp to=$&tend
let ramp_cm_mv = 1e3*abs(ramp_cm_check - ramp_cm_final)
let dip_cm_mv = 1e3*abs(dip_cm_check - dip_cm_final)
let tune_min_mv = 1e3*tune_lowest
print ramp_cm_mv dip_cm_mv tune_min_mv
.endc
.end
