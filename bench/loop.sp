LOMITA-RAIL loop gain, broken between vout and sense
.param vdd=2.1 vlogic=1.2 iload=1m
.include ip/lomita_rail.spice

VSUPPLY vin_src 0 {vdd}
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 0
BLOAD vout 0 i = {iload} * min(1, max(0, v(vout) / 0.2))

* the regulator's blocks, with the loop broken at sense
XBIAS vin pd ibias_n ibias_p ready 0 ldo_bias
XCORE vin vout sense vref gate fb ibias_n ibias_p ibias_b ready 0 ldo_core
XBOOST vin vout fb vref gate ibias_b 0 ldo_boost
XCOUT vout 0 ldo_cout

* break: sense follows vout at DC, with the test signal in series
* The divider's 240 kOhm input against the output's few Ohm lets a series voltage break read the loop gain directly.
ESENSE sense inject vout 0 1
VINJECT inject 0 dc 0 ac 1

.options method=gear reltol=1e-4
.control
* The operating point comes from a transient of 80 us in steps of 50 ns at most.
* The DC iteration, gmin and source stepping fail on the bias loop, so they are
* skipped; with the extracted core they took most of the run.
optran 0 0 0 50n 80u 0
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
ac dec 40 0.01 1g
let loopgain = -v(vout) / v(sense)
let gain_db = db(loopgain)
let phase_deg = 180 / pi * cph(loopgain)
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf find phase_deg at=ugf_hz
meas ac gain_low find gain_db at=0.01
let pm_deg = 180 + phase_ugf
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "dc_gain_db = $&gain_low"
let f180 = -1
meas ac f180 when phase_deg=-180 fall=1
if f180 > 0
  meas ac gain_f180 find gain_db at=f180
  let gm_db = -gain_f180
  echo "gm_db = $&gm_db"
end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.dat gain_db phase_deg
.endc
.end
