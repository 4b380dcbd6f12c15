LOMITA-RAIL model records: regulation, PSRR and output impedance of the fitted macromodel
* Three copies of the macromodel, each on its own nets: at 10 uA and at 1 mA, each with
* the AC signal on VIN, and a third at 1 mA that carries an AC current into vout.
.include corner.spice
.include model.spice

VREF vref 0 0.6
VPD pd 0 0

VIN1 vin1 0 dc {vdd} ac 1
NLIGHT vin1 vout1 vout1 vref pd 0 lomita_rail_fit
ILIGHT vout1 0 10u

VIN2 vin2 0 dc {vdd} ac 1
NFULL vin2 vout2 vout2 vref pd 0 lomita_rail_fit
IFULL vout2 0 1m

VIN3 vin3 0 dc {vdd}
NZOUT vin3 vout3 vout3 vref pd 0 lomita_rail_fit
IZOUT vout3 0 dc 1m ac 1

.nodeset v(vout1)=1.2 v(vout2)=1.2 v(vout3)=1.2

.control
* The operating point comes from a transient in which the sources rise over 20 us, as at
* power-up: Newton's iteration from zero can settle far from regulation.
optran 0 0 0 10n 60u 20u
set wr_singlescale
set wr_vecnames
option numdgt=9
dc IFULL 10u 1m 10u
wrdata load.dat v(vout2)
dc VIN2 1.8 2.4 0.01
wrdata line.dat v(vout2)
ac dec 20 1 100meg
let psrr_light = -db(v(vout1))
let psrr_full = -db(v(vout2))
let zout = abs(v(vout3))
wrdata spectra.dat psrr_light psrr_full zout
.endc
.end
