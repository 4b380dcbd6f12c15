LOMITA-RAIL power-up on a 10 us VIN ramp
.param vdd=2.1 vlogic=1.2 iload=10u
.include ip/lomita_rail.spice

VSUPPLY vin_src 0 pwl(0 0 10u {vdd})
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 0
VILOAD iload 0 {iload}
BLOAD vout 0 i = v(iload) * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

.options method=gear reltol=1e-4
.control
save v(vout) v(vin) v(xdut.ready)
tran 5n 40u 0 20n
meas tran vout_highest max v(vout)
meas tran vout_lowest min v(vout)
let ready_margin = v(xdut.ready) - 0.5 * v(vin)
meas tran ready_s when ready_margin=0.2 rise=1
meas tran vin_ready find v(vin) when ready_margin=0.2 rise=1
let ready_us = ready_s * 1e6
echo "vout_peak_v = $&vout_highest"
echo "vout_min_v = $&vout_lowest"
echo "ready_us = $&ready_us"
echo "vin_ready_v = $&vin_ready"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata powerup.dat v(vout)
.endc
.end
