* biasstart: ldo_bias start-up on a VIN ramp
.param vdd=2.1 vlogic=1.2 ramp=1e-5
.param tstop={ramp*1.2+20u}
.csparam vdd_cs={vdd}
.csparam ramp_cs={ramp}
.csparam tstop_cs={tstop}

* supply and power-down
Vsup supply 0 PWL(0 0 {ramp} {vdd})
Rsup supply vin 0.5
Vpd pd 0 0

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

* start-up and mirror currents, from replicas held at the block's own node voltages (the
* extracted block keeps its net names, not its device names): XMSE, in series with the start-up
* device XMS, carries its current whatever XMS's gate does; M1 carries the bias core current
Erse_s rse_vin 0 vin 0 1
Erse_g rse_g 0 xdut.power_down 0 1
Erse_d rse_d 0 xdut.startup_source 0 1
Vprobe_start rse_vin rse_s 0
XRSE rse_d rse_g rse_s rse_vin sg13_hv_pmos w=0.5u l=0.5u
Er1_d r1_d 0 xdut.follower_gate 0 1
Er1_g r1_g 0 xdut.resistor_top 0 1
Vprobe_ref r1_d r1_drain 0
XR1 r1_drain r1_g 0 0 sg13_hv_nmos w=20u l=4u

* gear: trapezoidal integration rings on the probe currents
.options method=gear

.control
set num_threads=1
save v(vin) v(ready) i(vsup) i(vprobe_n) i(vprobe_p) i(vprobe_start) i(vprobe_ref)
let tmax = ramp_cs/200
if tmax > 0.5u
  let tmax = 0.5u
end
tran 1n $&tstop_cs 0 $&tmax
let t_end = tstop_cs - 1u
let t_from = tstop_cs - 6u
* A measure that fails keeps its start value 1e30, and its figure is not printed.
let i_start = 1e30
let i_ref = 1e30
let i_n = 1e30
let i_p = 1e30
let i_vin = 1e30
let t_ready = 1e30
meas tran i_start avg i(vprobe_start) from=$&t_from to=$&t_end
meas tran i_ref avg i(vprobe_ref) from=$&t_from to=$&t_end
meas tran i_n avg i(vprobe_n) from=$&t_from to=$&t_end
meas tran i_p avg i(vprobe_p) from=$&t_from to=$&t_end
meas tran i_vin avg i(vsup) from=$&t_from to=$&t_end
let half = vdd_cs/2
meas tran t_ready when v(ready)=$&half rise=1
* The share is printed only for a mirror that conducts: a dead one would read any share.
if i_ref < 1e29
  let iref_ua = i_ref*1e6
  echo "iref_ua = $&iref_ua"
  if i_start < 1e29 & i_ref >= 0.5u
    let startup_pct = 100*abs(i_start)/i_ref
    echo "startup_pct = $&startup_pct"
  end
end
if i_n < 1e29
  let ibias_n_ua = i_n*1e6
  echo "ibias_n_ua = $&ibias_n_ua"
end
if i_p < 1e29
  let ibias_p_ua = i_p*1e6
  echo "ibias_p_ua = $&ibias_p_ua"
end
if t_ready < 1e29 & t_ready > 0
  let ready_us = t_ready*1e6
  echo "ready_us = $&ready_us"
end
if i_vin < 1e29
  if i_n < 1e29
    if i_p < 1e29
      let iq_bias_ua = (-i_vin - i_n - i_p)*1e6
      echo "iq_bias_ua = $&iq_bias_ua"
    end
  end
end
.endc
.end
