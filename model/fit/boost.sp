LOMITA-RAIL model fit: the boost's currents against the slope and level of vout
* vout (and sense with it) is driven by a source and the pass gate is held at VIN less vsg;
* VBG and VBV carry the boost's own gate and vout currents.
* 40 to 80 us: droops of 150 mV at 0.5, 1, 2, 4 and 8 mV/ns, one each 8 us
* 80 to 120 us: rises of 100 mV at the same slopes
* 120 and 130 us: 60 mV down and up in 0.5 us, under the dead zones, for the slow path's lag
* 140 to 180 us: 60 mV down and up over 12 us each, for the slow path's thresholds
* 184 and 194 us: rises at 8 mV/ns with the gate at the 5 uA and 20 uA levels, for the clamp
* Each excursion returns at 25 mV/us or slower, under every dead zone.
.include header.spice
.include cells.spice
.include fit.spice

VSUPPLY vin 0 pwl(0 0 10u {vdd})
VREF vref 0 0.6
VPD pd 0 0
XBIAS vin pd ibias_n ibias_p ready 0 ldo_bias
XCORE vin vout vout vref gate fb ibias_n ibias_p ibias_b ready 0 ldo_core
XBOOST vin vout_boost fb vref gate_boost ibias_b 0 ldo_boost
VBG gate gate_boost 0
VBV vout vout_boost 0
VSG vsg 0 pwl(0 {vsg_50u} 181u {vsg_50u} 181.5u {vsg_5u} 191u {vsg_5u} 191.5u {vsg_20u}
+ 201u {vsg_20u} 201.5u {vsg_50u})
EGATE gate 0 vin vsg 1
VOUT vout 0 pwl(0u 0 10u 1.2 40u 1.2 40.3u 1.05
+ 41u 1.05 47u 1.2 48u 1.2 48.15u 1.05
+ 49u 1.05 55u 1.2 56u 1.2 56.075u 1.05
+ 57u 1.05 63u 1.2 64u 1.2 64.0375u 1.05
+ 65u 1.05 71u 1.2 72u 1.2 72.01875u 1.05
+ 73u 1.05 79u 1.2 80u 1.2 80.2u 1.3
+ 81u 1.3 87u 1.2 88u 1.2 88.1u 1.3
+ 89u 1.3 95u 1.2 96u 1.2 96.05u 1.3
+ 97u 1.3 103u 1.2 104u 1.2 104.025u 1.3
+ 105u 1.3 111u 1.2 112u 1.2 112.0125u 1.3
+ 113u 1.3 119u 1.2 120u 1.2 120.5u 1.14
+ 123u 1.14 129u 1.2 130u 1.2 130.5u 1.26
+ 133u 1.26 139u 1.2 140u 1.2 152u 1.14
+ 154u 1.14 160u 1.2 172u 1.26 174u 1.26
+ 180u 1.2 184u 1.2 184.0125u 1.3 185u 1.3
+ 191u 1.2 194u 1.2 194.0125u 1.3 195u 1.3
+ 201u 1.2)

.control
save v(vout) v(fb) v(vsg) i(vbg) i(vbv)
tran 1n 202u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata boost.dat v(vout) v(fb) v(vsg) i(vbg) i(vbv)
.endc
.end
