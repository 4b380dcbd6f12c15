* biaspins: ldo_bias pin currents on and off
.param vdd=2.1 vlogic=1.2
.csparam vdd_cs={vdd}

* supply and power-down: VIN ramp of 10 us, pd high at 40 us
Vsup supply 0 PWL(0 0 10u {vdd})
Rsup supply vin 0.5
Vpd pd 0 PWL(0 0 40u 0 40.001u {vlogic})

XDUT vin pd ibias_n ibias_p ready 0 ldo_bias

* loads: the OTA's own bias diodes, with the lines to the core and inside it
Vprobe_n ibias_n load_n 0
XLN load_n load_n 0 0 sg13_hv_nmos w=4u l=8u ng=1
Vprobe_p load_p ibias_p 0
XLP load_p load_p vin vin sg13_hv_pmos w=32u l=2u ng=4
XCLN ibias_n 0 cparasitic c=20f
XCLP ibias_p 0 cparasitic c=20f
XCON load_n 0 cparasitic c=5f
XCOP load_p 0 cparasitic c=5f

* gear: trapezoidal integration rings on the probe currents
.options method=gear

.control
set num_threads=1
save v(vin) v(ready) i(vsup) i(vprobe_n) i(vprobe_p)
tran 1n 80u 0 50n
* A measure that fails keeps its start value 1e30, and its figure is not printed.
let i_n = 1e30
let i_p = 1e30
let i_n_off = 1e30
let i_p_off = 1e30
let v_ready_off = 1e30
let i_vin_off = 1e30
meas tran i_n avg i(vprobe_n) from=35u to=40u
meas tran i_p avg i(vprobe_p) from=35u to=40u
meas tran i_n_off avg i(vprobe_n) from=75u to=80u
meas tran i_p_off avg i(vprobe_p) from=75u to=80u
meas tran v_ready_off avg v(ready) from=75u to=80u
meas tran i_vin_off avg i(vsup) from=75u to=80u
if i_n < 1e29
  let ibias_n_ua = i_n*1e6
  echo "ibias_n_ua = $&ibias_n_ua"
end
if i_p < 1e29
  let ibias_p_ua = i_p*1e6
  echo "ibias_p_ua = $&ibias_p_ua"
end
if i_n_off < 1e29
  let ibias_n_off_ua = i_n_off*1e6
  echo "ibias_n_off_ua = $&ibias_n_off_ua"
end
if i_p_off < 1e29
  let ibias_p_off_ua = i_p_off*1e6
  echo "ibias_p_off_ua = $&ibias_p_off_ua"
end
if v_ready_off < 1e29
  let ready_off_v = v_ready_off
  echo "ready_off_v = $&ready_off_v"
end
if i_vin_off < 1e29
  let iq_off_ua = -i_vin_off*1e6
  echo "iq_off_ua = $&iq_off_ua"
end
.endc
.end
