* darter_quad output noise, 10 Hz to ten times the cutoff
.param rsel=1
.param fband={20k + 180k*rsel}
.include fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
vin vdiff 0 dc 0 ac 1

.nodeset v(xdut.vc2)=0.21 v(xdut.vc1)=0.01 v(xdut.n1p)=1.0 v(xdut.n1n)=1.0 v(xdut.n2p)=1.0 v(xdut.n2n)=1.0 v(outp)=1.0 v(outn)=1.0

.noise v(outp,outn) vin dec 20 10 {fband}

.control
set num_threads=1
run
setplot noise2
let noise_uv = onoise_total*1e6
print noise_uv
.endc
.end
