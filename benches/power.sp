* darter_quad supply power after enable, reference current included
.param rsel=1
.param ton=20u tstart={ton + 400u} tend={ton + 500u}
.include fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 pwl(0 0 {ton} 0 {ton + 100n} {vdd})
vin vdiff 0 dc 0

.tran 0.2u {tend + 2u} 0 1u
.save i(vsupply)

.csparam tstart={tstart}
.csparam tend={tend}
.csparam supply_volts={vdd}

.control
set num_threads=1
run

* The 1 uA reference is counted as drawn from vdd, as it is on the chip.
let supply = -i(vsupply)
meas tran supply_current avg supply from=$&tstart to=$&tend
let supply_ua = 1e6*supply_current
let power_uw = supply_volts*(supply_ua + 1)
print supply_ua power_uw
.endc
.end
