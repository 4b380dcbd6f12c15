LOMITA-RAIL slow path: the boost's slow-path current at six settled points (VIN 1.8, 2.1, 2.4 V; 10 uA and 1 mA)
.param vdd=2.1 vlogic=1.2
.include ip/lomita_rail.spice

* supply levels, 10 us ramps between them
VSUPPLY vin_src 0 pwl(0 0 10u 1.8 130u 1.8 140u 2.1 200u 2.1 210u 2.4)
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 pwl(0 {vlogic} 1u {vlogic} 1.001u 0)

* load toggles between 10 uA and 1 mA inside each supply level
VILOAD iload 0 pwl(0 10u 100u 10u 100.01u 1m 170u 1m 170.01u 10u 240u 10u 240.01u 1m)
BLOAD vout 0 i = v(iload) * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

.options method=gear reltol=1e-4
.control
save v(vout) @n.xdut.xboost.xnls.nsg13_hv_nmos[ids] @n.xdut.xboost.xnhs.nsg13_hv_nmos[ids]
tran 50n 270u 0 200n
* boost slow-path current at the six settled points
* The fb-high switch feeds a x6 mirror into gate, so its share counts six times.
let slow_path = max(abs(@n.xdut.xboost.xnls.nsg13_hv_nmos[ids]), 6 * abs(@n.xdut.xboost.xnhs.nsg13_hv_nmos[ids]))
meas tran slow_18_light find slow_path at=99u
meas tran slow_18_full find slow_path at=129u
meas tran slow_21_full find slow_path at=169u
meas tran slow_21_light find slow_path at=199u
meas tran slow_24_light find slow_path at=239u
meas tran slow_24_full find slow_path at=269u
let slow_max = max(slow_18_light, slow_18_full)
let slow_max = max(slow_max, slow_21_full)
let slow_max = max(slow_max, slow_21_light)
let slow_max = max(slow_max, slow_24_light)
let slow_max = max(slow_max, slow_24_full)
let slow_path_ua = slow_max * 1e6
echo "slow_path_ua = $&slow_path_ua"
.endc
.end
