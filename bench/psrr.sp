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
* Where the DC iteration, gmin and source stepping fail (at light load), the
* operating point comes from a transient of 300 us, starting with 10 ns steps.
* ngspice's default fallback (10 us) left that point unsettled; a 100 ns first
* step stopped with 'timestep too small' at ss, 1.8 V, -40 C, 1 mA, with rppd
* and cmim at their low-value corner.
optran 1 1 1 10n 300u 0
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
.endc
.end
