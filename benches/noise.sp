* darter_quad output noise, 10 Hz to ten times the cutoff
.param rsel=1
.param fband={20k + 180k*rsel}
.include fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
vin vdiff 0 dc 0 ac 1

* Hints for the operating point at every named node of the filter, from tools/op_hints.py; the
* tuning loop and the common-mode loops have no other anchor (runs/op_hints.txt).
.include op_hints.spice

.noise v(outp,outn) vin dec 20 10 {fband}

.control
set num_threads=1
run
setplot noise2
let noise_uv = onoise_total*1e6
print noise_uv
.endc
.end
