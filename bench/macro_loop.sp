LOMITA-RAIL loop gain of the extracted macro, broken between vout and the divider's head
* Run by scripts/macro_loop.py, which writes macro.spice: the extracted macro with the
* divider's top resistor and Cff's bottom plate moved off vout onto a port of their own, sense.
.include header.spice
.include macro.spice

VSUPPLY vin_src 0 {vdd}
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 0
BLOAD vout 0 i = {iload} * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 sense lomita_rail_broken

* break: sense follows vout at DC, with the test signal in series
ESENSE sense inject vout 0 1
VINJECT inject 0 dc 0 ac 1

.options method=gear reltol=1e-4
.control
set num_threads=1
* operating point from a settled transient, as in the loop bench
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
let pm_deg = 180 + phase_ugf
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
.endc
.end
