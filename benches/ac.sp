* darter_quad small-signal response, gain and cutoff
.param rsel=1
.param fstop={10*(2k + 18k*rsel)}
.include fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
vin vdiff 0 dc 0 ac 1

* Hints for the operating point at every named node of the filter, from tools/op_hints.py; the
* tuning loop and the common-mode loops have no other anchor (runs/op_hints.txt).
.include op_hints.spice

.ac dec 40 1 2meg
.save v(outp) v(outn)
.csparam fstop={fstop}

.control
set num_threads=1
run
let response = db(v(outp) - v(outn))
meas ac gain_db find response at=1
meas ac peak_db max response from=1 to=2meg
let edge = gain_db - 3
meas ac f3db_hz when response=$&edge fall=1
let peaking_db = peak_db - gain_db
meas ac stop_peak_db max response from=$&fstop to=1meg
let stopband_db = stop_peak_db - gain_db
print peaking_db stopband_db
wrdata response response
.endc
.end
