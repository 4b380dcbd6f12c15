LOMITA-RAIL model fit: pass device Id against Vsg, two drain voltages
* The core's vout and sense are held by sources and its gate by VIN less vsg.
* vsg ramps slowly (10 mV/us), so Cc carries under 0.1 uA of the measured current.
.include header.spice
.include cells.spice

VSUPPLY vin 0 pwl(0 0 10u {vdd})
VREF vref 0 0.6
VPD pd 0 0
XBIAS vin pd ibias_n ibias_p ready 0 ldo_bias
XCORE vin vout sense vref gate fb ibias_n ibias_p ibias_b ready 0 ldo_core
* the boost's bias diode loads ibias_b as in the regulator
XBB ibias_b ibias_b 0 0 sg13_hv_nmos w=2u l=4u ng=2
* vout at 1.2 V, then 0.9 V for the second sweep
VOUT vout 0 pwl(0 0 10u 1.2 125u 1.2 130u 0.9)
VSENSE sense 0 pwl(0 0 10u 1.2)
* vsg: off through the ramp, sweep 0.2 to 1.15 V, back, and again with vout at 0.9 V
VSG vsg 0 pwl(0 0 20u 0 25u 0.2 120u 1.15 130u 0.2 135u 0.2 230u 1.15)
EGATE gate 0 vin vsg 1

.control
save v(vsg) i(vout) v(ready)
tran 0.5u 230u 0 0.5u
meas tran ready_v find v(ready) at=20u
echo "ready_v = $&ready_v"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pass.dat v(vsg) i(vout)
.endc
.end
