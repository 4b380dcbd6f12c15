LOMITA-RAIL function: power-down, release, 10 uA and 1 mA, power-down again
.param vdd=2.1 vlogic=1.2
.include ip/lomita_rail.spice

* supply, reference, power-down
VSUPPLY vin_src 0 pwl(0 0 10u {vdd})
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 pwl(0 {vlogic} 30u {vlogic} 30.001u 0 140u 0 140.001u {vlogic})

* load with compliance, 10 ns edges
VILOAD iload 0 pwl(0 10u 80u 10u 80.01u 1m 130u 1m 130.01u 10u)
BLOAD vout 0 i = v(iload) * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

.options method=gear reltol=1e-4
.control
save v(vout) i(VSUPPLY) v(iload)
tran 20n 200u 0 50n
meas tran vout_lowest min v(vout)
meas tran vout_pd_v find v(vout) at=29u
meas tran ivin_pd avg i(VSUPPLY) from=27u to=29u
meas tran vout_light_v find v(vout) at=79u
meas tran vout_full_v find v(vout) at=129u
meas tran vout_off_v find v(vout) at=199u
meas tran ivin_off avg i(VSUPPLY) from=195u to=199u
let ivin_pd_ua = -ivin_pd * 1e6
let ivin_off_ua = -ivin_off * 1e6
echo "vout_v = $&vout_light_v"
echo "vout_v = $&vout_full_v"
echo "vout_min_v = $&vout_lowest"
echo "vout_pd_v = $&vout_pd_v"
echo "ivin_pd_ua = $&ivin_pd_ua"
echo "vout_off_v = $&vout_off_v"
echo "ivin_off_ua = $&ivin_off_ua"
.endc
.end
