* darter_quad whole filter from enable, a passband and a stopband tone
.param rsel=1
.param fc={2k + 18k*rsel}
.param fpass={fc/5} fstop={10*fc}
.param ton=20u tsettle={ton + 0.8m + 3.2m*(1 - rsel)}
.param tend={tsettle + 1/fpass}
.include fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 pwl(0 0 {ton} 0 {ton + 100n} {vdd})

* TWO TONES
* One passband period holds exactly fifty stopband periods, so both are read over one window.
vpass vdiff mid sin(0 0.1 {fpass})
vstop mid 0 sin(0 0.1 {fstop})

* SYNCHRONOUS DETECTION
bops ops 0 v={(v(outp) - v(outn))*sin(2*pi*fpass*time)}
bopc opc 0 v={(v(outp) - v(outn))*cos(2*pi*fpass*time)}
boss oss 0 v={(v(outp) - v(outn))*sin(2*pi*fstop*time)}
bosc osc 0 v={(v(outp) - v(outn))*cos(2*pi*fstop*time)}

* One femtofarad on every node, as in the other benches that start from enable: at ff_hot their
* time steps crowd at the enable edge, and without it this run passed 28 minutes. The edge kicks
* the midpoints of each cmfb's hold stack, and at ff_hot the steps after it shrink to tenths of a
* nanosecond at some 27 Newton iterations each. Gear integration takes that stretch in fewer
* steps: the ff_hot run on the 2 kHz range took 37.5 minutes alone at a largest step of 0.04/fstop,
* where the trapezoidal rule had not finished after 50. Gear damps a tone it takes in few steps,
* so the largest step is 0.02/fstop, where the stopband gain at tt on the 20 kHz range is within
* 0.11 dB of the trapezoidal rule's at the same step (runs/enable_edge.txt).
.option cshunt=1f method=gear
.tran {0.02/fstop} {tend + 2/fstop} 0 {0.02/fstop}
.save v(ops) v(opc) v(oss) v(osc)
.csparam tsettle={tsettle}
.csparam tend={tend}

.control
set num_threads=1
run

* Each tone has 0.1 V amplitude at the input, so its sine and cosine integrals over the window
* hold 0.05 V times the window.
meas tran out_sin_pass integ v(ops) from=$&tsettle to=$&tend
meas tran out_cos_pass integ v(opc) from=$&tsettle to=$&tend
meas tran out_sin_stop integ v(oss) from=$&tsettle to=$&tend
meas tran out_cos_stop integ v(osc) from=$&tsettle to=$&tend
let window = tend - tsettle
let pass_gain_db = 20*log10(sqrt(out_sin_pass^2 + out_cos_pass^2)/(0.05*window))
let stop_gain_db = 20*log10(sqrt(out_sin_stop^2 + out_cos_stop^2)/(0.05*window))
print pass_gain_db stop_gain_db
.endc
.end
