* gm_cell noise factor xi, one cell in the filter's own bias, outputs held at vcm
.param rsel=1
.include ../benches/fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
vin vdiff 0 dc 0

* CELL UNDER TEST
* Inputs and outputs sit at vcm; the output currents are read through the holding sources.
ecmi cin 0 vcm 0 1
vtest inp_t cin dc 0 ac 1
xcell vdd 0 inp_t cin outp_t outn_t xdut.vc1 xdut.vc2 0 xdut.vbnr xdut.vbpr xdut.vbf xdut.vbcn xdut.vbcp rsel_pin xdut.rselb gm_cell
ctestp outp_t 0 12p
ctestn outn_t 0 12p
vholdp outp_t cin dc 0
vholdn outn_t cin dc 0
hdiff sense 0 ccvs vholdp 1
hdiffm sensed sense ccvs vholdn -1
rsense sensed 0 1g noisy=0

* OFFSET PROBES
* A threshold error dVT moves a device's drain current by gm dVT. A 1 Tohm resistor across the
* device puts a known noise current, 4kT/R, at the same place, so its output noise gives the
* transfer of that current to the output without disturbing the operating point.
rsxqa1a xcell.dp xcell.qa1 1e12
rsxqa1b xcell.qa1 xdut.vc1 1e12
rsxqa2a xdut.vc2 xcell.qa2 1e12
rsxqa2b xcell.qa2 xcell.dp 1e12
rsxqa3a xcell.dn xcell.qa3 1e12
rsxqa3b xcell.qa3 xdut.vc1 1e12
rsxqa4a xdut.vc2 xcell.qa4 1e12
rsxqa4b xcell.qa4 xcell.dn 1e12
rsxqb1a xcell.dp xcell.qb1 1e12
rsxqb1b xcell.qb1 xdut.vc1 1e12
rsxqb2a xdut.vc2 xcell.qb2 1e12
rsxqb2b xcell.qb2 xcell.dp 1e12
rsxqb3a xcell.dn xcell.qb3 1e12
rsxqb3b xcell.qb3 xdut.vc1 1e12
rsxqb4a xdut.vc2 xcell.qb4 1e12
rsxqb4b xcell.qb4 xcell.dn 1e12
rsxfp xcell.fp xcell.dp 1e12
rsxfn xcell.fn xcell.dn 1e12
rsxlp1 xcell.fp xcell.lp1 1e12
rsxlp2 xcell.lp1 xcell.lp2 1e12
rsxlp3 xcell.lp2 xcell.lp3 1e12
rsxlp4 xcell.lp3 xcell.lp4 1e12
rsxlp5 xcell.lp4 xcell.lp5 1e12
rsxlp6 xcell.lp5 xcell.lp6 1e12
rsxlp7 xcell.lp6 xcell.lp7 1e12
rsxlp8 xcell.lp7 vdd 1e12
rsxln1 xcell.fn xcell.ln1 1e12
rsxln2 xcell.ln1 xcell.ln2 1e12
rsxln3 xcell.ln2 xcell.ln3 1e12
rsxln4 xcell.ln3 xcell.ln4 1e12
rsxln5 xcell.ln4 xcell.ln5 1e12
rsxln6 xcell.ln5 xcell.ln6 1e12
rsxln7 xcell.ln6 xcell.ln7 1e12
rsxln8 xcell.ln7 vdd 1e12
rsxsp1 xcell.sp xcell.sp1 1e12
rsxsp2 xcell.sp1 vdd 1e12
rsxsn1 xcell.sn xcell.sn1 1e12
rsxsn2 xcell.sn1 vdd 1e12
rsxmp1 xcell.mp xcell.mp1 1e12
rsxmp2 xcell.mp1 vdd 1e12
rsxmn1 xcell.mn xcell.mn1 1e12
rsxmn2 xcell.mn1 vdd 1e12
rsxspc xcell.dp xcell.sp 1e12
rsxsnc xcell.dn xcell.sn 1e12
rsxmpc outp_t xcell.mp 1e12
rsxmnc outn_t xcell.mn 1e12
rsxop1 xcell.op xcell.op1 1e12
rsxop2 xcell.op1 xcell.op2 1e12
rsxop3 xcell.op2 xcell.op3 1e12
rsxop4 xcell.op3 0 1e12
rsxon1 xcell.on xcell.on1 1e12
rsxon2 xcell.on1 xcell.on2 1e12
rsxon3 xcell.on2 xcell.on3 1e12
rsxon4 xcell.on3 0 1e12
rsxopc1 xcell.op xcell.opc 1e12
rsxopc2 xcell.opc 0 1e12
rsxonc1 xcell.on xcell.onc 1e12
rsxonc2 xcell.onc 0 1e12

