* ldo_boost

.subckt ldo_boost vin vout fb vref gate ibias_b vss

* bias
* two fingers of 1u/4u: 0.5 uA in, 0.25 uA per finger is the unit of every NMOS copy
XNBIAS ibias_b ibias_b vss vss sg13_hv_nmos w=2u l=4u ng=2
* 20u x 20u cmim, 0.6 pF: droop kick on ibias_b 13 mV, 36 mV without it
XCBN ibias_b vss cap_cmim w=20u l=20u
* one unit: 0.25 uA into the PMOS diode
XNBP bias_p ibias_b vss vss sg13_hv_nmos w=1u l=4u ng=1
* 2u/4u at 0.25 uA: unit of every PMOS source, also the gate bias of the rise common gate
XPBIAS bias_p bias_p vin vin sg13_hv_pmos w=2u l=4u ng=1
* 10u x 10u cmim, 0.15 pF: holds bias_p to vin when the rise source node jumps
* Kept small because 0.25 uA must slew it on a 10 us VIN ramp; 0.6 pF held the slow path off until 9.6 us.
XCBP vin bias_p cap_cmim w=10u l=10u

* droop path
* 26u x 26u cmim, 1.0 pF: droop coupling; 24 x 1 pF acts as 24 pF of one-way Miller
XC1 vout droop_source cap_cmim w=26u l=26u
* two units: 0.5 uA bias of the common gate
XNDS droop_source ibias_b vss vss sg13_hv_nmos w=2u l=4u ng=2
* 10u/0.5u: weak inversion at 0.5 uA, source rests 0.14 V above vss; short for a small drain
XNCG droop_drain ibias_b droop_source vss sg13_hv_nmos w=10u l=0.5u ng=1
* three units, 0.75 uA: dead zone, only the common gate current above 1.5 x its bias flows on
* In the dead zone this source sits in triode and carries just the 0.5 uA bias.
XPDT droop_drain bias_p vin vin sg13_hv_pmos w=6u l=4u ng=3
* 1u/0.5u diode: small gate keeps the droop_drain swing fast
XPD1 droop_drain droop_drain vin vin sg13_hv_pmos w=1u l=0.5u ng=1
* four fingers: x4
XPD2 sink_mirror droop_drain vin vin sg13_hv_pmos w=4u l=0.5u ng=4
* two fingers of 1u/0.5u diode
XND1 sink_mirror sink_mirror vss vss sg13_hv_nmos w=2u l=0.5u ng=2
* twelve fingers: x6, 80 uA peak from gate with Vgs near 0.8 V
XND2 gate sink_mirror vss vss sg13_hv_nmos w=12u l=0.5u ng=12

* rise path
* 32u x 32u cmim, 1.5 pF: release needs more charge than droop (1 mA to 10 uA at ff_hot)
XC2 vout rise_source cap_cmim w=32u l=32u
* two units: 0.5 uA bias of the common gate
XPRS rise_source bias_p vin vin sg13_hv_pmos w=4u l=4u ng=2
* 10u/0.5u: weak inversion at 0.5 uA, source rests 0.2 V below vin
XPCG rise_drain bias_p rise_source vin sg13_hv_pmos w=10u l=0.5u ng=1
* three units, 0.75 uA: dead zone, mirror image of the droop path
XNRT rise_drain ibias_b vss vss sg13_hv_nmos w=3u l=4u ng=3
* 1u/0.5u diode
XNR1 rise_drain rise_drain vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* four fingers: x4
XNR2 source_mirror rise_drain vss vss sg13_hv_nmos w=4u l=0.5u ng=4
* two fingers of 2u/0.5u diode
XPR1 source_mirror source_mirror vin vin sg13_hv_pmos w=4u l=0.5u ng=2
* twelve fingers: x6, 70 uA peak into gate
XPR2 gate source_mirror vin vin sg13_hv_pmos w=24u l=0.5u ng=12
* output sink beside the gate kick: what the kick pushes through Cc into vout is taken back out
* two fingers of 2u/0.5u: x1 of the source diode, a light extra load on source_mirror; the clamp stops it with the kick
XPRV vout_mirror source_mirror vin vin sg13_hv_pmos w=4u l=0.5u ng=2
* two fingers of 1u/0.5u diode
XNVD vout_mirror vout_mirror vss vss sg13_hv_nmos w=2u l=0.5u ng=2
* sixteen fingers: x8, x32 of the rise diode, near half the 70 uA gate kick taken from vout
XNVO vout vout_mirror vss vss sg13_hv_nmos w=16u l=0.5u ng=16

