* sizing_vbias_slow_cold_low  quiescent VBIAS of the driver, kit npn13G2, at slow_cold_low
*
* The test adds .param iq and re_finger after this line. Every element but the npn13G2
* instances is an ideal stand-in, with the kit corner factors applied by hand.

.lib cornerHBT.lib hbt_wcs
.temp -40

* rppd body at wcs and -40 C over its typical value at 27 C
.param res = {286/260 * (1 + 170e-6*(-67) + 0.4e-6*67*67)}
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

* hand-model stand-in for RFEED; VBIAS, the follower output, is the servo's
Bsrv   vbias  0      V = min(max(0.8 + 1000*(v(c) - vc_target), 0.3), 1.1)
RFEED  vbias  b      {500*res}

* hand-model stand-in for RL
VCC    vcc    0      {vcc_v}
RL     vcc    c      {165*res}
Vic    c      cq     0

.nodeset v(b)=0.84 v(vbias)=0.84 v(c)=0.89 v(cq)=0.89

.control
op
let ic = i(Vic) * 1000
let vbias_out = v(vbias)
echo "ic_ma = $&ic"
echo "vbias_v = $&vbias_out"
.endc
.end
