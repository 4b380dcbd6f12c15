LOMITA-RAIL brown-out: 1 ms VIN ramp, dip to 1.15 V and back
.param vdd=2.1 vlogic=1.2
.include ip/lomita_rail.spice

VSUPPLY vin_src 0 pwl(0 0 1m {vdd} 1.2m {vdd} 1.21m 1.15 1.31m 1.15 1.32m {vdd})
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 0
VILOAD iload 0 10u
BLOAD vout 0 i = v(iload) * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

.options method=gear reltol=1e-4
.control
save v(vout)
tran 100n 1.5m 0 1u
meas tran vout_ramp find v(vout) at=1.199m
meas tran vout_dip find v(vout) at=1.499m
meas tran vout_highest max v(vout)
meas tran vout_lowest min v(vout)
echo "vout_v = $&vout_ramp"
echo "vout_v = $&vout_dip"
echo "vout_peak_v = $&vout_highest"
echo "vout_min_v = $&vout_lowest"
.endc
.end
