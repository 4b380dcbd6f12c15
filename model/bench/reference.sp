LOMITA-RAIL model reference: the regulator in transistors under the model's stimulus
.include header.spice
.include cells.spice
.include top.spice
.include stimulus.spice

XDUT vin vout vref pd 0 lomita_rail

.control
save v(vout) v(vin)
tran 1n 100u 0 10n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata step.dat v(vout) v(vin)
.endc
.end
