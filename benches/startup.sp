* startup  gavbias_reference from 0 V over slow ramps and a VDD drop-out

Xdut vdd 0 rep twin tail sink floor gavbias_reference

* ----------------------------------------------------------------------------
* Supplies, ideal, each case sets its ramps
* ----------------------------------------------------------------------------

Vvdd       vdd        0   dc {vdd}  pwl(0 0 1u {vdd})
Vvcc       vcc        0   dc {vdd}  pwl(0 0 1u {vdd})

* ----------------------------------------------------------------------------
* Output holds, ideal, fixed fractions of the supplies, each read by an ammeter
* ----------------------------------------------------------------------------

* REP is held from VCC through 10 ohm, so that the supply order shows.
Brep       rep_hold   0   v = 0.8 * v(vcc)
Rrep       rep_hold   rep_meter  10
Vrep       rep_meter  rep 0

Btwin      twin_hold  0   v = 0.6 * v(vdd)
Vtwin      twin  twin_hold  0
Btail      tail_hold  0   v = 0.55 * v(vdd)
Vtail      tail  tail_hold  0
Bsink      sink_hold  0   v = 0.65 * v(vdd)
Vsink      sink_hold  sink  0
Bfloor     floor_hold 0   v = 0.45 * v(vdd)
Vfloor     floor floor_hold 0

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control

* regulated currents
op
let rep_ua = i(vrep) * 1e6
echo "rep_ua = $&rep_ua"
set rep_op   = $&i(vrep)
set twin_op  = $&i(vtwin)
set tail_op  = $&i(vtail)
set sink_op  = $&i(vsink)
set floor_op = $&i(vfloor)
set vdd_op   = $&v(vdd)

* Each case ramps both supplies from 0 V. The later ramp starts 4 us after
* the first has ended, and the run goes on for 30 us after the later ramp.
* A source holds 0 V before the first point of its ramp.
set names       = ( vdd_last_1us vcc_last_1us together_10us vdd_last_10us vcc_last_10us together_50us vdd_last_50us vcc_last_50us dropout )
set ramps       = ( 1e-6         1e-6         10e-6         10e-6         10e-6         50e-6         50e-6         50e-6         1e-6    )
set vdd_starts  = ( 5e-6         0            0             14e-6         0             0             54e-6         0             0       )
set vcc_starts  = ( 0            5e-6         0             0             14e-6         0             0             54e-6         0       )
set drops       = ( 0            0            0             0             0             0             0             0             1       )

set case = 0
foreach name $names
  let case = $case + 1
  set case = $&case
  let ramp      = $ramps[$case]
  let vdd_start = $vdd_starts[$case]
  let vcc_start = $vcc_starts[$case]
  let drop      = $drops[$case]
  let vdd_end   = vdd_start + ramp
  let vcc_end   = vcc_start + ramp
  let later     = max(vdd_start, vcc_start)
  let stop      = later + ramp + 30e-6
  alter @vvdd[pwl] = [ $&vdd_start 0 $&vdd_end $vdd_op ]
  alter @vvcc[pwl] = [ $&vcc_start 0 $&vcc_end $vdd_op ]

  * The drop-out case lets VDD fall to 0 V in 1 us after 30 us, holds it
  * there for 5 us and brings it back in 1 us. Its time runs from the return.
  if drop > 0
    alter @vvdd[pwl] = [ 0 0 1e-6 $vdd_op 30e-6 $vdd_op 31e-6 0 36e-6 0 37e-6 $vdd_op ]
    let later = 36e-6
    let stop  = 67e-6
  end
  set later = $&later
  tran 10n $&stop uic

  * largest deviation of the five outputs from their regulated currents
  let rep_dev   = abs(i(vrep)   / $rep_op   - 1)
  let twin_dev  = abs(i(vtwin)  / $twin_op  - 1)
  let tail_dev  = abs(i(vtail)  / $tail_op  - 1)
  let sink_dev  = abs(i(vsink)  / $sink_op  - 1)
  let floor_dev = abs(i(vfloor) / $floor_op - 1)
  let dev = rep_dev
  let dev = (dev + twin_dev  + abs(dev - twin_dev))  / 2
  let dev = (dev + tail_dev  + abs(dev - tail_dev))  / 2
  let dev = (dev + sink_dev  + abs(dev - sink_dev))  / 2
  let dev = (dev + floor_dev + abs(dev - floor_dev)) / 2

  * Time from the later ramp to the last entry into 2 %. A case that ends
  * outside the band reads the run's whole length, which fails its target.
  let last = length(dev) - 1
  if dev[last] < 0.02
    meas tran entry when dev = 0.02 cross = last
    let start_us = (entry - $later) * 1e6
  else
    let start_us = (time[last] - $later) * 1e6
  end
  echo "startup_{$name}_us = $&start_us"
end
.endc

.end
