* lomita_rail

.include ldo_bias.spice
.include ldo_core.spice
.include ldo_boost.spice
.include ldo_cout.spice

.subckt lomita_rail vin vout vref pd vss

* bias, start-up and power-down
XBIAS vin pd ibias_n ibias_p ready vss ldo_bias

* regulator core, sensed at vout
XCORE vin vout vout vref gate fb ibias_n ibias_p ibias_b ready vss ldo_core

* transient boost on the pass gate
XBOOST vin vout fb vref gate ibias_b vss ldo_boost

* output capacitor array
XCOUT vout vss ldo_cout

.ends lomita_rail
