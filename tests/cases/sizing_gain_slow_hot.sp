* sizing_gain_slow_hot  driver gain at 2.4 GHz, kit npn13G2, hand model's RF path at slow_hot
*
* The test adds .param iq and re_finger after this line. Every element but the npn13G2
* instances is an ideal stand-in, with the kit corner factors applied by hand.

.lib cornerHBT.lib hbt_wcs
.temp 85

* rppd body at wcs and 85 C over its typical value at 27 C, cmim at wcs
.param res = {286/260 * (1 + 170e-6*58 + 0.4e-6*58*58)}
.param cap = 1.1
.param vcc_v = 1.08
.param vc_target = {vcc_v - iq*165*res}

* one finger: kit npn13G2 Nx=4, hand-model stand-in for the ballast and its wiring
.subckt gav_sizing_finger c b vss
XQ   c b e vss npn13G2 Nx=4
RE   e vss {re_finger}
.ends

* eight fingers in parallel, each its own instance
X1 cq b 0 gav_sizing_finger
X2 cq b 0 gav_sizing_finger
X3 cq b 0 gav_sizing_finger
X4 cq b 0 gav_sizing_finger
X5 cq b 0 gav_sizing_finger
X6 cq b 0 gav_sizing_finger
X7 cq b 0 gav_sizing_finger
X8 cq b 0 gav_sizing_finger

* input: hand-model stand-ins for CIN, base wiring, RFEED, Cb and the follower output
Vin    rfin   0      dc 0 ac 1
CIN    rfin   b      {6p*cap}
CWB    b      0      30f
RFEED  b      vbias  {500*res}
CB     vbias  0      {2p*cap}
RFOL   vbias  0      1k

* bias servo: sets the collector DC voltage, so the collector current, to the hand
* quiescent point; the 1 kH choke keeps it open at 2.4 GHz.  The 0.7 V midpoint
* leaves a static error of (Vbias - 0.7 V) / 1000 on the collector, about 0.02 mV.
Bsrv   srv    0      V = min(max(0.7 + 1000*(v(c) - vc_target), 0.3), 1.1)
LSRV   srv    vbias  1k

* collector: hand-model stand-ins for RL, collector wiring, RS with CS, COUT and the load
VCC    vcc    0      {vcc_v}
RL     vcc    c      {165*res}
Vic    c      cq     0
CWC    c      0      40f
RS     c      sense  {8085*res}
CS     sense  0      {0.2p*cap}
COUT   c      rfout  {10p*cap}
RLOAD  rfout  0      50

.nodeset v(b)=0.72 v(vbias)=0.72 v(srv)=0.72 v(c)=0.79 v(cq)=0.79

.control
op
let ic = i(Vic) * 1000
echo "ic_ma = $&ic"
ac lin 1 2.4G 2.4G
let gain = db(v(rfout))
echo "gain_db = $&gain"

* upper -3 dB frequency below the gain's peak
ac dec 100 100Meg 100G
let peak = vecmax(vdb(rfout))
let target = peak - 3
meas ac upper when vdb(rfout)=$&target fall=last
let bw = upper / 1e9
echo "bw_ghz = $&bw"
.endc
.end
