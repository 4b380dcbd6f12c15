LOMITA-RAIL load step, 50 uA to 1 mA and back, 10 ns edges
.param vdd=2.1 vlogic=1.2
.include ip/lomita_rail.spice

VSUPPLY vin_src 0 pwl(0 0 10u {vdd})
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 pwl(0 {vlogic} 1u {vlogic} 1.001u 0)

* 50 uA, step up at 60 us, release at 62 us, each level held 2 us
VILOAD iload 0 pwl(0 50u 60u 50u 60.01u 1m 62u 1m 62.01u 50u)
BLOAD vout 0 i = v(iload) * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

.options method=gear reltol=1e-4
.control
save v(vout)
tran 1n 64u 0 10n
meas tran vout_lowest min v(vout)
meas tran vout_before find v(vout) at=59.99u
meas tran vout_step_min min v(vout) from=60u to=62u
meas tran vout_release_max max v(vout) from=62u to=64u
meas tran vout_full find v(vout) at=61.99u
let undershoot_mv = (vout_before - vout_step_min) * 1000
let overshoot_mv = (vout_release_max - vout_full) * 1000
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "vout_peak_v = $&vout_release_max"
echo "vout_min_v = $&vout_lowest"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loadstep.dat v(vout)
.endc
.end
