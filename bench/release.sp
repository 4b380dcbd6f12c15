LOMITA-RAIL release: 1 mA released to a light load with 10 ns edges
.param vdd=2.1 vlogic=1.2 ilow=10u
.include ip/lomita_rail.spice

VSUPPLY vin_src 0 pwl(0 0 10u {vdd})
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 pwl(0 {vlogic} 1u {vlogic} 1.001u 0)

* 1 mA, released to ilow at 60 us
VILOAD iload 0 pwl(0 1m 60u 1m 60.01u {ilow})
BLOAD vout 0 i = v(iload) * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

.options method=gear reltol=1e-4
.control
save v(vout)
tran 1n 66u 0 10n
meas tran vout_lowest min v(vout)
meas tran vout_release_max max v(vout) from=60u to=66u
* the first time VOUT is back 1 mV under its peak: the sag is looked for from there on
let peak_less = vout_release_max - 1m
meas tran past_peak when v(vout)=peak_less fall=1 from=60u
meas tran vout_sag_min min v(vout) from=past_peak to=66u
echo "release_peak_v = $&vout_release_max"
echo "release_low_v = $&vout_sag_min"
echo "vout_min_v = $&vout_lowest"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata release.dat v(vout)
.endc
.end
