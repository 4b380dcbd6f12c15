LOMITA-RAIL model fit: capacitance of the output array
.include header.spice
.include cells.spice

VOUT vout 0 dc 1.2 ac 1
XCOUT vout 0 ldo_cout

.control
ac dec 10 1k 100meg
let cap = -imag(i(vout)) / (2 * pi * real(frequency))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata cout.dat cap
.endc
.end
