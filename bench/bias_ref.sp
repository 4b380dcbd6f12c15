LOMITA-RAIL bias reference: ldo_bias alone, its output currents after a VIN ramp with pd low
.param vdd=2.1 vlogic=1.2

* supply: 10 us VIN ramp, pd held low
Vsup supply 0 PWL(0 0 10u {vdd})
Rsup supply vin 0.5
Vpd pd 0 0

XDUT vin pd ibias_n ibias_p ready 0 ldo_bias

* loads: the OTA's own bias diodes
Vprobe_n ibias_n load_n 0
XLN load_n load_n 0 0 sg13_hv_nmos w=4u l=8u ng=1
Vprobe_p load_p ibias_p 0
XLP load_p load_p vin vin sg13_hv_pmos w=32u l=2u ng=4

* gear: trapezoidal integration rings on the probe currents
.options method=gear

.control
set num_threads=1
save v(vin) v(ready) i(vprobe_n) i(vprobe_p)
tran 1n 40u 0 50n
* A measure that fails keeps its start value 1e30, and its figure is not printed.
let i_n = 1e30
let i_p = 1e30
let v_ready = 1e30
meas tran i_n avg i(vprobe_n) from=35u to=40u
meas tran i_p avg i(vprobe_p) from=35u to=40u
meas tran v_ready avg v(ready) from=35u to=40u
if i_n < 1e29
  let iref_n_ua = i_n*1e6
  echo "iref_n_ua = $&iref_n_ua"
end
if i_p < 1e29
  let iref_p_ua = i_p*1e6
  echo "iref_p_ua = $&iref_p_ua"
end
if v_ready < 1e29
  let ready_v = v_ready
  echo "ready_v = $&ready_v"
end
.endc
.end