.nodeset v(xdut.vc2)=0.21 v(xdut.vc1)=0.01 v(xdut.n1p)=1.0 v(xdut.n1n)=1.0 v(xdut.n2p)=1.0 v(xdut.n2n)=1.0 v(outp)=1.0 v(outn)=1.0
* THERMAL REFERENCE
* A plain 1 Mohm resistor gives 4kT at the simulated temperature.
vthermal thermal_in 0 dc 0 ac 1
rthermal_feed thermal_in thermal 1g noisy=0
rthermal thermal 0 1meg

.control
set num_threads=1
ac lin 1 1k 1k
let conductance = mag(i(vholdp) - i(vholdn))
set conductance = "$&conductance"
noise v(thermal) vthermal lin 1 10k 10k
let four_kt = onoise_spectrum^2/1meg
set four_kt = "$&four_kt"
noise v(sensed) vtest lin 3 10k 30k
setplot previous
let density = inoise_spectrum*inoise_spectrum
let g_us = 1e6*$conductance
let xi_10k = density[0]*$conductance/$four_kt
let xi_30k = density[2]*$conductance/$four_kt
print g_us xi_10k xi_30k

* SHARES OF XI
* Each group's output noise at 1 kHz and 10 kHz over 4kT G; what is left comes from the bias
* lines and the range switches.
noise v(sensed) vtest lin 2 1k 10k 1
setplot previous
let scale = 1/($four_kt*$conductance)
let cell = 0*frequency
let quad = 0*frequency
foreach device xqa1a xqa1b xqa2a xqa2b xqa3a xqa3b xqa4a xqa4b xqb1a xqb1b xqb2a xqb2b xqb3a xqb3b xqb4a xqb4b
  let quad = quad + onoise.m.xcell.{$device}.msky130_fd_pr__nfet_01v8^2
end
let cell = cell + quad
let xi_quad_1k = scale*quad[0]
let xi_quad_10k = scale*quad[1]
let follower = 0*frequency
foreach device xfp xfn
  let follower = follower + onoise.m.xcell.{$device}.msky130_fd_pr__nfet_01v8^2
end
let cell = cell + follower
let xi_follower_1k = scale*follower[0]
let xi_follower_10k = scale*follower[1]
let load = 0*frequency
foreach device xlp1 xlp2 xlp3 xlp4 xlp5 xlp6 xlp7 xlp8 xln1 xln2 xln3 xln4 xln5 xln6 xln7 xln8
  let load = load + onoise.m.xcell.{$device}.msky130_fd_pr__pfet_01v8_lvt^2
end
let cell = cell + load
let xi_load_1k = scale*load[0]
let xi_load_10k = scale*load[1]
let shunt = 0*frequency
foreach device xsp1 xsp2 xsn1 xsn2
  let shunt = shunt + onoise.m.xcell.{$device}.msky130_fd_pr__pfet_01v8^2
end
let cell = cell + shunt
let xi_shunt_1k = scale*shunt[0]
let xi_shunt_10k = scale*shunt[1]
let mirror = 0*frequency
foreach device xmp1 xmp2 xmn1 xmn2
  let mirror = mirror + onoise.m.xcell.{$device}.msky130_fd_pr__pfet_01v8^2
