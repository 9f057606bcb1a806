* npn  effective emitter resistance of the driver array

* array, emitter bus and substrate at ground
Xdut c b 0 0 npn_array_driver

* collector held at the supply through a current probe
Vcc  vcc 0 {vdd}
Vic  vcc c 0

* base swept, thermal voltage at the run temperature
Vb   b 0 0.8
Bvt  vt 0 V = 8.617333262e-5 * (temper + 273.15)

.control
dc Vb 0.40 1.10 0.2m
meas dc vbe1_v find v(b) when i(Vic) = 1m
meas dc vbe2_v find v(b) when i(Vic) = 2m
meas dc vt_v   find v(vt) at = 0.9
* emission coefficient nf of the npn13G2 model card
let nf = 1.018
let re_eff = (vbe2_v - vbe1_v - nf * vt_v * ln(2)) / 1e-3
echo "vbe1_v = $&vbe1_v"
echo "vbe2_v = $&vbe2_v"
echo "re_eff_ohm = $&re_eff"
.endc
.end
