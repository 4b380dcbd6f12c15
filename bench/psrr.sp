LOMITA-RAIL supply rejection at 1 mA
.param vdd=2.1 vlogic=1.2
.include ip/lomita_rail.spice

VSUPPLY vin_src 0 dc {vdd} ac 1
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 0
BLOAD vout 0 i = 1m * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

.options method=gear reltol=1e-4
.control
* The operating point comes from a transient of 80 us in steps of 50 ns at most.
* The DC iteration, gmin and source stepping fail on the bias loop, so they are
* skipped; with the extracted core they took most of the run.
optran 0 0 0 50n 80u 0
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
ac dec 20 0.01 100meg
let rejection_db = -db(v(vout) / v(vin_src))
meas ac psrr_db find rejection_db at=10k
meas ac rejection_low find rejection_db at=0.01
meas ac rejection_1meg find rejection_db at=1meg
meas ac rejection_worst min rejection_db
echo "psrr_db = $&psrr_db"
echo "psrr_dc_db = $&rejection_low"
echo "psrr_1meg_db = $&rejection_1meg"
echo "psrr_min_db = $&rejection_worst"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata psrr.dat rejection_db
.endc
.end
