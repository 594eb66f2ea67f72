* darter_quad range change while running, rsel 0 to 1 and back
.param tstep1=20u tstep2=220u tend=420u
.include ../cells/tuning.spice
.include ../cells/darter_quad.spice
xdut vdd 0 inp inn outp outn ibias en rsel_pin vcm darter_quad

* SUPPLY, REFERENCE AND ENABLE
vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
ren en_drive en 1k
iref 0 ibias dc 1u
rref ibias 0 50meg

* RANGE PIN
* 100 ns edges through 10 kohm, as from a logic output.
vrsel rsel_drive 0 pwl(0 0 {tstep1} 0 {tstep1 + 100n} {vdd} {tstep2} {vdd} {tstep2 + 100n} 0)
rrsel rsel_drive rsel_pin 10k

* INPUT AND LOAD
esigp inp_s 0 vcm 0 1
esign inn_s 0 vcm 0 1
rsigp inp_s inp 2k
rsign inn_s inn 2k
cloadp outp 0 1p
cloadn outn 0 1p

btune tune 0 v={v(xdut.vc2) - v(xdut.vc1)}
bcm cm 0 v={(v(outp) + v(outn))/2}

.nodeset v(xdut.vc2)=0.21 v(xdut.vc1)=0.01 v(xdut.n1p)=1.0 v(xdut.n1n)=1.0 v(xdut.n2p)=1.0 v(xdut.n2n)=1.0 v(outp)=1.0 v(outn)=1.0
.tran 0.2u {tend} 0 0.5u
.save v(tune) v(cm) v(xdut.xtune.xamp.vi)
.csparam tstep1={tstep1}
.csparam tstep2={tstep2}
.csparam tend={tend}

.control
set num_threads=1
run

* Each step is judged against the settled value just before the next one.
let before1 = tstep1 - 1u
let after1 = tstep1 + 0.1u
let settled1 = tstep2 - 1u
let after2 = tstep2 + 0.1u
let settled2 = tend - 1u
meas tran tune_2k find v(tune) at=$&before1
meas tran tune_20k find v(tune) at=$&settled1
meas tran tune_2k_end find v(tune) at=$&settled2
meas tran low_up min v(tune) from=$&after1 to=$&settled1
meas tran high_up max v(tune) from=$&after1 to=$&settled1
meas tran low_down min v(tune) from=$&after2 to=$&settled2
meas tran high_down max v(tune) from=$&after2 to=$&settled2
meas tran vi_2k find v(xdut.xtune.xamp.vi) at=$&before1
meas tran vi_low_up min v(xdut.xtune.xamp.vi) from=$&after1 to=$&settled1
meas tran cm_2k find v(cm) at=$&before1
meas tran cm_low_up min v(cm) from=$&after1 to=$&settled1
meas tran cm_low_down min v(cm) from=$&after2 to=$&settled2
let up_dip_pct = 100*(tune_20k - low_up)/tune_20k
let up_rise_pct = 100*(high_up - tune_20k)/tune_20k
let down_dip_pct = 100*(tune_2k_end - low_down)/tune_2k_end
let down_rise_pct = 100*(high_down - tune_2k_end)/tune_2k_end
let vi_step_mv = 1e3*(vi_low_up - vi_2k)
let cm_dip_up_mv = 1e3*(cm_2k - cm_low_up)
let cm_dip_down_mv = 1e3*(cm_2k - cm_low_down)
print up_dip_pct up_rise_pct down_dip_pct down_rise_pct vi_step_mv cm_dip_up_mv cm_dip_down_mv
wrdata range_change v(tune) v(cm) v(xdut.xtune.xamp.vi)
.endc
.end
