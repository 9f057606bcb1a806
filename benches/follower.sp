* follower  gain, offset, speed, floor and boost of the set-point follower

* ----------------------------------------------------------------------------
* Supply and quiescent set point
* ----------------------------------------------------------------------------

Vdd        vdd      0        {vdd}

* ideal, quiescent set point VDD minus IQ RL, PTAT
Bquiescent quiescent 0       v = {vdd} - 0.2416*(temper+273.15)/300.15
Rquiescent quiescent 0       1meg

* ----------------------------------------------------------------------------
* Set point and sense inputs
* ----------------------------------------------------------------------------

* ideal, set point source through RREP, the AC drive rides on top
Vset       set_dc   0        0.958
Vset_ac    set_src  set_dc   dc 0 ac 1
Rset       set_src  sp       8.25k

* ideal inverting plant, SENSE = set point + 0.3 (target - OUT), behind a
* 1e6 s low-pass that holds the DC point and opens the loop above 1 uHz
Btarget    target_base 0     v = 0.795 - 0.00128*(temper-27)
Rtarget    target_base 0     1meg
Vshift     target   target_base 0
Ebuffer    lowpass_in 0      out      0        1
Rlowpass   lowpass_in lowpass 1meg
Clowpass   lowpass  0        1
Eplant     sense_src set_dc  lowpass  target   -0.3
Rsense     sense_src sense   8.25k

* ----------------------------------------------------------------------------
* Bias currents and output sink from the reference
* ----------------------------------------------------------------------------

* The reference has a supply of its own, so that VDD's current is the
* follower's. Its REP and TWIN outputs are held at typical node voltages.
Vddref     vddref   0        {vdd}
Xref       vddref 0 rep_hold twin_hold tail out floor gavbias_reference
Vrep_hold  rep_hold 0        0.9
Vtwin_hold twin_hold 0       0.75

* ----------------------------------------------------------------------------
* Base load
* ----------------------------------------------------------------------------

* ideal, driver base: Cb, RFEED into CIN and the quiescent base current
Vload      out      load     0
Cbase      load     0        2p
Rfeed      load     base     500
Cin        base     0        6p
Ibase      base     0        2u

* ideal, AC test current into OUT
Itest      0        out      dc 0 ac 0

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

Xdut vdd 0 sp sense out tail floor gavbias_follower

.control

* result vectors, declared before the first analysis so that every plot sees them
let gain_floor_db       = 0
let gain_mid_db         = 0
let gain_quiescent_db   = 0
let offset_floor_mv     = 0
let offset_mid_mv       = 0
let offset_quiescent_mv = 0
let gain_range_db       = 1000
let offset_range_mv     = 0
let unity_mhz           = 0
let phase_deg           = 0
let rout_ohm            = 0
let reach_mv            = 0
let divider_db          = 0
let divider_deg         = 0
let tail_ua             = 0
let tail_boost_ua       = 0
let tail_limit_ua       = 0
let floor_v             = 0
let idd_ua              = 0
let gm1_us              = 0
let gds1_us             = 0
let gm2_us              = 0
let gds2_us             = 0
let set_point           = 0
let supply              = 0
let divider_kohm        = 260
let gain_now            = 0
let offset_now          = 0
let point               = 0
let target_now          = 0
let scratch             = 0
let step                = 0
let divider_dc_phase    = 0
let gm_side             = 0
let ratio_set           = 0
let ratio_sense         = 0
let copy_gds            = 0
let share               = 0
let cascode_gds         = 0

* ----------------------------------------------------------------------------
* Corner: quiescent set point
* ----------------------------------------------------------------------------

op
let supply     = v(vdd)
let set_point  = v(quiescent)
let target_now = v(target)

* ----------------------------------------------------------------------------
* Quiescent point
* ----------------------------------------------------------------------------

alter vset dc = $&set_point
op
let offset_quiescent_mv = (v(sense) - v(sp)) * 1000
let idd_ua  = -i(vdd) * 1e6
let tail_ua = (@n.xdut.xpair.xm1.nsg13_lv_pmos[ids] + @n.xdut.xpair.xm2.nsg13_lv_pmos[ids]
+             + @n.xdut.xpair.xm3.nsg13_lv_pmos[ids] + @n.xdut.xpair.xm4.nsg13_lv_pmos[ids]) * 1e6

