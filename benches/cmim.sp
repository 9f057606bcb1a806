* cmim  capacitance of the CIN array at 2.4 GHz

* array with its bottom plates on ground
Xdut plus 0 cmim_array_cin

* small-signal drive of the top plates, held at the supply voltage, the
* highest DC level across a coupling capacitor of the core
Vac  plus 0 dc {vdd} ac 1

.control
ac lin 1 2.4g 2.4g
* admittance seen by the source, current out of its positive node
let admittance = -i(Vac) / v(plus)
let cin_pf     = imag(admittance) / (2 * pi * 2.4e9) * 1e12
let esr_ohm    = real(1 / admittance)
echo "cin_pf = $&cin_pf"
echo "esr_ohm = $&esr_ohm"
.endc
.end
