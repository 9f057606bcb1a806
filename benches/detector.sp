* detector  detector current, k error, node A pole and the law

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

Xdut   vdd  0  rfin  twin  rep  gavbias_detector

* supply, ideal
Vdd    vdd  0  {vdd}

* ID0 from the reference, ideal, PTAT
Bid0   0    twin  i = 4.38u * (temper + 273.15) / 300.15

* replica node at the quiescent set point, or on the floor once sel is high, ideal
Vsel   sel  0     0
Brep   rep  0     v = v(sel) > 0.5 ? 0.3 : {vdd} - 0.2416 * (temper + 273.15) / 300.15

* RF source and the core's termination, ideal, 50 ohm each
* A 0.2 V open-circuit peak is -10 dBm available, and 0.26 V draws about
* 19 uA from QDET, the full drive on the floor. The AC drive serves the
* pole at node A.
.param rf_amplitude = 0.2
Vrf    source  0     dc 0 ac 1 sin(0 {rf_amplitude} 2.4g)
Rsrc   source  rfin  50
Rterm  rfin    0     50

.options method=gear reltol=1e-4

.control
save all @q.xdut.xpair.x1.xq1.qnpn13g2[ic] @q.xdut.xpair.x1.xq4.qnpn13g2[ic] @q.xdut.xpair.x1.xq5.qnpn13g2[ic] @q.xdut.xpair.x1.xq8.qnpn13g2[ic] @n.xdut.xbias.xm1.nsg13_lv_pmos[ids] @n.xdut.xcopy.xm1.nsg13_lv_pmos[ids]

* ----------------------------------------------------------------------------
* Quiescent point
* ----------------------------------------------------------------------------

op
let idet          = @q.xdut.xpair.x1.xq1.qnpn13g2[ic] + @q.xdut.xpair.x1.xq4.qnpn13g2[ic] + @q.xdut.xpair.x1.xq5.qnpn13g2[ic] + @q.xdut.xpair.x1.xq8.qnpn13g2[ic]
let ibias         = abs(@n.xdut.xbias.xm1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xcopy.xm1.nsg13_lv_pmos[ids])
let id0           = @bid0[i]
let irep          = -i(Brep)
let ipmos_out     = -i(Vdd) - idet - ibias
let idet_ua       = idet * 1e6
let id0_ua        = id0 * 1e6
let idet_over_id0 = idet / id0
let rep_ua        = irep * 1e6
let k_err_pct     = (irep / (4 * idet) - 1) * 100
let kp_err_pct    = (ipmos_out / (4 * idet) - 1) * 100
let va_v          = v(xdut.a)
let vds_out_v     = v(vdd) - v(xdut.output_drain)
echo "idet_ua = $&idet_ua"
echo "id0_ua = $&id0_ua"
echo "idet_over_id0 = $&idet_over_id0"
echo "rep_ua = $&rep_ua"
echo "k_err_pct = $&k_err_pct"
echo "kp_err_pct = $&kp_err_pct"
echo "va_v = $&va_v"
echo "vds_out_v = $&vds_out_v"

* ----------------------------------------------------------------------------
* Node A pole
* ----------------------------------------------------------------------------

* The QDET base voltage stands for its collector current, which is flat to
* many GHz, so node A over the base gives the load's impedance at A.
ac dec 50 1meg 10g
let za      = mag(v(xdut.a) / v(xdut.base))
let za_norm = za / za[0]
meas ac corner_a_hz when za_norm = 0.7071 fall=1
let pole_a_mhz = corner_a_hz / 1e6
echo "pole_a_mhz = $&pole_a_mhz"

* ----------------------------------------------------------------------------
* Law at -10 dBm
* ----------------------------------------------------------------------------

* 100 ns to settle the twin node, then 480 whole RF periods
tran 10.41667p 300n 0 10.41667p
meas tran rep_m10_a avg i(Brep) from=100n to=300n
let rep_m10_ua = -rep_m10_a * 1e6
echo "rep_m10_ua = $&rep_m10_ua"

* ----------------------------------------------------------------------------
* Full drive on the floor
* ----------------------------------------------------------------------------

alter @vrf[sin] = [ 0 0.26 2.4g ]
alter Vsel dc = 1
tran 10.41667p 300n 0 10.41667p
let ic_sum = @q.xdut.xpair.x1.xq1.qnpn13g2[ic] + @q.xdut.xpair.x1.xq4.qnpn13g2[ic] + @q.xdut.xpair.x1.xq5.qnpn13g2[ic] + @q.xdut.xpair.x1.xq8.qnpn13g2[ic]
meas tran idet_floor_a avg ic_sum from=100n to=300n
meas tran rep_floor_a avg i(Brep) from=100n to=300n
let rep_floor_err_pct = (-rep_floor_a / (4 * idet_floor_a) - 1) * 100
echo "rep_floor_err_pct = $&rep_floor_err_pct"
.endc
.end
