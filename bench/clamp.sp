LOMITA-RAIL clamp: pass current at which the boost's sourcing clamp trips
.param vdd=2.1 vlogic=1.2
.include ip/lomita_rail.spice

VSUPPLY vin_src 0 pwl(0 0 10u {vdd})
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 pwl(0 {vlogic} 1u {vlogic} 1.001u 0)

* the regulator's blocks as lomita_rail joins them, the pass current read at the core's vout
XBIAS vin pd ibias_n ibias_p ready 0 ldo_bias
XCORE vin pass_drain vout vref gate fb ibias_n ibias_p ibias_b ready 0 ldo_core
VPASS pass_drain vout 0
XBOOST vin vout fb vref gate ibias_b 0 ldo_boost
XCOUT vout 0 ldo_cout

* load from 8 uA at 25 us down to a 6 uA source at 65 us (0.35 uA/us, slow against the
* clamp's response), which takes the pass current below the divider's own at every corner
VILOAD iload 0 pwl(0 8u 25u 8u 65u -6u)
BLOAD vout 0 i = v(iload) * min(1, max(0, v(vout) / 0.2))

.options method=gear reltol=1e-4
.control
save v(vout) v(vin) v(xboost.clamp) i(vpass)
tran 20n 65u 0 100n
meas tran vout_lowest min v(vout)
let half = v(vin) / 2
meas tran t_trip when v(xboost.clamp)=half fall=1 from=25u
meas tran i_trip find i(vpass) at=t_trip
let clamp_trip_ua = i_trip * 1e6
echo "clamp_trip_ua = $&clamp_trip_ua"
echo "vout_min_v = $&vout_lowest"
.endc
.end
