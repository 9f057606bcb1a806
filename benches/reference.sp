* reference  output currents, line and floor of gavbias_reference

Xdut vdd 0 rep twin tail sink floor gavbias_reference

* ----------------------------------------------------------------------------
* Supply and output holds, ideal, each output read by a zero-volt ammeter
* ----------------------------------------------------------------------------

Vvdd       vdd        0   dc {vdd}

Vset       set        0   dc 0.9
Vrep       set        rep 0

Btwin      twin_hold  0   v = min(0.75, v(vdd))
Vtwin      twin  twin_hold  0
Btail      tail_hold  0   v = max(v(vdd) - 0.6, 0)
Vtail      tail  tail_hold  0
Bsink      sink_hold  0   v = min(0.75, v(vdd))
Vsink      sink_hold  sink  0
Bfloor     floor_hold 0   v = min(0.5, v(vdd))
Vfloor     floor floor_hold 0

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control

* operating point
op
let rep_ua     = i(vrep)   * 1e6
let twin_ua    = i(vtwin)  * 1e6
let tail_ua    = i(vtail)  * 1e6
let sink_ua    = i(vsink)  * 1e6
let floor_ua   = i(vfloor) * 1e6
let idd_ua     = -i(vvdd)  * 1e6
let own_ua     = idd_ua - twin_ua - tail_ua - floor_ua
let core_ua    = (@q.xdut.xcore.x1.xq5.qnpn13g2[ic] + @q.xdut.xcore.x1.xq5.qnpn13g2[ib]) * 1e6

* the eight units' emitter current, which is the core resistor's
let branch_ua  = (@q.xdut.xcore.x1.xq1.qnpn13g2[ic] + @q.xdut.xcore.x1.xq1.qnpn13g2[ib] +
+ @q.xdut.xcore.x1.xq2.qnpn13g2[ic] + @q.xdut.xcore.x1.xq2.qnpn13g2[ib] +
+ @q.xdut.xcore.x1.xq3.qnpn13g2[ic] + @q.xdut.xcore.x1.xq3.qnpn13g2[ib] +
+ @q.xdut.xcore.x1.xq4.qnpn13g2[ic] + @q.xdut.xcore.x1.xq4.qnpn13g2[ib] +
+ @q.xdut.xcore.x1.xq6.qnpn13g2[ic] + @q.xdut.xcore.x1.xq6.qnpn13g2[ib] +
+ @q.xdut.xcore.x1.xq7.qnpn13g2[ic] + @q.xdut.xcore.x1.xq7.qnpn13g2[ib] +
+ @q.xdut.xcore.x1.xq8.qnpn13g2[ic] + @q.xdut.xcore.x1.xq8.qnpn13g2[ib] +
+ @q.xdut.xcore.x1.xq9.qnpn13g2[ic] + @q.xdut.xcore.x1.xq9.qnpn13g2[ib]) * 1e6
let vdd_op     = v(vdd)

* The core resistor is one rppd unit, valued as the kit's PCell does at the
* typical sheet: 260 ohm/sq over the drawn body plus 35 ohm um at each end.
let core_w     = @n.xdut.xcore_r.xrrc_1_1.nr1[w] - 0.006e-6
let core_l     = @n.xdut.xcore_r.xrrc_1_1.nr1[l]
let core_r_ohm = 260 * core_l / core_w + 2 * 35e-6 / core_w

echo "rep_ua = $&rep_ua"
echo "twin_ua = $&twin_ua"
echo "tail_ua = $&tail_ua"
echo "sink_ua = $&sink_ua"
echo "floor_ua = $&floor_ua"
echo "core_ua = $&core_ua"
echo "branch_ua = $&branch_ua"
echo "core_r_ohm = $&core_r_ohm"
echo "idd_ua = $&idd_ua"
echo "own_ua = $&own_ua"
set rep_op = $&rep_ua
set vdd_op = $&vdd_op

* line sensitivity of REP
alter vvdd dc = 1.32
op
set rep_high = $&i(vrep)
alter vvdd dc = 1.08
op
let line_pct_v = ($rep_high - i(vrep)) * 1e6 / $rep_op / 0.24 * 100
echo "line_pct_v = $&line_pct_v"

* REP on the floor
alter vvdd dc = $vdd_op
alter vset dc = 0.3
op
let rep_floor_ua = i(vrep) * 1e6
set rep_floor = $&rep_floor_ua
alter vset dc = 0.9

echo "rep_floor_ua = $rep_floor"
.endc

.end
