LOMITA-RAIL output capacitor array, capacitance at 10 kHz
.include ip/ldo_cout.spice

* small-signal source at the regulated level, through a small series resistance
VAC src 0 dc 1.2 ac 1
RSERIES src vout 10

XDUT vout 0 ldo_cout

.control
ac lin 1 10k 10k
* admittance seen at vout: I / V, with I the current that the source drives into vout
let admittance = -i(vac) / v(vout)
let cout_pf = 1e12 * imag(admittance) / (2 * pi * real(frequency))
echo "cout_pf = $&cout_pf"
.endc
.end
