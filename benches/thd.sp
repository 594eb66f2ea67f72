* darter_quad distortion at 300 mVpp differential output, 4 kHz, 20 kHz range
.param rsel=1
.param ftone=4k amplitude=0.15
.param tsettle=0.5m tend={tsettle + 1/ftone}
.include fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
vin vdiff 0 sin(0 {amplitude} {ftone})

* Hints for the operating point at every named node of the filter, from tools/op_hints.py; the
* tuning loop and the common-mode loops have no other anchor (runs/op_hints.txt).
.include op_hints.spice

* HARMONICS BY SYNCHRONOUS DETECTION
bs1 s1 0 v={(v(outp) - v(outn))*sin(1*2*pi*ftone*time)}
bc1 c1 0 v={(v(outp) - v(outn))*cos(1*2*pi*ftone*time)}
bs2 s2 0 v={(v(outp) - v(outn))*sin(2*2*pi*ftone*time)}
bc2 c2 0 v={(v(outp) - v(outn))*cos(2*2*pi*ftone*time)}
bs3 s3 0 v={(v(outp) - v(outn))*sin(3*2*pi*ftone*time)}
bc3 c3 0 v={(v(outp) - v(outn))*cos(3*2*pi*ftone*time)}
bs4 s4 0 v={(v(outp) - v(outn))*sin(4*2*pi*ftone*time)}
bc4 c4 0 v={(v(outp) - v(outn))*cos(4*2*pi*ftone*time)}
bs5 s5 0 v={(v(outp) - v(outn))*sin(5*2*pi*ftone*time)}
bc5 c5 0 v={(v(outp) - v(outn))*cos(5*2*pi*ftone*time)}
bs6 s6 0 v={(v(outp) - v(outn))*sin(6*2*pi*ftone*time)}
bc6 c6 0 v={(v(outp) - v(outn))*cos(6*2*pi*ftone*time)}
bs7 s7 0 v={(v(outp) - v(outn))*sin(7*2*pi*ftone*time)}
bc7 c7 0 v={(v(outp) - v(outn))*cos(7*2*pi*ftone*time)}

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
let fundamental_mv = 2e3*ftone*sqrt(sin1^2 + cos1^2)
let thd_dbc = 10*log10((sin2^2 + cos2^2 + sin3^2 + cos3^2 + sin4^2 + cos4^2 + sin5^2 + cos5^2 + sin6^2 + cos6^2 + sin7^2 + cos7^2)/(sin1^2 + cos1^2))
print fundamental_mv thd_dbc
.endc
.end
