* sizing_detector_typ  rectified current of one QDET finger, kit npn13G2, at typ
*
* The test adds .param itwin and amp after this line. Every element but the
* npn13G2 instances is an ideal stand-in.

.lib cornerHBT.lib hbt_typ
.temp 27
.param fin = 2.4G

* twin: diode-connected npn13G2 Nx=1, fed from an ideal current source
Itw    0      tb     {itwin}
Vct    tb     tc     0
XT     tc     tb     te   0  npn13G2 Nx=1
RET    te     0      50
CTW    tb     0      1n

* QDET: npn13G2 Nx=1, base on the twin through RSH, collector on 0.7 V
* CC and CTW are 1 nF, because the sine's start charges them and 100 pF
* still held 0.4 % of error after the run.
RSH    tb     db     1k
Vsin   src    0      dc 0 sin(0 {amp} {fin})
CC     src    db     1n
XD     dcol   db     de   0  npn13G2 Nx=1
RED    de     0      50
Vcq    vcol   dcol   0
Vcol   vcol   0      0.7

.control
op
let ratio0 = i(Vcq) / i(Vct)
echo "idet0_ratio = $&ratio0"
* 200 fixed steps a period, 20 periods, the average over the last 10
let period = 1 / 2.4G
let tstep = period / 200
let tstop = 20 * period
let tfrom = 10 * period
set tstep = $&tstep
set tstop = $&tstop
set tfrom = $&tfrom
tran $tstep $tstop 0 $tstep
meas tran qdet_avg avg i(Vcq) from=$tfrom to=$tstop
meas tran twin_avg avg i(Vct) from=$tfrom to=$tstop
let ratio = qdet_avg / twin_avg
echo "idet_ratio = $&ratio"
.endc
.end
