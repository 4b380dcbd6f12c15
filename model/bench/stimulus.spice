* LOMITA-RAIL model stimulus
* VIN ramps to its corner value, then from 60 us falls to 1.8 V over 10 us and from
* 75 us rises to 2.4 V over 20 us: at most 0.06 V/us, under the line path's dead zone.
VSUPPLY vin_src 0 pwl(0 0 10u {vdd} 60u {vdd} 70u 1.8 75u 1.8 95u 2.4)
RSUPPLY vin_src vin 0.5
* supply pad and bond capacitance
CSUPPLY vin 0 100p
VREFSRC vref_src 0 0.6
RREF vref_src vref 10k
VPD pd 0 pwl(0 {vlogic} 1u {vlogic} 1.001u 0)
* load: 10 uA, 50 uA from 40 us, the step to 1 mA in 10 ns at 50 us
VILOAD iload 0 pwl(0 10u 40u 10u 41u 50u 50u 50u 50.01u 1m)
BLOAD vout 0 i = v(iload) * min(1, max(0, v(vout) / 0.2))
