LOMITA-RAIL regulation: VIN 1.8, 2.1, 2.4 V at 10 uA and 1 mA
.param vdd=2.1 vlogic=1.2
.include ip/lomita_rail.spice

* supply steps, each level held 30 us
VSUPPLY vin_src 0 pwl(0 0 10u 1.8 130u 1.8 131u 2.1 190u 2.1 191u 2.4)
RSUPPLY vin_src vin 0.5
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 pwl(0 {vlogic} 1u {vlogic} 1.001u 0)

* load toggles between 10 uA and 1 mA inside each supply level
VILOAD iload 0 pwl(0 10u 100u 10u 100.01u 1m 160u 1m 160.01u 10u 220u 10u 220.01u 1m)
BLOAD vout 0 i = v(iload) * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

.options method=gear reltol=1e-4
.control
save v(vout) v(vin)
tran 50n 250u 0 200n
meas tran v18_light find v(vout) at=99u
meas tran v18_full find v(vout) at=129u
meas tran v21_full find v(vout) at=159u
meas tran v21_light find v(vout) at=189u
meas tran v24_light find v(vout) at=219u
meas tran v24_full find v(vout) at=249u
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
.endc
.end
