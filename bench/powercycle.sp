LOMITA-RAIL power cycle: VIN lost for a while, then back on a 10 us ramp
.param vdd=2.1 vlogic=1.2 iload=10u toff=50u
.csparam toff={toff}
.include ip/lomita_rail.spice

* up on a 10 us ramp, settled by 60 us, down to 0 V in 1 us, toff at 0 V, up on a 10 us ramp
VSUPPLY vin_src 0 pwl(0 0 10u {vdd} 60u {vdd} 61u 0 {61u + toff} 0 {71u + toff} {vdd})
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
* pd from 1.2 V logic that stays powered
VPD pd 0 0
VILOAD iload 0 {iload}
BLOAD vout 0 i = v(iload) * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

.options method=gear reltol=1e-4
.control
save v(vout)
let t_back = 61u + toff
let t_end = t_back + 40u
let t_last = t_end - 0.1u
tran 5n $&t_end 0 50n

* regulation before the fall and at the end
meas tran vout_before find v(vout) at=59.9u
meas tran vout_end find v(vout) at=$&t_last
let regulating = (vout_before ge 1.16) and (vout_before le 1.24) and (vout_end ge 1.16) and (vout_end le 1.24)

* peak from the start of the return on
meas tran vout_highest max v(vout) from=$&t_back to=$&t_end
meas tran vout_lowest min v(vout)
echo "vout_before_v = $&vout_before"
echo "vout_end_v = $&vout_end"

* print figures and the waveform for the settling time only from a regulating output
if regulating
  echo "cycle_peak_v = $&vout_highest"
  echo "vout_min_v = $&vout_lowest"
  let since_return = time - t_back
  setscale since_return
  set wr_singlescale
  set wr_vecnames
  option numdgt=9
  wrdata powercycle.dat v(vout)
end
.endc
.end
