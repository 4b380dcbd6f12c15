LOMITA-RAIL enable: pd released with VIN settled at its level
.param vdd=2.1 vlogic=1.2 iload=10u
.include ip/lomita_rail.spice

VSUPPLY vin_src 0 pwl(0 0 10u {vdd})
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
* pd held high through the ramp, released at 30 us
VPD pd 0 pwl(0 {vlogic} 30u {vlogic} 30.001u 0)

VILOAD iload 0 {iload}
BLOAD vout 0 i = v(iload) * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

.options method=gear reltol=1e-4
.control
save v(vout)
tran 5n 70u 0 10n
meas tran vout_lowest min v(vout)
meas tran vout_highest max v(vout) from=30u to=70u
echo "enable_peak_v = $&vout_highest"
echo "vout_min_v = $&vout_lowest"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata enable.dat v(vout)
.endc
.end