* small-signal mirror ratios of the two paths into the stage node
let gm_side  = @n.xdut.xpair.xm1.nsg13_lv_pmos[gm] + @n.xdut.xpair.xm4.nsg13_lv_pmos[gm]
let ratio_set   = @n.xdut.xcopy.xm1.nsg13_lv_nmos[gm]
+               / (@n.xdut.xload.xm1.nsg13_lv_nmos[gm] + @n.xdut.xload.xm1.nsg13_lv_nmos[gds])
let ratio_sense = (@n.xdut.xcopy.xm2.nsg13_lv_nmos[gm]
+               / (@n.xdut.xload.xm2.nsg13_lv_nmos[gm] + @n.xdut.xload.xm2.nsg13_lv_nmos[gds]))
+               * (@n.xdut.xmirror.xm2.nsg13_lv_pmos[gm]
+               / (@n.xdut.xmirror.xm1.nsg13_lv_pmos[gm] + @n.xdut.xmirror.xm1.nsg13_lv_pmos[gds]))
let gm1_us  = gm_side * (ratio_set + ratio_sense) / 2 * 1e6
let copy_gds    = @n.xdut.xcopy.xm1.nsg13_lv_nmos[gds] + @n.xdut.xcopy.xm4.nsg13_lv_nmos[gds]
let cascode_gds = @n.xdut.xset_cascode.xm1.nsg13_lv_nmos[gds] * copy_gds
+               / (@n.xdut.xset_cascode.xm1.nsg13_lv_nmos[gm] + @n.xdut.xset_cascode.xm1.nsg13_lv_nmos[gmb]
+               + @n.xdut.xset_cascode.xm1.nsg13_lv_nmos[gds] + copy_gds)
let gds1_us = (cascode_gds + @n.xdut.xmirror.xm2.nsg13_lv_pmos[gds] + @n.xdut.xmirror.xm3.nsg13_lv_pmos[gds]) * 1e6
let gm2_us  = @n.xdut.xoutput.xm1.nsg13_lv_pmos[gm] * 1e6

* the conductance at OUT, the output PMOS and the reference's sink
let gds2_us = (@n.xdut.xoutput.xm1.nsg13_lv_pmos[gds] + @n.xref.xsink_output.xm1.nsg13_lv_nmos[gds]) * 1e6

* DC gain at 1 Hz, far above the plant's low-pass
ac lin 1 1 1
let gain_quiescent_db = db(v(out) / v(sp))

* unity gain and phase of the follower alone, 0 degrees at DC
ac dec 100 10k 100meg
let gain_mag   = mag(v(out) / v(sp))
let gain_phase = 180 / pi * cph(-v(out) / v(sp))
set crossed = 0
let step = 0
while step < length(gain_mag) - 1
  if gain_mag[step] >= 1
    if gain_mag[step + 1] < 1
      let share     = ln(gain_mag[step]) / ln(gain_mag[step] / gain_mag[step + 1])
      let unity_mhz = exp(ln(frequency[step]) + share * ln(frequency[step + 1] / frequency[step])) / 1e6
      let phase_deg = gain_phase[step] + share * (gain_phase[step + 1] - gain_phase[step])
      set crossed = 1
    end
  end
  let step = step + 1
end

* divider at 60 MHz against DC
ac lin 1 1 1
let divider_low = v(xdut.set_gate) / v(sp)
let scratch = mag(divider_low)
let divider_dc_phase = 180 / pi * cph(divider_low)
ac lin 1 60meg 60meg
let divider_high = v(xdut.set_gate) / v(sp)
let divider_db  = db(mag(divider_high) / scratch)
let divider_deg = 180 / pi * cph(divider_high) - divider_dc_phase

* output resistance at 1 MHz, the cell's current only
alter @vset_ac[acmag] = 0
alter @itest[acmag]   = 1
ac lin 1 1meg 1meg
let rout_ohm = mag(v(out) / (1 - i(vload)))
alter @itest[acmag]   = 0
alter @vset_ac[acmag] = 1

* highest output with SENSE about 150 mV above the set point
let scratch = supply + 0.5 - target_now
alter vshift dc = $&scratch
op
let reach_mv = (supply - v(out)) * 1000
alter vshift dc = 0

