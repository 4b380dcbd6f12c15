* ldo_core

.include ldo_ota.spice
.include ldo_pass.spice
.include ldo_miller.spice
.include ldo_divider.spice

.subckt ldo_core vin vout sense vref gate fb ibias_n ibias_p ibias_b ready vss

* error amplifier, fb on the non-inverting input
XOTA vin fb vref gate ibias_n ibias_p ibias_b ready replica vout vss ldo_ota

* pass device and replica
XPASS vin gate vout replica ldo_pass

* Miller network, vout to gate
XMILLER gate vout vss ldo_miller

* feedback divider
XDIV sense fb vss ldo_divider

.ends ldo_core
