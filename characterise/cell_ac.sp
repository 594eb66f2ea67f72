* gm_cell transconductance against frequency and follower-loop operating point, one cell in the filter's own bias
.param rsel=1
.param fc={2k + 18k*rsel}
.include ../benches/fixture.spice

vsupply vdd 0 {vdd}
ven en_drive 0 {vdd}
vin vdiff 0 dc 0

* CELL UNDER TEST
* Balanced 1 V differential drive around vcm; the output currents are read through the holding
* sources. idrain puts a current into dp alone for the follower-loop pole.
ecmi cin 0 vcm 0 1
vtestp inp_t cin dc 0 ac 0.5
vtestn inn_t cin dc 0 ac 0.5 180
xcell vdd 0 inp_t inn_t outp_t outn_t xdut.vc1 xdut.vc2 0 xdut.vbnr xdut.vbpr xdut.vbf xdut.vbcn xdut.vbcp rsel_pin xdut.rselb gm_cell
vholdp outp_t cin dc 0
vholdn outn_t cin dc 0
idrain 0 xcell.dp dc 0 ac 0

.nodeset v(xdut.vc2)=0.21 v(xdut.vc1)=0.01 v(xdut.n1p)=1.0 v(xdut.n1n)=1.0 v(xdut.n2p)=1.0 v(xdut.n2n)=1.0 v(outp)=1.0 v(outn)=1.0

.csparam fc={fc}

.control
set num_threads=1
op

* OPERATING POINT
* Currents in nA, conductances in uS, capacitances in fF, of the p side.
let follower_na = 1e9*@m.xcell.xfp.msky130_fd_pr__nfet_01v8[id]
let follower_gm_us = 1e6*@m.xcell.xfp.msky130_fd_pr__nfet_01v8[gm]
let load_na = -1e9*@m.xcell.xlp1.msky130_fd_pr__pfet_01v8_lvt[id]
let load_gm_us = 1e6*@m.xcell.xlp1.msky130_fd_pr__pfet_01v8_lvt[gm]
let shunt_na = -1e9*@m.xcell.xsp1.msky130_fd_pr__pfet_01v8[id]
let shunt_gm_us = 1e6*@m.xcell.xsp1.msky130_fd_pr__pfet_01v8[gm]
let mirror_na = -1e9*@m.xcell.xmp1.msky130_fd_pr__pfet_01v8[id]
let sink_na = 1e9*@m.xcell.xop1.msky130_fd_pr__nfet_01v8[id]
let sink_gm_us = 1e6*@m.xcell.xop1.msky130_fd_pr__nfet_01v8[gm]
let steered_na = 1e9*@m.xcell.xopc1.msky130_fd_pr__nfet_01v8[id]
let steered_gm_us = 1e6*@m.xcell.xopc1.msky130_fd_pr__nfet_01v8[gm]
let quad_na = -1e9*(@m.xcell.xqa2a.msky130_fd_pr__nfet_01v8[id] + @m.xcell.xqb2a.msky130_fd_pr__nfet_01v8[id])
let fp_gates_ff = 1e15*(@m.xcell.xsp1.msky130_fd_pr__pfet_01v8[cgg] + @m.xcell.xsp2.msky130_fd_pr__pfet_01v8[cgg] + @m.xcell.xmp1.msky130_fd_pr__pfet_01v8[cgg] + @m.xcell.xmp2.msky130_fd_pr__pfet_01v8[cgg])
let dp_v = v(xcell.dp)
let fp_v = v(xcell.fp)
let tune_mv = 1e3*(v(xdut.vc2) - v(xdut.vc1))
* Saturation margin |vds| - |vdsat| in mV; in a series stack the drain-side device.
let follower_margin_mv = 1e3*(abs(@m.xcell.xfp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xcell.xfp.msky130_fd_pr__nfet_01v8[vdsat]))
let load_margin_mv = 1e3*(abs(@m.xcell.xlp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcell.xlp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let shunt_margin_mv = 1e3*(abs(@m.xcell.xsp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcell.xsp1.msky130_fd_pr__pfet_01v8[vdsat]))
let mirror_margin_mv = 1e3*(abs(@m.xcell.xmp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcell.xmp1.msky130_fd_pr__pfet_01v8[vdsat]))
print follower_margin_mv load_margin_mv shunt_margin_mv mirror_margin_mv
print follower_na follower_gm_us load_na load_gm_us shunt_na shunt_gm_us mirror_na
print sink_na sink_gm_us steered_na steered_gm_us quad_na fp_gates_ff dp_v fp_v tune_mv

* TRANSCONDUCTANCE
ac dec 40 1 10meg
let transconductance = i(vholdn) - i(vholdp)
let relative = transconductance/transconductance[0]
let magnitude = mag(relative)
let lag_deg = -180/pi*cph(relative)
let g_us = 1e6*mag(transconductance[0])
meas ac gain_ratio_fc find magnitude at=$&fc
meas ac lag_fc_deg find lag_deg at=$&fc
let f10 = 10*fc
meas ac gain_ratio_10fc find magnitude at=$&f10
meas ac lag_10fc_deg find lag_deg at=$&f10
meas ac peak_ratio max magnitude from=1 to=10meg
print g_us gain_ratio_fc lag_fc_deg gain_ratio_10fc lag_10fc_deg peak_ratio

* FOLLOWER-LOOP POLE
* A current into dp reaches the output through the shunt and mirror while the loop holds dp;
* its -3 dB point is the loop's closed-loop pole, lead capacitors included.
alter @vtestp[acmag] = 0
alter @vtestn[acmag] = 0
alter @idrain[acmag] = 1
ac dec 40 1 10meg
let drain_gain = mag(i(vholdp))/mag(i(vholdp)[0])
meas ac loop_pole_hz when drain_gain=0.7071 fall=1
let drain_gain_dc = mag(i(vholdp)[0])
print drain_gain_dc loop_pole_hz
.endc
.end
