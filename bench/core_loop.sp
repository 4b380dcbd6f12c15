LOMITA-RAIL core loop gain, ldo_core alone on bench bias currents
.param vdd=2.1 vlogic=1.2 iload=10u
.include ip/ldo_core.spice
.include ip/ldo_cout.spice

VSUPPLY vin_src 0 {vdd}
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k

* bias as ldo_bias delivers it: 1 uA into ibias_n, 1 uA out of ibias_p, ready at VIN
IBN vin ibias_n 1u
IBP ibias_p 0 1u
XCBN ibias_n 0 cparasitic c=20f
XCBP ibias_p 0 cparasitic c=20f
RREADY vin ready 10k
* ibias_b feeds the boost's NMOS diode
XNBIAS ibias_b ibias_b 0 0 sg13_hv_nmos w=2u l=4u ng=2

* the core with its output array, the loop broken at sense
XCORE vin vout sense vref gate fb ibias_n ibias_p ibias_b ready 0 ldo_core
XCOUT vout 0 ldo_cout
BLOAD vout 0 i = {iload} * min(1, max(0, v(vout) / 0.2))

* break: sense follows vout at DC, with the test signal in series
ESENSE sense inject vout 0 1
VINJECT inject 0 dc 0 ac 1

.options method=gear reltol=1e-4
.control
* Where the DC iteration fails, the operating point comes from a 300 us transient
* that starts with 10 ns steps.
optran 1 1 1 10n 300u 0
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
ac dec 40 0.01 1g
let loopgain = -v(vout) / v(sense)
let gain_db = db(loopgain)
let phase_deg = 180 / pi * cph(loopgain)
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf_hz
let pm_deg = 180 + phase_ugf
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
.endc
.end
