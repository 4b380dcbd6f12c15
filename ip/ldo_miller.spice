* ldo_miller

.subckt ldo_miller gate vout vss

* compensation capacitor
* 4 x 41u x 41u cmim, 10 pF: Cc >> Cgate keeps the droop coupling near 0.87
XCC1 zero vout cap_cmim w=41u l=41u
XCC2 zero vout cap_cmim w=41u l=41u
XCC3 zero vout cap_cmim w=41u l=41u
XCC4 zero vout cap_cmim w=41u l=41u

* nulling resistor
* rppd 1u x 15u, 4 kOhm: above 1/gm of the pass device at light load, Rz*Cgate under 8 ns
XRZ gate zero vss rppd w=1u l=15u b=0

.ends ldo_miller
