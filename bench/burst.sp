LOMITA-RAIL burst: release from 1 mA, then 1 mA again after a short gap
.param vdd=2.1 vlogic=1.2 gap=300n ilow=10u
.include ip/lomita_rail.spice

VSUPPLY vin_src 0 pwl(0 0 10u {vdd})
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 pwl(0 {vlogic} 1u {vlogic} 1.001u 0)

* 1 mA, release to ilow at 40 us, 1 mA again after the gap
VILOAD iload 0 pwl(0 1m 40u 1m {40u + 10n} {ilow} {40u + gap} {ilow} {40u + gap + 10n} 1m)
BLOAD vout 0 i = v(iload) * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

.options method=gear reltol=1e-4
.control
save v(vout)
tran 1n 43u 0 10n
meas tran vout_lowest min v(vout)
meas tran vout_full find v(vout) at=39.99u
meas tran vout_release_max max v(vout) from=40u to=43u
meas tran vout_burst_min min v(vout) from=40u to=43u
let burst_undershoot_mv = (vout_full - vout_burst_min) * 1000
echo "burst_undershoot_mv = $&burst_undershoot_mv"
echo "burst_peak_v = $&vout_release_max"
echo "vout_min_v = $&vout_lowest"
.endc
.end
