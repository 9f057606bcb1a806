* rppd  replica resistor over M times the load resistor

* matched set, every top end on the supply
Xdut vcc rl vcc rrep vcc rs 0 rppd_array_load

* supply
Vcc  vcc 0 {vdd}

* RL at the quiescent driver current, RREP and RS at IQ / M
Irl   rl   0 1.46m
Irrep rrep 0 29.2u
Irs   rs   0 29.2u

.control
op
let rl_ohm    = (v(vcc) - v(rl)) / 1.46e-3
let rrep_ohm  = (v(vcc) - v(rrep)) / 29.2e-6
let rs_ohm    = (v(vcc) - v(rs)) / 29.2e-6
* M of the bias loop
let match_err = (rrep_ohm / (50 * rl_ohm) - 1) * 100
let rs_err    = (rs_ohm / (49 * rl_ohm) - 1) * 100
echo "rl_ohm = $&rl_ohm"
echo "rrep_ohm = $&rrep_ohm"
echo "rs_ohm = $&rs_ohm"
echo "match_err_pct = $&match_err"
echo "rs_err_pct = $&rs_err"
.endc
.end
