LOMITA-RAIL slow path: the boost's slow-path current at the settled points of the regulation bench
.param vdd=2.1 vlogic=1.2
.include ip/lomita_rail.spice

* supply levels, 10 us ramps between them
VSUPPLY vin_src 0 pwl(0 0 10u 1.8 65u 1.8 75u 2.1 120u 2.1 130u 2.4)
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 pwl(0 {vlogic} 1u {vlogic} 1.001u 0)

* load toggles between 10 uA and 1 mA inside each supply level, each level held 20 us or more
VILOAD iload 0 pwl(0 10u 45u 10u 45.01u 1m 95u 1m 95.01u 10u 150u 10u 150.01u 1m)
BLOAD vout 0 i = v(iload) * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

.options method=gear reltol=1e-4
.control
save v(vout) @n.xdut.xboost.xnls.nsg13_hv_nmos[ids] @n.xdut.xboost.xnhs.nsg13_hv_nmos[ids]
tran 100n 170u 0 500n
* boost slow-path current at the six settled points
* The fb-high switch feeds a x6 mirror into gate, so its share counts six times.
let slow_path = max(abs(@n.xdut.xboost.xnls.nsg13_hv_nmos[ids]), 6 * abs(@n.xdut.xboost.xnhs.nsg13_hv_nmos[ids]))
meas tran slow_18_light find slow_path at=44.9u
meas tran slow_18_full find slow_path at=64.9u
meas tran slow_21_full find slow_path at=94.9u
meas tran slow_21_light find slow_path at=119.9u
meas tran slow_24_light find slow_path at=149.9u
meas tran slow_24_full find slow_path at=169.9u
let slow_max = max(slow_18_light, slow_18_full)
let slow_max = max(slow_max, slow_21_full)
let slow_max = max(slow_max, slow_21_light)
let slow_max = max(slow_max, slow_24_light)
let slow_max = max(slow_max, slow_24_full)
let slow_path_ua = slow_max * 1e6
echo "slow_path_ua = $&slow_path_ua"
.endc
.end
