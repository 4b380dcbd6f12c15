* ldo_core

.include ldo_ota.spice
.include ldo_boost.spice
.include ldo_pass.spice
.include ldo_miller.spice
.include ldo_divider.spice

.subckt ldo_core vin vout sense vref ibias_n ibias_p ready vss

* error amplifier, fb on the non-inverting input
XOTA vin fb vref gate ibias_n ibias_p ibias_b ready replica vout vss ldo_ota

* transient boost on the pass gate
XBOOST vin vout fb vref gate ibias_b vss ldo_boost

* pass device and replica
XPASS vin gate vout replica ldo_pass

* Miller network, vout to gate
XMILLER gate vout vss ldo_miller

* feedback divider
XDIV sense fb vss ldo_divider

* wire loads
* gate: 150 um of Metal2 from the OTA output across the pass array
XCWGATE gate vss cparasitic c=30f
* replica: 60 um from the array to the OTA
XCWREP replica vss cparasitic c=10f

.ends ldo_core