* sourcing clamp at 10 uA pass current
* two 2.5u fingers of the pass array: 1:120 replica on gate
XPREP clamp gate vin vin sg13_hv_pmos w=5u l=0.5u ng=2
* 1u/12u: 83 nA, 10 uA / 120; clamp falls once the replica carries less
XNCR clamp ibias_b vss vss sg13_hv_nmos w=1u l=12u ng=1
* 4u/0.5u: shorts source_mirror to vin, stops rise and slow-high sourcing
XPSH source_mirror clamp vin vin sg13_hv_pmos w=4u l=0.5u ng=2

* slow path, fb low
* three units: 0.75 uA tail
XPTL tail_low bias_p vin vin sg13_hv_pmos w=6u l=4u ng=3
* 28u/2u, 56 um^2: 0.6 mV sigma each, weak inversion at 0.38 uA
XPL1 low_decision fb tail_low tail_low sg13_hv_pmos w=28u l=2u ng=2
XPL2 low_ref vref tail_low tail_low sg13_hv_pmos w=28u l=2u ng=2
* four fingers of 1u/12u diode, 48 um^2, strong inversion for a small ratio error
XNL3 low_ref low_ref vss vss sg13_hv_nmos w=4u l=12u ng=4
* six fingers: 1.5 x the vref side, trips at fb = vref - 19 mV (tt); ratio error 0.6 mV sigma
XNL4 low_decision low_ref vss vss sg13_hv_nmos w=6u l=12u ng=6
* 2u/0.5u switch, driven rail to rail by low_decision
XNLS gate low_decision low_switch vss sg13_hv_nmos w=2u l=0.5u ng=1
* forty units: 10 uA from gate
XNLC low_switch ibias_b vss vss sg13_hv_nmos w=40u l=4u ng=40

* slow path, fb high
* three units: 0.75 uA tail
XPTH tail_high bias_p vin vin sg13_hv_pmos w=6u l=4u ng=3
* 28u/2u, 56 um^2: 0.6 mV sigma each
XPH1 high_ref fb tail_high tail_high sg13_hv_pmos w=28u l=2u ng=2
XPH2 high_decision vref tail_high tail_high sg13_hv_pmos w=28u l=2u ng=2
* four fingers of 1u/12u diode
XNH3 high_ref high_ref vss vss sg13_hv_nmos w=4u l=12u ng=4
* six fingers: trips at fb = vref + 19 mV (tt)
XNH4 high_decision high_ref vss vss sg13_hv_nmos w=6u l=12u ng=6
* 1u/0.5u switch
XNHS source_mirror high_decision high_switch vss sg13_hv_nmos w=1u l=0.5u ng=1
* six units: 1.5 uA, x6 in the rise output mirror gives 9 uA into gate, under the clamp
XNHC high_switch ibias_b vss vss sg13_hv_nmos w=6u l=4u ng=6

* wire loads
* bias lines: 100 um each across the block
XCWBN ibias_b vss cparasitic c=10f
XCWBP bias_p vss cparasitic c=10f
* coupling nodes: 20 um from each cmim to its common gate
XCWDS droop_source vss cparasitic c=3f
XCWRS rise_source vss cparasitic c=3f
* mirror nodes: 40 um to the output devices beside the pass array
XCWDD droop_drain vss cparasitic c=3f
XCWSM sink_mirror vss cparasitic c=5f
XCWRD rise_drain vss cparasitic c=3f
XCWSO source_mirror vss cparasitic c=5f
* clamp node: 30 um from the replica to the shunt
XCWCL clamp vss cparasitic c=3f
* comparator nodes: 20 um each
XCWLD low_decision vss cparasitic c=2f
XCWHD high_decision vss cparasitic c=2f
XCWLR low_ref vss cparasitic c=2f
XCWHR high_ref vss cparasitic c=2f
* output sink mirror: 30 um beside the rise output mirror
XCWVM vout_mirror vss cparasitic c=3f

.ends ldo_boost
