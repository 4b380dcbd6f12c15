LOMITA-RAIL output noise at 1 mA, 10 Hz to 100 kHz
.param vdd=2.1 vlogic=1.2
.include ip/lomita_rail.spice

VSUPPLY vin_src 0 dc {vdd}
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 dc 0.6 ac 1
RREF vref_src vref 10k
VPD pd 0 0
BLOAD vout 0 i = 1m * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

.options method=gear reltol=1e-4
.control
* The operating point comes from a transient of 80 us in steps of 50 ns at most,
* as in the supply rejection bench: the DC iteration fails on the bias loop.
optran 0 0 0 50n 80u 0
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
* print the figures only from a regulating output: a dead or runaway VOUT gives none
if vout_op > 1.16
  if vout_op < 1.24
    set regulating
  end
end
noise v(vout) VREFSRC dec 20 10 100k
* noise2 holds the noise integrated over the band
setplot noise2
let noise_uvrms = 1e6 * onoise_total
if $?regulating
  echo "noise_uvrms = $&noise_uvrms"
end
.endc
.end
