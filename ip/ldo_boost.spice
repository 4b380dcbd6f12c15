* ldo_boost

.subckt ldo_boost vin vout fb vref gate ibias_b vss

* bias
* two fingers of 1u/4u: 0.5 uA in, 0.25 uA per finger is the unit of every NMOS copy
XNBIAS ibias_b ibias_b vss vss sg13_hv_nmos w=2u l=4u ng=2
* 20u x 20u cmim, 0.6 pF: holds ibias_b when the sinks' drains jump
XCBN ibias_b vss cap_cmim w=20u l=20u
* one unit: 0.25 uA into the PMOS diode
XNBP bias_p ibias_b vss vss sg13_hv_nmos w=1u l=4u ng=1
* 2u/4u at 0.25 uA: unit of every PMOS source
XPBIAS bias_p bias_p vin vin sg13_hv_pmos w=2u l=4u ng=1
* 10u x 10u cmim, 0.15 pF: holds bias_p to vin when the rise source node jumps; small, so that 0.25 uA slews it on a 10 us VIN ramp
XCBP bias_p vin cap_cmim w=10u l=10u

* common-gate bias, NMOS side
* one PMOS unit: 0.25 uA into the long diode
XPCN cg_n bias_p vin vin sg13_hv_pmos w=2u l=4u ng=1
* 1u/16u diode: Vgs 0.25 V above the unit's, so the common gates' sources sit 0.1 V clear of their sinks' Vdsat
XNCN cg_n cg_n vss vss sg13_hv_nmos w=1u l=16u ng=1
* 20u x 20u cmim, 0.6 pF: AC ground of the common gates; 0.25 uA ramps it over 2 us once bias_p is up, so the droop path wakes after its dead zone
XCCN cg_n vss cap_cmim w=20u l=20u

* common-gate bias, PMOS side
* one NMOS unit: 0.25 uA out of the long diode
XNCP cg_p ibias_b vss vss sg13_hv_nmos w=1u l=4u ng=1
* 2u/16u diode: Vsg 0.25 V above the unit's, so the rise source sits 0.15 V clear of its source's Vdsat
XPCP cg_p cg_p vin vin sg13_hv_pmos w=2u l=16u ng=1
* 14u x 14u cmim, 0.3 pF: AC ground of the rise common gate
XCCP cg_p vin cap_cmim w=14u l=14u

* droop path
* 26u x 26u cmim, 1.0 pF: droop coupling; 24 x 1 pF acts as 24 pF of one-way Miller
XC1 droop_source vout cap_cmim w=26u l=26u
* two units: 0.5 uA bias of the common gate
XNDS droop_source ibias_b vss vss sg13_hv_nmos w=2u l=4u ng=2
* 10u/0.5u: weak inversion at 0.5 uA; short for a small drain
XNCG droop_drain cg_n droop_source vss sg13_hv_nmos w=10u l=0.5u ng=1
* three units, 0.75 uA: dead zone, only common-gate current above 1.5 x its bias flows on
* In the dead zone this source sits in triode and carries just the 0.5 uA bias.
XPDT droop_drain bias_p vin vin sg13_hv_pmos w=6u l=4u ng=3
* 1u/0.5u diode: small gate keeps the droop_drain swing fast
XPD1 droop_drain droop_drain vin vin sg13_hv_pmos w=1u l=0.5u ng=1
* four fingers: x4
XPD2 sink_mirror droop_drain vin vin sg13_hv_pmos w=4u l=0.5u ng=4
* 1u/0.5u: x1 of the droop diode, gives back to rise_source what a falling vout pulls through C2, so the rise path is armed when the release comes
XPRD rise_source droop_drain vin vin sg13_hv_pmos w=1u l=0.5u ng=1
* two fingers of 1u/0.5u diode
XND1 sink_mirror sink_mirror vss vss sg13_hv_nmos w=2u l=0.5u ng=2
* twelve fingers: x6, 80 uA peak from gate with Vgs near 0.8 V
XND2 gate sink_mirror vss vss sg13_hv_nmos w=12u l=0.5u ng=12

* line path: a falling VIN pulls the gate down with it
* 26u x 26u cmim, 1.0 pF: VIN falling at 0.6 V/us gives 0.6 uA, over the 0.25 uA dead zone
XCL line_source vin cap_cmim w=26u l=26u
* one unit: 0.25 uA bias of the common gate
XNLB line_source ibias_b vss vss sg13_hv_nmos w=1u l=4u ng=1
* 10u/0.5u: weak inversion at 0.25 uA, on the droop path's gate bias
XNLG line_drain cg_n line_source vss sg13_hv_nmos w=10u l=0.5u ng=1
* two units, 0.5 uA: dead zone, only common-gate current above 2 x its bias flows on
* In the dead zone this source sits in triode and carries just the 0.25 uA bias.
XPLZ line_drain bias_p vin vin sg13_hv_pmos w=4u l=4u ng=2
* 1u/0.5u diode, its own: the droop_drain node keeps its small capacitance
XPLD line_drain line_drain vin vin sg13_hv_pmos w=1u l=0.5u ng=1
* four fingers: x4 into the droop path's sink diode, then x6 from gate
XPLM sink_mirror line_drain vin vin sg13_hv_pmos w=4u l=0.5u ng=4

