LOMITA-RAIL model: loop gain at 10 uA and 1 mA, and PSRR at 1 mA
* Three copies of the macromodel, each on its own nets. The first two have the loop broken
* at sense as in the transistors' loop bench; the third carries the AC signal on VIN.
.include header.spice
.include model.spice

VREF vref 0 0.6
VPD pd 0 0

* loop at 10 uA
VIN1 vin1 0 {vdd}
NLIGHT vin1 vout1 sense1 vref pd 0 lomita_rail_fit
BLIGHT vout1 0 i = 10u * min(1, max(0, v(vout1) / 0.2))
ESENSE1 sense1 inject1 vout1 0 1
VINJECT1 inject1 0 dc 0 ac 1

* loop at 1 mA
VIN2 vin2 0 {vdd}
NFULL vin2 vout2 sense2 vref pd 0 lomita_rail_fit
BFULL vout2 0 i = 1m * min(1, max(0, v(vout2) / 0.2))
ESENSE2 sense2 inject2 vout2 0 1
VINJECT2 inject2 0 dc 0 ac 1

* PSRR at 1 mA, the supply through 0.5 Ohm as in the transistors' bench
VIN3 vin3_src 0 dc {vdd} ac 1
RIN3 vin3_src vin3 0.5
CIN3 vin3 0 100p
NPSRR vin3 vout3 vout3 vref pd 0 lomita_rail_fit
BPSRR vout3 0 i = 1m * min(1, max(0, v(vout3) / 0.2))

.nodeset v(vout1)=1.2 v(vout2)=1.2 v(vout3)=1.2 v(sense1)=1.2 v(sense2)=1.2

.control
* The operating point comes from a transient in which the sources rise over 20 us, as at
* power-up: Newton's iteration from zero can settle far from regulation.
optran 0 0 0 10n 60u 20u
op
let vout_light = v(vout1)
let vout_full = v(vout2)
echo "op_vout_light = $&vout_light"
echo "op_vout_full = $&vout_full"
ac dec 40 0.01 1g
let light = -v(vout1) / v(sense1)
let full = -v(vout2) / v(sense2)
let rejection = -db(v(vout3) / v(vin3))
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata ac.dat real(light) imag(light) real(full) imag(full) rejection
.endc
.end
