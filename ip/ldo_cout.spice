* ldo_cout
* typed out by ip/ldo_cout.py; edit that script, not this file

.subckt ldo_cout vout vss

* output capacitor array
* 25 units of 52u x 52u cmim, 4.06 pF each: 101.5 pF typical, 91 pF at bcs
XC1 vout vss cap_cmim w=52u l=52u
XC2 vout vss cap_cmim w=52u l=52u
XC3 vout vss cap_cmim w=52u l=52u
XC4 vout vss cap_cmim w=52u l=52u
XC5 vout vss cap_cmim w=52u l=52u
XC6 vout vss cap_cmim w=52u l=52u
XC7 vout vss cap_cmim w=52u l=52u
XC8 vout vss cap_cmim w=52u l=52u
XC9 vout vss cap_cmim w=52u l=52u
XC10 vout vss cap_cmim w=52u l=52u
XC11 vout vss cap_cmim w=52u l=52u
XC12 vout vss cap_cmim w=52u l=52u
XC13 vout vss cap_cmim w=52u l=52u
XC14 vout vss cap_cmim w=52u l=52u
XC15 vout vss cap_cmim w=52u l=52u
XC16 vout vss cap_cmim w=52u l=52u
XC17 vout vss cap_cmim w=52u l=52u
XC18 vout vss cap_cmim w=52u l=52u
XC19 vout vss cap_cmim w=52u l=52u
XC20 vout vss cap_cmim w=52u l=52u
XC21 vout vss cap_cmim w=52u l=52u
XC22 vout vss cap_cmim w=52u l=52u
XC23 vout vss cap_cmim w=52u l=52u
XC24 vout vss cap_cmim w=52u l=52u
XC25 vout vss cap_cmim w=52u l=52u

.ends ldo_cout