end
let cell = cell + mirror
let xi_mirror_1k = scale*mirror[0]
let xi_mirror_10k = scale*mirror[1]
let cascode = 0*frequency
foreach device xspc xsnc xmpc xmnc
  let cascode = cascode + onoise.m.xcell.{$device}.msky130_fd_pr__pfet_01v8_lvt^2
end
let cell = cell + cascode
let xi_cascode_1k = scale*cascode[0]
let xi_cascode_10k = scale*cascode[1]
let sink = 0*frequency
foreach device xop1 xop2 xop3 xop4 xon1 xon2 xon3 xon4
  let sink = sink + onoise.m.xcell.{$device}.msky130_fd_pr__nfet_01v8^2
end
let cell = cell + sink
let xi_sink_1k = scale*sink[0]
let xi_sink_10k = scale*sink[1]
let steered = 0*frequency
foreach device xopc1 xopc2 xonc1 xonc2
  let steered = steered + onoise.m.xcell.{$device}.msky130_fd_pr__nfet_01v8^2
end
let cell = cell + steered
let xi_steered_1k = scale*steered[0]
let xi_steered_10k = scale*steered[1]
let sink_cascode = 0*frequency
foreach device xop xon
  let sink_cascode = sink_cascode + onoise.m.xcell.{$device}.msky130_fd_pr__nfet_01v8^2
end
let cell = cell + sink_cascode
let xi_sink_cascode_1k = scale*sink_cascode[0]
let xi_sink_cascode_10k = scale*sink_cascode[1]
let xi_rest_1k = scale*(onoise_spectrum[0]^2 - cell[0])
let xi_rest_10k = scale*(onoise_spectrum[1]^2 - cell[1])
let xi_total_1k = scale*onoise_spectrum[0]^2
let xi_total_10k = scale*onoise_spectrum[1]^2
print xi_total_1k xi_quad_1k xi_follower_1k xi_load_1k xi_shunt_1k xi_mirror_1k xi_cascode_1k xi_sink_1k xi_steered_1k xi_sink_cascode_1k xi_rest_1k
print xi_total_10k xi_quad_10k xi_follower_10k xi_load_10k xi_shunt_10k xi_mirror_10k xi_cascode_10k xi_sink_10k xi_steered_10k xi_sink_cascode_10k xi_rest_10k

* SHARES OF OFFSET
* Input-referred sigma of each group, transfer times gm times the kit's threshold mismatch over
* sqrt(W L), at 1 kHz, summed in squares.
let quad = 0
foreach device xqa1a xqa1b xqa2a xqa2b xqa3a xqa3b xqa4a xqa4b xqb1a xqb1b xqb2a xqb2b xqb3a xqb3b xqb4a xqb4b
  let transfer = onoise_rs{$device}[0]/sqrt($four_kt/1e12)
  let area = 1e12*@m.xcell.{$device}.msky130_fd_pr__nfet_01v8[w]*@m.xcell.{$device}.msky130_fd_pr__nfet_01v8[l]
  let quad = quad + (transfer*@m.xcell.{$device}.msky130_fd_pr__nfet_01v8[gm]*3.356e-3/sqrt(area))^2
end
let offset_quad_mv = 1e3*sqrt(quad)/$conductance
let follower = 0
foreach device xfp xfn
  let transfer = onoise_rs{$device}[0]/sqrt($four_kt/1e12)
  let area = 1e12*@m.xcell.{$device}.msky130_fd_pr__nfet_01v8[w]*@m.xcell.{$device}.msky130_fd_pr__nfet_01v8[l]
  let follower = follower + (transfer*@m.xcell.{$device}.msky130_fd_pr__nfet_01v8[gm]*3.356e-3/sqrt(area))^2
