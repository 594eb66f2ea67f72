* darter_quad power-up with en tied to the supply, then a supply dip with en high
.param rsel=1
.param tramp=20u tsettle={200u + 100u*(1 - rsel)}
.param tdip={tramp + 2*tsettle} tdipend={tdip + 10u}
.param tend={tdipend + 2*tsettle}
.include ../benches/fixture.spice

* The supply ramps from 0 and later dips to 1.0 V for 10 us; en follows it, so nothing precharges.
vsupply vdd 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip + 1u} 1.0 {tdipend} 1.0 {tdipend + 1u} {vdd})
een en_drive 0 vdd 0 1
vin vdiff 0 dc 0

bcm cm 0 v={(v(outp) + v(outn))/2}
btune tune 0 v={v(xdut.vc2) - v(xdut.vc1)}

.tran 1u {tend + 2u} 0 2u uic
.save v(cm) v(tune) v(vdd)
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
let cm_settle_ramp_mv = 1e3*abs(ramp_cm_check - ramp_cm_final)
let cm_settle_dip_mv = 1e3*abs(dip_cm_check - dip_cm_final)
let tune_min_mv = 1e3*tune_lowest
print cm_settle_ramp_mv cm_settle_dip_mv tune_min_mv
.endc
.end