* rise path
* 32u x 32u cmim, 1.5 pF: release needs more charge than droop (1 mA to 10 uA at ff_hot)
XC2 rise_source vout cap_cmim w=32u l=32u
* two units: 0.5 uA bias of the common gate
XPRS rise_source bias_p vin vin sg13_hv_pmos w=4u l=4u ng=2
* 10u/0.5u: weak inversion at 0.5 uA
XPCG rise_drain cg_p rise_source vin sg13_hv_pmos w=10u l=0.5u ng=1
* three units, 0.75 uA: dead zone, mirror image of the droop path
XNRT rise_drain ibias_b vss vss sg13_hv_nmos w=3u l=4u ng=3
* 1u/0.5u diode
XNR1 rise_drain rise_drain vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* four fingers: x4
XNR2 source_mirror rise_drain vss vss sg13_hv_nmos w=4u l=0.5u ng=4
* 1u/0.5u: x1 of the rise diode, takes back from droop_source what a rising vout pushes through C1, so the droop path is armed when the next droop comes
XNDR droop_source rise_drain vss vss sg13_hv_nmos w=1u l=0.5u ng=1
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

* sourcing clamp near 5.5 uA of pass current
* eight 2.5u fingers of the pass array: 1:30 replica on gate
XPREP clamp gate vin vin sg13_hv_pmos w=20u l=0.5u ng=8
* 1u/5u: 0.18 uA, 5.5 uA / 30; clamp falls once the replica carries less
XNCR clamp ibias_b vss vss sg13_hv_nmos w=1u l=5u ng=1
* 2u/5u: 1:10 of the output sink diode, 0.1 uA per uA of sourcing; raises the clamp's threshold while the boost sources, so sourcing tapers off before the gate passes the clamp's level
XNCV clamp vout_mirror vss vss sg13_hv_nmos w=2u l=5u ng=1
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
* forty units on the soft-start diode: 10 uA from gate
XNLC low_switch soft_n vss vss sg13_hv_nmos w=40u l=4u ng=40

* soft start of the fb-low sink
* half unit: 0.125 uA into the soft-start diode and its capacitor
XPSS soft_n bias_p vin vin sg13_hv_pmos w=2u l=8u ng=1
* 1u/8u diode, half unit at the unit's current density: reference of the fb-low sink
XNSS soft_n soft_n vss vss sg13_hv_nmos w=1u l=8u ng=1
* 15u x 15u cmim, 0.34 pF, with the sink's 160 um^2 of gate: 0.125 uA takes about 3 us to reach Vgs, so
* the sink stays off while VOUT first rises after a release of pd and fb trails it
XCSS soft_n vss cap_cmim w=15u l=15u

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
* sink from vout while fb is high: VOUT falls back from a release peak while the clamp leaves the pass near 5.5 uA
* 2u/0.5u switch, driven by high_decision
XNVS vout high_decision vout_switch vss sg13_hv_nmos w=2u l=0.5u ng=1
* ten 2u/2u fingers, the W/L of forty units on a quarter of their gate: 6 to 14 uA from vout
XNVC vout_switch ibias_b vss vss sg13_hv_nmos w=20u l=2u ng=10

* return path after a release: brings the gate back to its light-load level as VOUT falls back
* memory of the fb-high decision
* 1u/0.5u: pulls held_n down while fb is high
XRHA held_n high_decision held_a vss sg13_hv_nmos w=1u l=0.5u ng=1
* four units on ibias_b, about 1 uA: no path in power-down, and outpulls the pull-up
XRHB held_a ibias_b vss vss sg13_hv_nmos w=4u l=4u ng=4
* 0.3u/50u, gate on vss: 0.13 to 0.24 uA, climbs held_n back over about 1.5 us
XRHP held_n vss vin vin sg13_hv_pmos w=0.3u l=50u ng=1
* 10u x 10u cmim, 0.15 pF to VIN: holds held_n at VIN through ramps and steps
XCRH held_n vin cap_cmim w=10u l=10u
* sink bias: fed only while the clamp reads under 5.5 uA and held_n is low, shorted while fb is high
* 2u/0.5u switch from VIN: open once the pass carries the clamp's 5.5 uA
XRBC ret_c clamp vin vin sg13_hv_pmos w=2u l=0.5u ng=1
* 2u/0.5u switch: open once held_n has climbed back
XRBH ret_h held_n ret_c vin sg13_hv_pmos w=2u l=0.5u ng=1
* two units: 0.5 uA into the sink diode
XRBP ret_bias bias_p ret_h vin sg13_hv_pmos w=4u l=4u ng=2
* 1u/1u diode: 9 um^2 with the sink, so ret_bias wakes within 100 ns
XRBD ret_bias ret_bias vss vss sg13_hv_nmos w=1u l=1u ng=1
* 1u/0.5u: shorts ret_bias while fb is high, so the sink waits until VOUT is back near the band
XRBK ret_bias high_decision vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* 1u/0.5u: empties ret_bias as soon as the clamp rises, the diode alone would let it creep down
XRBS ret_bias clamp vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* 1u/0.5u: empties ret_bias once held_n has climbed back
XRBN ret_bias held_n vss vss sg13_hv_nmos w=1u l=0.5u ng=1
* eight fingers of the diode: x8, about 4 uA from gate, slow enough for the clamp to stop it at its 5.5 uA level
XRS3 gate ret_bias vss vss sg13_hv_nmos w=8u l=1u ng=8

.ends ldo_boost
