* biasrelease: ldo_bias released from power-down with VIN already up
.param vdd=2.1 vlogic=1.2
.csparam vdd_cs={vdd}

* supply, settled before the release
Vsup supply 0 PWL(0 0 10u {vdd})
Rsup supply vin 0.5
* pd from {vlogic}, released at 20 us with a 1 ns edge
Vpd pd 0 PWL(0 {vlogic} 20u {vlogic} 20.001u 0)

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

* bias core current: a replica of M1 held at the block's own node voltages carries M1's current;
* the extracted block keeps its net names, not its device names
Er1_d r1_d 0 xdut.follower_gate 0 1
Er1_g r1_g 0 xdut.resistor_top 0 1
Vprobe_ref r1_d r1_drain 0
XR1 r1_drain r1_g 0 0 sg13_hv_nmos w=20u l=4u

* gear: trapezoidal integration rings on the probe currents
.options method=gear

.control
set num_threads=1
save v(ready) i(vprobe_ref)
tran 1n 60u 0 20n
* A measure that fails keeps its start value 1e30, and its figure is not printed.
let i_avg = 1e30
let i_max = 1e30
let i_min = 1e30
meas tran i_avg avg i(vprobe_ref) from=40u to=60u
meas tran i_max max i(vprobe_ref) from=40u to=60u
meas tran i_min min i(vprobe_ref) from=40u to=60u
* ready must rise after the release and stay high from 5 us after it to the end
* The window is fixed, so a ready that rises late reads as a deep fall.
let half = vdd_cs/2
let t_rise = 1e30
meas tran t_rise when v(ready)=$&half rise=1 from=20u
if t_rise < 1e29
  let ready_release_us = (t_rise - 20u)*1e6
  echo "ready_release_us = $&ready_release_us"
  let ready_low = 1e30
  meas tran ready_low min v(ready) from=25u to=60u
  if ready_low < 1e29
    let ready_dip_pct = 100*(vdd_cs - ready_low)/vdd_cs
    echo "ready_dip_pct = $&ready_dip_pct"
  end
end
* The ripple is printed only for a running core: a dead one, flat at femtoamps, would read 0%.
if i_avg < 1e29
  let iref_ua = i_avg*1e6
  echo "iref_ua = $&iref_ua"
  if i_avg > 0.1u
    let ripple_pct = 100*(i_max - i_min)/i_avg
    echo "ripple_pct = $&ripple_pct"
  end
end
.endc
.end
