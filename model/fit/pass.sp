LOMITA-RAIL model fit: pass device Id against Vsg, two drain voltages
* The core's vout and sense are held by sources and its gate by VIN less vsg.
* vsg ramps slowly (10 mV/us), so Cc carries under 0.1 uA of the measured current.
* From 200 us vout is back at 1.2 V and vsg steps to 0.5, 0.65 and 0.85 V; at each, vref
* steps 100 mV up and down for 3 us each, so the OTA's output current saturates both ways.
.include header.spice
.include cells.spice

VSUPPLY vin 0 pwl(0 0 10u {vdd})
VREF vref 0 pwl(0 0.6 203u 0.6 203.1u 0.7 206u 0.7 206.1u 0.5 209u 0.5 209.1u 0.6
+ 215u 0.6 215.1u 0.7 218u 0.7 218.1u 0.5 221u 0.5 221.1u 0.6
+ 227u 0.6 227.1u 0.7 230u 0.7 230.1u 0.5 233u 0.5 233.1u 0.6)
VPD pd 0 0
XBIAS vin pd ibias_n ibias_p ready 0 ldo_bias
XCORE vin vout sense vref gate fb ibias_n ibias_p ibias_b ready 0 ldo_core
* the boost's bias diode loads ibias_b as in the regulator
XBB ibias_b ibias_b 0 0 sg13_hv_nmos w=2u l=4u ng=2
* vout at 1.2 V, then 0.9 V for the second sweep
VOUT vout 0 pwl(0 0 10u 1.2 110u 1.2 115u 0.9 190u 0.9 195u 1.2)
VSENSE sense 0 pwl(0 0 10u 1.2)
* vsg: off through the ramp, sweep 0.45 to 1.15 V, back, again at 0.9 V
VSG vsg 0 pwl(0 0 20u 0 25u 0.45 95u 1.15 105u 0.45 120u 0.45 190u 1.15
+ 195u 0.5 212u 0.5 212.5u 0.65 224u 0.65 224.5u 0.85)
EGATE gate 0 vin vsg 1

.control
save v(vsg) v(vref) i(vout) i(egate) i(vsupply) v(ready)
tran 0.5u 236u 0 0.5u
meas tran ready_v find v(ready) at=20u
echo "ready_v = $&ready_v"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pass.dat v(vsg) v(vref) i(vout) i(egate)
.endc
.end
