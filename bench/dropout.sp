LOMITA-RAIL dropout at 1 mA: VIN ramped down slowly from a settled start
.param vdd=2.1 vlogic=1.2
.include ip/lomita_rail.spice

* supply: up in 10 us, held until 300 us, then down to 1.0 V over 1 ms
VSUPPLY vin_src 0 pwl(0 0 10u {vdd} 300u {vdd} 1.3m 1.0)
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 pwl(0 {vlogic} 30u {vlogic} 30.001u 0)

* 1 mA load with compliance
BLOAD vout 0 i = 1m * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

* rshunt: 10 GOhm from every node to ground (0.24 nA at VIN); with the drawn boost the
* transient otherwise stops with a time step too small where VIN falls through about 1.56 V
.options method=gear reltol=1e-4 rshunt=1e10
.control
save v(vout) v(vin) v(xdut.ready)
tran 50n 1.3m 0 500n
* settled VOUT with VIN at the corner's vdd
meas tran vout_settled avg v(vout) from=280u to=300u
let vout_limit = 0.98 * vout_settled
* first fall of VOUT 2% below it on the ramp, and VIN there
meas tran vin_at find v(vin) when v(vout)=$&vout_limit fall=1 from=300u
meas tran vout_at find v(vout) when v(vout)=$&vout_limit fall=1 from=300u
* ready there: low when the brown-out detector, not the pass device, ended regulation
meas tran ready_at find v(xdut.ready) when v(vout)=$&vout_limit fall=1 from=300u
let dropout_mv = 1000 * (vin_at - vout_at)
echo "vout_settled_v = $&vout_settled"
* print the figures only from a regulating output: a dead or runaway VOUT gives none
if vout_settled > 1.16
  if vout_settled < 1.24
    set regulating
  end
end
if $?regulating
  echo "dropout_mv = $&dropout_mv"
end
echo "dropout_vin_v = $&vin_at"
echo "dropout_ready_v = $&ready_at"
.endc
.end
