* darter_quad capacitance and conductance of each node, per side, at 1 Hz
.param rsel=1
.include ../benches/fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
vin vdiff 0 dc 0

* HOLDING CAPACITORS
* 1 F is an open at DC and a short at 1 Hz against megohm nodes, so a held node keeps its
* operating point and cuts the gyrators. Only the nodes next to the one measured are held.
chold1p xdut.n1p 0 1e-18
chold1n xdut.n1n 0 1e-18
chold2p xdut.n2p 0 1
chold2n xdut.n2n 0 1
chold3p outp 0 1e-18
chold3n outn 0 1e-18

* DIFFERENTIAL INJECTION
* 1 A ac into the p side and out of the n side of each node in turn.
iinj1p 0 xdut.n1p dc 0 ac 1
iinj1n xdut.n1n 0 dc 0 ac 1
iinj2p 0 xdut.n2p dc 0 ac 0
iinj2n xdut.n2n 0 dc 0 ac 0
iinj3p 0 outp dc 0 ac 1
iinj3n outn 0 dc 0 ac 1

.nodeset v(xdut.vc2)=0.21 v(xdut.vc1)=0.01 v(xdut.n1p)=1.0 v(xdut.n1n)=1.0 v(xdut.n2p)=1.0 v(xdut.n2n)=1.0 v(outp)=1.0 v(outn)=1.0

.control
set num_threads=1

* NODES 1 AND 3, NODE 2 HELD
ac lin 1 1 1
let y1 = 2/(v(xdut.n1p) - v(xdut.n1n))
let y3 = 2/(v(outp) - v(outn))
let c1_pf = 1e12*imag(y1)/(2*pi)
let g1_us = 1e6*real(y1)
let c3_pf = 1e12*imag(y3)/(2*pi)
let g3_us = 1e6*real(y3)
print c1_pf g1_us c3_pf g3_us
set c1 = "$&c1_pf"
set c3 = "$&c3_pf"

* NODE 2, NODES 1 AND 3 HELD
alter chold1p = 1
alter chold1n = 1
alter chold3p = 1
alter chold3n = 1
alter chold2p = 1e-18
alter chold2n = 1e-18
alter @iinj1p[acmag] = 0
alter @iinj1n[acmag] = 0
alter @iinj3p[acmag] = 0
alter @iinj3n[acmag] = 0
alter @iinj2p[acmag] = 1
alter @iinj2n[acmag] = 1
ac lin 1 1 1
let y2 = 2/(v(xdut.n2p) - v(xdut.n2n))
let c2_pf = 1e12*imag(y2)/(2*pi)
let g2_us = 1e6*real(y2)
let ratio_2_to_1 = c2_pf/$c1
let ratio_3_to_1 = $c3/$c1
print c2_pf g2_us ratio_2_to_1 ratio_3_to_1
.endc
.end
