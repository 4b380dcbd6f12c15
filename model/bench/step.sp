LOMITA-RAIL model: the macromodel under the same stimulus as the transistors
.include header.spice
.include model.spice
.include stimulus.spice

NDUT vin vout vout vref pd 0 lomita_rail_fit

.control
save v(vout) v(vin)
tran 1n 100u 0 10n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata step.dat v(vout) v(vin)
.endc
.end