* ----------------------------------------------------------------------------
* Floor and mid-range points
* ----------------------------------------------------------------------------

* source raised by the divider's drop across RREP, so that SP sits at 0.3 V
let point = 0.3 * (1 + 8.25 / divider_kohm)
alter vset dc = $&point
op
let offset_floor_mv = (v(sense) - v(sp)) * 1000
ac lin 1 1 1
let gain_floor_db = db(v(out) / v(sp))

let point = (0.3 + set_point) / 2 * (1 + 8.25 / divider_kohm)
alter vset dc = $&point
op
let offset_mid_mv = (v(sense) - v(sp)) * 1000
ac lin 1 1 1
let gain_mid_db = db(v(out) / v(sp))

* ----------------------------------------------------------------------------
* Whole input range at 1.08 V
* ----------------------------------------------------------------------------

alter vdd dc = 1.08
alter vddref dc = 1.08
let step = 0
while step < 9
  let point = (0.3 + (1.08 - supply + set_point - 0.3) * step / 8) * (1 + 8.25 / divider_kohm)
  alter vset dc = $&point
  op
  let offset_now = abs(v(sense) - v(sp)) * 1000
  if offset_now > offset_range_mv
    let offset_range_mv = offset_now
  end
  ac lin 1 1 1
  let gain_now = db(v(out) / v(sp))
  if gain_now < gain_range_db
    let gain_range_db = gain_now
  end
  let step = step + 1
end
alter vdd dc = $&supply
alter vddref dc = $&supply

* ----------------------------------------------------------------------------
* Floor clamp, boost and limiter
* ----------------------------------------------------------------------------

* 30 uA more sink at SP than RREP supplies at a 0.3 V floor
let point = 0.3 - 30u * 8.25k
alter vset dc = $&point
op
let floor_v = v(sp)

* source 50 mV below the held floor
let point = floor_v - 0.05
alter vset dc = $&point
op
let tail_boost_ua = (@n.xdut.xpair.xm1.nsg13_lv_pmos[ids] + @n.xdut.xpair.xm2.nsg13_lv_pmos[ids]
+                   + @n.xdut.xpair.xm3.nsg13_lv_pmos[ids] + @n.xdut.xpair.xm4.nsg13_lv_pmos[ids]) * 1e6

* clamp carrying 126 uA, two passes to settle the held level
let point = floor_v - 126u * 8.25k
alter vset dc = $&point
op
let point = v(sp) - (126u + v(sp) / (divider_kohm * 1k)) * 8.25k
alter vset dc = $&point
op
let tail_limit_ua = (@n.xdut.xpair.xm1.nsg13_lv_pmos[ids] + @n.xdut.xpair.xm2.nsg13_lv_pmos[ids]
+                   + @n.xdut.xpair.xm3.nsg13_lv_pmos[ids] + @n.xdut.xpair.xm4.nsg13_lv_pmos[ids]) * 1e6

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

echo "gain_floor_db = $&gain_floor_db"
echo "gain_mid_db = $&gain_mid_db"
echo "gain_quiescent_db = $&gain_quiescent_db"
echo "offset_floor_mv = $&offset_floor_mv"
echo "offset_mid_mv = $&offset_mid_mv"
echo "offset_quiescent_mv = $&offset_quiescent_mv"
echo "gain_range_db = $&gain_range_db"
echo "offset_range_mv = $&offset_range_mv"
* A sweep with no crossing prints a word in place of a number, which fails the run.
if $crossed = 1
  echo "unity_mhz = $&unity_mhz"
  echo "phase_deg = $&phase_deg"
else
  echo "unity_mhz = none, the gain never crosses 1"
  echo "phase_deg = none, the gain never crosses 1"
end
echo "rout_ohm = $&rout_ohm"
echo "reach_mv = $&reach_mv"
echo "divider_db = $&divider_db"
echo "divider_deg = $&divider_deg"
echo "tail_ua = $&tail_ua"
echo "tail_boost_ua = $&tail_boost_ua"
echo "tail_limit_ua = $&tail_limit_ua"
echo "floor_v = $&floor_v"
echo "idd_ua = $&idd_ua"
echo "gm1_us = $&gm1_us"
echo "gds1_us = $&gds1_us"
echo "gm2_us = $&gm2_us"
echo "gds2_us = $&gds2_us"

.endc
.end
