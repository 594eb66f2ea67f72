* node_cap range switch resistance on the 2 kHz range, node sides at vcm +/-0.12 V
.param rsel=0
.param swing=0.12
vsupply vdd 0 {vdd}
vrselb rselb 0 {(1 - rsel)*vdd}
vnodep p 0 {1.0 + swing}
vnoden n 0 {1.0 - swing}
xswitched p n 0 rselb node_cap mim_area=1414 gate_area=505 switched_mim_area=7906 switched_gate_area=2770

* A small test current into each bottom side reads the switch as a resistor.
itestp 0 xswitched.bottom_p dc 1u
itestn 0 xswitched.bottom_n dc 1u

.control
set num_threads=1
op
let switch_high_kohm = v(xswitched.bottom_p)/1u/1k
let switch_low_kohm = v(xswitched.bottom_n)/1u/1k
print switch_high_kohm switch_low_kohm
.endc
.end
