* darter_quad power-up with en tied to the supply, tuning start only
.param rsel=1
.param tramp=20u tend=150u
.include ../benches/fixture.spice

* One femtofarad on every node keeps the time step up while the supply is near 0 V, as in the
* supply bench.
.option cshunt=1f

* The supply ramps from 0 and en follows it, so the integrator is never precharged by en.
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
een en_drive 0 vdd 0 1
vin vdiff 0 dc 0

btune tune 0 v={v(xdut.vc2) - v(xdut.vc1)}

.tran 0.5u {tend} 0 1u uic
.save v(tune) v(vdd) v(xdut.xtune.xamp.vi) v(xdut.vc2)
.csparam tramp={tramp}
.csparam tend={tend}

.control
set num_threads=1
run

* The lowest vc2 - vc1 is read from the time the supply passes 1 V and from the end of the ramp.
meas tran t_one_volt when v(vdd)=1.0 rise=1
let settled = tend - 1u
meas tran tune_min_from_1v min v(tune) from=$&t_one_volt to=$&tend
meas tran tune_min_after_ramp min v(tune) from=$&tramp to=$&tend
meas tran tune_final find v(tune) at=$&settled
let tune_min_mv = 1e3*tune_min_from_1v
let tune_min_after_ramp_mv = 1e3*tune_min_after_ramp
let tune_final_mv = 1e3*tune_final
print tune_min_mv tune_min_after_ramp_mv tune_final_mv
wrdata supply_ramp v(tune) v(vdd) v(xdut.xtune.xamp.vi) v(xdut.vc2)
.endc
.end