end
let offset_follower_mv = 1e3*sqrt(follower)/$conductance
let load = 0
foreach device xlp1 xlp2 xlp3 xlp4 xlp5 xlp6 xlp7 xlp8 xln1 xln2 xln3 xln4 xln5 xln6 xln7 xln8
  let transfer = onoise_rs{$device}[0]/sqrt($four_kt/1e12)
  let area = 1e12*@m.xcell.{$device}.msky130_fd_pr__pfet_01v8_lvt[w]*@m.xcell.{$device}.msky130_fd_pr__pfet_01v8_lvt[l]
  let load = load + (transfer*@m.xcell.{$device}.msky130_fd_pr__pfet_01v8_lvt[gm]*1.389e-2/sqrt(area))^2
end
let offset_load_mv = 1e3*sqrt(load)/$conductance
let shunt = 0
foreach device xsp1 xsp2 xsn1 xsn2
  let transfer = onoise_rs{$device}[0]/sqrt($four_kt/1e12)
  let area = 1e12*@m.xcell.{$device}.msky130_fd_pr__pfet_01v8[w]*@m.xcell.{$device}.msky130_fd_pr__pfet_01v8[l]
  let shunt = shunt + (transfer*@m.xcell.{$device}.msky130_fd_pr__pfet_01v8[gm]*5.856e-3/sqrt(area))^2
end
let offset_shunt_mv = 1e3*sqrt(shunt)/$conductance
let mirror = 0
foreach device xmp1 xmp2 xmn1 xmn2
  let transfer = onoise_rs{$device}[0]/sqrt($four_kt/1e12)
  let area = 1e12*@m.xcell.{$device}.msky130_fd_pr__pfet_01v8[w]*@m.xcell.{$device}.msky130_fd_pr__pfet_01v8[l]
  let mirror = mirror + (transfer*@m.xcell.{$device}.msky130_fd_pr__pfet_01v8[gm]*5.856e-3/sqrt(area))^2
end
let offset_mirror_mv = 1e3*sqrt(mirror)/$conductance
let cascode = 0
foreach device xspc xsnc xmpc xmnc
  let transfer = onoise_rs{$device}[0]/sqrt($four_kt/1e12)
  let area = 1e12*@m.xcell.{$device}.msky130_fd_pr__pfet_01v8_lvt[w]*@m.xcell.{$device}.msky130_fd_pr__pfet_01v8_lvt[l]
  let cascode = cascode + (transfer*@m.xcell.{$device}.msky130_fd_pr__pfet_01v8_lvt[gm]*1.389e-2/sqrt(area))^2
end
let offset_cascode_mv = 1e3*sqrt(cascode)/$conductance
let sink = 0
foreach device xop1 xop2 xop3 xop4 xon1 xon2 xon3 xon4
  let transfer = onoise_rs{$device}[0]/sqrt($four_kt/1e12)
  let area = 1e12*@m.xcell.{$device}.msky130_fd_pr__nfet_01v8[w]*@m.xcell.{$device}.msky130_fd_pr__nfet_01v8[l]
  let sink = sink + (transfer*@m.xcell.{$device}.msky130_fd_pr__nfet_01v8[gm]*3.356e-3/sqrt(area))^2
end
let offset_sink_mv = 1e3*sqrt(sink)/$conductance
let steered = 0
foreach device xopc1 xopc2 xonc1 xonc2
  let transfer = onoise_rs{$device}[0]/sqrt($four_kt/1e12)
  let area = 1e12*@m.xcell.{$device}.msky130_fd_pr__nfet_01v8[w]*@m.xcell.{$device}.msky130_fd_pr__nfet_01v8[l]
  let steered = steered + (transfer*@m.xcell.{$device}.msky130_fd_pr__nfet_01v8[gm]*3.356e-3/sqrt(area))^2
end
let offset_steered_mv = 1e3*sqrt(steered)/$conductance
let offset_total_mv = 1e3*sqrt(quad + follower + load + shunt + mirror + cascode + sink + steered)/$conductance
print offset_total_mv offset_quad_mv offset_follower_mv offset_load_mv offset_shunt_mv offset_mirror_mv offset_cascode_mv offset_sink_mv offset_steered_mv
.endc
.end
