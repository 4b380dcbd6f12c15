LOMITA-RAIL model fit: the OTA's saturated output currents at three pass currents
* The core's vout and sense are held by sources and its gate by VIN less vsg. From 30 us vsg
* takes the 10 uA, 50 uA and 1 mA levels of the pass device's fit, 12 us each; at each, vref
* steps 100 mV up and down for 3 us each, so the OTA's output current saturates both ways.
.include header.spice
.include cells.spice
.include fit.spice

VSUPPLY vin 0 pwl(0 0 10u {vdd})
VREF vref 0 pwl(0 0.6 33u 0.6 33.1u 0.7 36u 0.7 36.1u 0.5 39u 0.5 39.1u 0.6
+ 45u 0.6 45.1u 0.7 48u 0.7 48.1u 0.5 51u 0.5 51.1u 0.6
+ 57u 0.6 57.1u 0.7 60u 0.7 60.1u 0.5 63u 0.5 63.1u 0.6)
VPD pd 0 0
XBIAS vin pd ibias_n ibias_p ready 0 ldo_bias
XCORE vin vout sense vref gate fb ibias_n ibias_p ibias_b ready 0 ldo_core
* the boost's bias diode loads ibias_b as in the regulator
XBB ibias_b ibias_b 0 0 sg13_hv_nmos w=2u l=4u ng=2
VOUT vout 0 pwl(0 0 10u 1.2)
VSENSE sense 0 pwl(0 0 10u 1.2)
VSG vsg 0 pwl(0 0 20u 0 30u {vsg_10u} 42u {vsg_10u} 42.5u {vsg_50u} 54u {vsg_50u} 54.5u {vsg_1m})
EGATE gate 0 vin vsg 1

.control
save v(vsg) v(vref) i(vout) i(egate) v(ready)
tran 0.1u 66u 0 0.1u
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata slew.dat v(vsg) v(vref) i(vout) i(egate)
.endc
.end
