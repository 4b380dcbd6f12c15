LOMITA-RAIL quiescent current at 10 uA load
.param vdd=2.1 vlogic=1.2
.include ip/lomita_rail.spice

VSUPPLY vin_src 0 pwl(0 0 10u {vdd})
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 pwl(0 {vlogic} 1u {vlogic} 1.001u 0)
VILOAD iload 0 10u
BLOAD vout 0 i = v(iload) * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

.options method=gear reltol=1e-4
.control
save v(vout) i(VSUPPLY)
tran 50n 100u 0 200n
meas tran ivin avg i(VSUPPLY) from=90u to=100u
meas tran vout_end find v(vout) at=100u
meas tran vout_lowest min v(vout)
let iq_ua = -ivin * 1e6 - 10
echo "iq_ua = $&iq_ua"
echo "vout_settled_v = $&vout_end"
echo "vout_min_v = $&vout_lowest"
.endc
.end
