* refcore  Vbe of the centre unit less that of the eight at equal currents

* each device diode-connected, emitters and substrate at ground
Xdut q1 q1 q8 q8 0 0 npn_array_reference

* equal currents forced into both, each read in its probe
I1   0 s1 8u
V1   s1 q1 0
I8   0 s8 8u
V8   s8 q8 0

.control
op
let dvbe_mv = (v(q1) - v(q8)) * 1000
let i1_ua   = i(V1) * 1e6
let i8_ua   = i(V8) * 1e6
echo "dvbe_mv = $&dvbe_mv"
echo "i1_ua = $&i1_ua"
echo "i8_ua = $&i8_ua"
.endc
.end
