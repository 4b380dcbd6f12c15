LOMITA-RAIL line step: VIN 1.8 to 2.4 V and back with 1 us edges
.param vdd=2.1 vlogic=1.2 iload=1m
.include ip/lomita_rail.spice

* 10 us ramp to 1.8 V, up to 2.4 V at 50 us, back to 1.8 V at 70 us
VSUPPLY vin_src 0 pwl(0 0 10u 1.8 50u 1.8 51u 2.4 70u 2.4 71u 1.8)
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 pwl(0 {vlogic} 1u {vlogic} 1.001u 0)

VILOAD iload 0 {iload}
BLOAD vout 0 i = v(iload) * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

.options method=gear reltol=1e-4
.control
save v(vout)
tran 1n 90u 0 10n
meas tran vout_lowest min v(vout)
meas tran vout_settled find v(vout) at=49.99u
meas tran vout_step_max max v(vout) from=50u to=90u
meas tran vout_step_min min v(vout) from=50u to=90u
let line_rise_mv = (vout_step_max - vout_settled) * 1000
let line_fall_mv = (vout_settled - vout_step_min) * 1000
echo "line_rise_mv = $&line_rise_mv"
echo "line_fall_mv = $&line_fall_mv"
echo "vout_min_v = $&vout_lowest"
.endc
.end
