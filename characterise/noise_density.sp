* darter_quad output noise density, 10 Hz to 1 MHz, and the integrated noise of the row's band
.param rsel=1
.param fband={20k + 180k*rsel}
.include ../benches/fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
vin vdiff 0 dc 0 ac 1

.nodeset v(xdut.vc2)=0.21 v(xdut.vc1)=0.01 v(xdut.n1p)=1.0 v(xdut.n1n)=1.0 v(xdut.n2p)=1.0 v(xdut.n2n)=1.0 v(outp)=1.0 v(outn)=1.0

.noise v(outp,outn) vin dec 20 10 1meg
.csparam fband={fband}

.control
set num_threads=1
run
setplot noise1
wrdata onoise onoise_spectrum

* The row's band again, so that ngspice's own integral stands beside the one of the spectrum.
noise v(outp,outn) vin dec 20 10 $&fband
setplot noise4
let noise_uv = onoise_total*1e6
print noise_uv
.endc
.end
