LOMITA-RAIL regulation: VIN 1.8, 2.1, 2.4 V at 10 uA and 1 mA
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
save v(vout) v(vin)
tran 100n 170u 0 500n
meas tran v18_light find v(vout) at=44.9u
meas tran v18_full find v(vout) at=64.9u
meas tran v21_full find v(vout) at=94.9u
meas tran v21_light find v(vout) at=119.9u
meas tran v24_light find v(vout) at=149.9u
meas tran v24_full find v(vout) at=169.9u
echo "vout_v = $&v18_light"
echo "vout_v = $&v18_full"
echo "vout_v = $&v21_light"
echo "vout_v = $&v21_full"
echo "vout_v = $&v24_light"
echo "vout_v = $&v24_full"
let line_mv = (v24_full - v18_full) * 1000
let load_mv = (v21_light - v21_full) * 1000
echo "line_mv = $&line_mv"
echo "load_mv = $&load_mv"
* line regulation over 0.6 V at 1 mA, load regulation over 0.99 mA at 2.1 V
let line_reg_mv_per_v = abs(line_mv) / 0.6
let load_reg_mv_per_ma = abs(load_mv) / 0.99
echo "line_reg_mv_per_v = $&line_reg_mv_per_v"
echo "load_reg_mv_per_ma = $&load_reg_mv_per_ma"
.endc
.end
