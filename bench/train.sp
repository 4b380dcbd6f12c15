LOMITA-RAIL train: six 1 mA pulses of 100 ns every 200 ns from a light base load
.param vdd=2.1 vlogic=1.2 ibase=10u
.include ip/lomita_rail.spice

VSUPPLY vin_src 0 pwl(0 0 10u {vdd})
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 pwl(0 {vlogic} 1u {vlogic} 1.001u 0)

* base load, then six pulses from 60 us: 10 ns edges, 90 ns at 1 mA, 100 ns at the base
VILOAD iload 0 pulse({ibase} 1m 60u 10n 10n 90n 200n 6)
BLOAD vout 0 i = v(iload) * min(1, max(0, v(vout) / 0.2))

XDUT vin vout vref pd 0 lomita_rail

.options method=gear reltol=1e-4
.control
save v(vout)
tran 1n 63u 0 10n
meas tran vout_lowest min v(vout)
meas tran vout_base find v(vout) at=59.99u
meas tran vout_train_min min v(vout) from=60u to=63u
meas tran vout_train_max max v(vout) from=60u to=63u
let train_drop_mv = (vout_base - vout_train_min) * 1000
* print the figures only from a regulating output: a dead or runaway VOUT gives none
if vout_base > 1.16
  if vout_base < 1.24
    set regulating
  end
end
if $?regulating
  echo "train_drop_mv = $&train_drop_mv"
  echo "train_peak_v = $&vout_train_max"
end
echo "vout_min_v = $&vout_lowest"
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata train.dat v(vout)
.endc
.end
