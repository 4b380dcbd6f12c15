* ldo_ota

.subckt ldo_ota vin inp inn out ibias_n ibias_p ibias_b ready replica vout vss

* bias inputs
* 4u/8u: 1 uA in strong inversion, unit of the NMOS sinks
XMBN ibias_n ibias_n vss vss sg13_hv_nmos w=4u l=8u ng=1
* two units of 16u/2u: 1 uA in weak inversion, Vdsat low for the limiter reference at 1.8 V
XMBP ibias_p ibias_p vin vin sg13_hv_pmos w=32u l=2u ng=4

* fixed tail
* five units: 2.5 uA
XMTF tail ibias_p vin vin sg13_hv_pmos w=80u l=2u ng=10

* adaptive tail
* two units of adapt_p: 5 x I_replica on 160 um^2 of gate, so that adapt_p follows a release
* W/L 10: Vdsat near 0.35 V at 30 uA, inside the 0.7 V the tail leaves at VIN 1.8 V
* L 4u in the whole adaptive path: equal Vds spread in tail and sinks holds the folding branches
XMTA tail adapt_p vin vin sg13_hv_pmos w=40u l=4u ng=4
* one unit diode, fed with 2.5 x I_replica: 240 um^2 of gate on adapt_p in all
XMAD adapt_p adapt_p vin vin sg13_hv_pmos w=20u l=4u ng=2
* 2.5 x the replica diode, a copy of the adaptive folding sinks
XMAF adapt_p replica_n vss vss sg13_hv_nmos w=100u l=4u ng=5

* input pair, n-well on tail
* W/L 350: gm 35 uS at the 2.5 uA tail, 202 uS at ff_hot with the 24 uA tail
XM1 fold_left inp tail tail sg13_hv_pmos w=350u l=1u ng=14
XM2 fold_right inn tail tail sg13_hv_pmos w=350u l=1u ng=14

* fixed folding sinks
* four units: 4 uA, Vov 0.21 V, 128 um^2 for 0.6 mV sigma
XMSFL fold_left ibias_n vss vss sg13_hv_nmos w=16u l=8u ng=2
XMSFR fold_right ibias_n vss vss sg13_hv_nmos w=16u l=8u ng=2

* adaptive folding sinks
* 2.5 x the replica diode: half the adaptive tail increment into each side
XMSAL fold_left replica_n vss vss sg13_hv_nmos w=100u l=4u ng=5
XMSAR fold_right replica_n vss vss sg13_hv_nmos w=100u l=4u ng=5

* NMOS cascodes
* W/L 10: weak inversion at 2.75 uA, Vdsat near 0.1 V for the low out swing
XMCNL mirror_gate casc_n fold_left vss sg13_hv_nmos w=10u l=1u ng=1
XMCNR out casc_n fold_right vss sg13_hv_nmos w=10u l=1u ng=1

* PMOS mirror load
* A plain mirror: the gate rests 0.32 V under VIN with no load at ff_hot, no room for a cascode.
* 60u/3u: 180 um^2 for 0.35 mV sigma, Vdsat near 0.15 V at 2.75 uA
XMLL mirror_gate mirror_gate vin vin sg13_hv_pmos w=60u l=3u ng=4
XMLR out mirror_gate vin vin sg13_hv_pmos w=60u l=3u ng=4

* NMOS cascode bias
* one unit: 0.5 uA
XMGNS casc_n ibias_p vin vin sg13_hv_pmos w=16u l=2u ng=2
* W/L 1/25: Vgs 0.3 V above the cascode's, sets the folding nodes near 0.35 V
XMGN casc_n casc_n vss vss sg13_hv_nmos w=0.3u l=7.5u ng=1

* boost bias output
* one unit: 0.5 uA out of ibias_b
XMBB ibias_b ibias_p vin vin sg13_hv_pmos w=16u l=2u ng=2

* power-down hold
* 2u/0.5u: outdrives the 3 uA of the folding branch by far, pulls out to vin
XMRDY out ready vin vin sg13_hv_pmos w=2u l=0.5u ng=1

* release clamp on vout
* When ready releases the gate, it falls about 0.7 V before the pass device conducts and Cc
* couples that onto vout, which nothing holds at 0 V. The clamp holds it there.
* one unit: 0.5 uA from ibias_p, the first bias line up after pd (ibias_n at tt and ibias_b
* at ss_cold are still rising when the gate falls)
XMCRS clamp_ref ibias_p vin vin sg13_hv_pmos w=16u l=2u ng=2
* 1u/2u diode: small gate, within 5% of its level before the gate starts to fall at every corner
XMCRD clamp_ref clamp_ref vss vss sg13_hv_nmos w=1u l=2u ng=1
* follower from vin, six fingers of 4u/2u: 24 x the diode, 12 uA into vout at VOUT 0 and more
* below; off in regulation (Vgs -0.4 V at ss_cold, -0.6 V at ff_hot, threshold raised by the
* 1.2 V source) and with no bias in power-down
XMCL vin clamp_ref vout vss sg13_hv_nmos w=24u l=2u ng=6

* replica drain held at vout
* diode from vout, n-well on vout: gate one Vsg below vout
XMRD replica_gate replica_gate vout vout sg13_hv_pmos w=3u l=1u ng=1
* 1:8 copy of the replica diode: the 1:5.3 diode runs near the cascode's current density
XMRDS replica_gate replica_n vss vss sg13_hv_nmos w=5u l=4u ng=1
* 0.3u/30u, 1:50 of the ibias_n unit: 20 nA keeps the diode on when the replica is starved
XMRDF replica_gate ibias_n vss vss sg13_hv_nmos w=0.3u l=30u ng=1
* cascode 5.3 x the diode, n-well on replica: within 40 mV of the diode's Vsg from 10 uA to 1 mA
XMRC replica_sense replica_gate replica replica sg13_hv_pmos w=16u l=1u ng=1

* replica current limiter
* in triode below the clamp; limits I_replica to 5.5 uA, tail to 30 uA; W/L 80 lowers limit_gate
XMLIM replica_sense limit_gate replica_n vss sg13_hv_nmos w=80u l=1u ng=8
* replica diode 40u/4u, W/L 10: moderate inversion at 4 uA
XMRN replica_n replica_n vss vss sg13_hv_nmos w=40u l=4u ng=2
* limiter reference: 1 uA in 1/5.5 copies of the limiter and the replica diode
XMLS limit_gate ibias_p vin vin sg13_hv_pmos w=32u l=2u ng=4
XMLT limit_gate limit_gate limit_mid vss sg13_hv_nmos w=14.5u l=1u ng=2
XMLB limit_mid limit_mid vss vss sg13_hv_nmos w=7.2u l=4u ng=1

.ends ldo_ota
