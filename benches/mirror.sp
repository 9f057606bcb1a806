* mirror  output over input of the 1:4 PMOS mirror

* mirror with its sources and well on the supply
Xdut in out vdd mos_mirror_pmos_k4

* supply
Vdd  vdd 0 {vdd}

* input current drawn from the diode-connected side
Iin  in 0 9u

* output drain held at the input drain voltage, its current read in Vout
Eout hold 0 in 0 1
Vout out hold 0

.control
op
let iin_ua   = 9
let iout_ua  = i(Vout) * 1e6
let ratio    = iout_ua / iin_ua
let err_pct  = (ratio / 4 - 1) * 100
let vsg_v    = v(vdd) - v(in)
echo "vsg_v = $&vsg_v"
echo "iout_ua = $&iout_ua"
echo "ratio = $&ratio"
echo "ratio_err_pct = $&err_pct"
.endc
.end
