LOMITA-RAIL boost sink, ldo_boost alone: current from gate for a 100 mV droop of vout
.param vdd=2.1 vlogic=1.2
.include ip/ldo_boost.spice

* supply: VIN ramp of 10 us
VSUPPLY vin 0 PWL(0 0 10u {vdd})
* bias: 0.5 uA into the boost's NMOS diode, as the bias block feeds it
IBB vin ibias_b 0.5u
VREF vref 0 0.6
* fb: an ideal divider of vout by two
EFB fb 0 vout 0 0.5
* gate: held near its light-load level, 0.65 V under VIN; its current is the boost's
VGATE gate 0 {vdd - 0.65}
* vout: 1.2 V, down 100 mV with a 10 ns edge at 40 us, once the block has settled
VOUT vout 0 PWL(0 1.2 40u 1.2 40.01u 1.1)

XDUT vin vout fb vref gate ibias_b 0 ldo_boost

.options method=gear
.control
set num_threads=1
save i(vgate)
tran 2n 45u 0 10n
* current that the block draws from gate: out of the source's positive node
let sink = -i(vgate)
let sink_peak = 1e30
let sink_rest = 1e30
meas tran sink_peak max sink from=40u to=45u
meas tran sink_rest avg sink from=38u to=40u
if sink_peak < 1e29
  let sink_peak_ua = sink_peak*1e6
  echo "sink_peak_ua = $&sink_peak_ua"
end
if sink_rest < 1e29
  let sink_rest_ua = sink_rest*1e6
  echo "sink_rest_ua = $&sink_rest_ua"
end
.endc
.end
