LOMITA-RAIL model fit: small-signal admittances of the core at one pass current
* vout and sense are held by sources, the gate by VIN less vsg; vsg sets the pass current.
* One source at a time carries the AC signal (fit.spice sets ac_sense, ac_gate, ac_vout, ac_vin).
.include header.spice
.include cells.spice
.include fit.spice

VSUPPLY vin 0 dc {vdd} ac {ac_vin}
VREF vref 0 0.6
VPD pd 0 0
XBIAS vin pd ibias_n ibias_p ready 0 ldo_bias
XCORE vin vout sense vref gate fb ibias_n ibias_p ibias_b ready 0 ldo_core
* the boost's bias diode loads ibias_b as in the regulator
XBB ibias_b ibias_b 0 0 sg13_hv_nmos w=2u l=4u ng=2
VOUT vout 0 dc 1.2 ac {ac_vout}
VSENSE sense 0 dc 1.2 ac {ac_sense}
VSG vsg 0 dc {vsg_op} ac {ac_gate}
EGATE gate 0 vin vsg 1

.control
* The operating point comes from a 40 us transient: the DC iteration fails on the bias loop.
optran 0 0 0 50n 40u 0
op
let ipass = i(vout)
let iota = i(egate)
let ivin = -i(vsupply)
let vfb = v(fb)
let vready = v(ready)
echo "op_ipass = $&ipass"
echo "op_iota = $&iota"
echo "op_ivin = $&ivin"
echo "op_fb = $&vfb"
echo "op_ready = $&vready"
ac dec 10 10 300meg
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata core_ac.dat real(v(fb)) imag(v(fb)) real(v(gate)) imag(v(gate)) real(v(vout)) imag(v(vout)) real(i(egate)) imag(i(egate)) real(i(vout)) imag(i(vout)) real(i(vsense)) imag(i(vsense))
.endc
.end
