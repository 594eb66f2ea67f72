* darter_quad range change while running, output common mode and tuning after the step
.param rsel=1
.param ton=20u
.include fixture.spice

* The step comes once the starting range has settled. rsel names the starting range.
.param trange={ton + 400u + 600u*(1 - rsel)}
.param tcheck={trange + 200u} tfinal={trange + 600u + 800u*rsel}

vsupply vdd 0 {vdd}
ven en_drive 0 pwl(0 0 {ton} 0 {ton + 100n} {vdd})
vin vdiff 0 dc 0

bcm cm 0 v={(v(outp) + v(outn))/2}
btune tune 0 v={v(xdut.vc2) - v(xdut.vc1)}

* One femtofarad on every node, as in the supply and start-up benches, whose runs at ff_hot crowd
* their time steps at the enable edge.
.option cshunt=1f
.tran 0.2u {tfinal + 2u} 0 1u
.save v(cm) v(tune) v(rsel_pin) v(vdd)
.csparam trange={trange}
.csparam tcheck={tcheck}
.csparam tfinal={tfinal}

.control
set num_threads=1
run

let before = trange - 1u
meas tran range_before find v(rsel_pin) at=$&before
meas tran range_after find v(rsel_pin) at=$&tcheck
meas tran supply find v(vdd) at=$&tcheck
meas tran cm_at_check find v(cm) at=$&tcheck
meas tran cm_final find v(cm) at=$&tfinal
meas tran tune_at_check find v(tune) at=$&tcheck
meas tran tune_final find v(tune) at=$&tfinal
meas tran tune_lowest min v(tune) from=$&trange to=$&tfinal
let tune_min_mv = 1e3*tune_lowest
print tune_min_mv

* The figures stand only if the range pin really moved from one rail to the other.
if abs(range_after - range_before) > 0.8*supply
  let cm_settle_mv = 1e3*abs(cm_at_check - cm_final)
  let tune_error_pct = 100*abs(tune_at_check - tune_final)/tune_final
  print cm_settle_mv tune_error_pct
else
  echo range pin did not step: no figure
end
.endc
.end
