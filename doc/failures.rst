Design failures
===============

Each failure met while the regulator was built, with its cause and the fix
that is now in the design. Attempts at a row that is still unmet are listed
under the row's name.

Bias start-up starved the mirror
--------------------------------
The first start-up device of ``ldo_bias`` was an NMOS that pulled the mirror
gate down. At ss_cold it starved the follower, so the loop stayed in start-up
until VIN reached 1.8 V. The start-up device is now a PMOS that lifts the
follower's gate, with the 600 kOhm resistor bounding its push. It was
switched off by ``ready``; it is now switched off by the conduction
detector's own node ``started`` (see Brown-out return overshoot).

False ready at low VIN
----------------------
The first conduction detector compared an NMOS copy of the mirror current
with a weak PMOS pull-up. At ss_cold ``ready`` went high at VIN 0.7 to 1.1 V,
before the mirror conducted. The detector now compares a PMOS copy of the
mirror against a fixed long NMOS sink, which only a conducting mirror can
overcome. ``ready`` comes from the regulation detector described under
Brown-out return overshoot, and waits for this detector too (see Power-up
after a short loss of VIN).

Folding branches thinned by the adaptive path
---------------------------------------------
With L 2 um in the adaptive tail and sinks, the drain-voltage spread made the
adaptive tail 5.2 to 5.3 times the replica current instead of 5, so the
folding branches fell to 1.8 to 2.0 uA at 1 mA and moved with VIN. The whole
adaptive path now uses L 4 um, and the branches hold 2.3 to 2.5 uA (run:
``regulation`` at tt, ``fold_min_ua``).

Loop bench settled in a latched state
-------------------------------------
The first loop bench closed the loop at DC through a 1 GH inductor and drove
the test signal through a 1 F capacitor. The operating point did not
converge, and ngspice's fallback transient left the bias mirror off and VOUT
at VIN, so the AC run measured a dead circuit. The bench now breaks the loop
with a series voltage source (sense follows vout at DC), which converges
directly at every corner, and it prints ``vout_op_v`` so that a wrong
operating point fails the row ``loop_operating_point``.

Start-up measure blind to a mis-wired start-up gate
---------------------------------------------------
The first ``biasstart`` bench computed the start-up current from a copy of
the device whose gate it tied to ``ready`` in the bench. A start-up device
with its gate on vss (it never turns off) still read under 1%. The bench now
reads the start-up and mirror devices' own drain currents, and the planted
fault ``startup_never_off`` reads 88% at tt (the sign-off's fault check of
the current design).

Boost bias kicked by the droop path
-----------------------------------
The droop path's coupling capacitor jumps the common-gate source node, and
through the gate capacitance the first boost moved ``ibias_b`` by 36 mV on a
1 mA step. Decoupling of 0.6 pF on ``ibias_b`` holds it within 13 mV.

Sourcing clamp fooled by Rz
---------------------------
The first clamp that stops the boost from sourcing into the gate had an RC
filter. Because Rz isolates the fast kick from Cc for about 40 ns, the gate
overshoots and then sags back, and the slow clamp let the rise path drive the
gate 115 mV past the 10 uA level. The filter was removed and the shunt
widened, so sourcing now stops within about 100 ns.

Power-up peak at ff_hot
-----------------------
With the boost joined, a 10 us VIN ramp at ff_hot and 10 uA peaked at
1.344 V (row ``powerup_peak``, limit 1.32 V), although the boost's own harness
with ideal bias read 1.278 V. The boost's PMOS bias line carried 0.6 pF of
decoupling to VIN, which its 0.25 uA unit current slews only slowly once the
real bias arrives during the ramp, so every PMOS source of the boost (and the
slow path's comparators with them) stayed off until 9.6 us. Two changes that
did not help were tried first and dropped: a fixed OTA tail of 3.5 uA in place
of 2.5 uA (peak 1.347 V, and the light-load phase margin fell to 54 deg at
ff_hot) and comparator tails of 3 uA in place of 0.75 uA (peak 1.345 V). The
decoupling is now 0.15 pF, and the peak is 1.307 V.

Timestep too small in the regulation bench
------------------------------------------
Three to five of the 90 mismatch runs of ``regulation`` stopped with
'timestep too small' at node vin just after start-up, at random samples. The
supply node had only 0.5 Ohm and device capacitance, a time constant of a few
picoseconds. The benches now give the supply 100 pF of pad and bond
capacitance, and every sample runs.

Release recovery and burst release peak
---------------------------------------
After a 1 mA to 50 uA release, VOUT peaked at 1.29 to 1.31 V, dipped to about
1.10 V and settled slowly: 1059 ns at ss_cold, 1141 ns at tt and 1410 ns at
ff_hot (row ``release_recovery``, limit 1000 ns). The cause was the OTA's
adaptive tail. Its ten-unit gate (800 um^2) on a diode fed with
0.5 x I_replica followed the replica only slowly once the pass device turned
off, so the tail stayed near 20 uA for about 1 us while the adaptive folding
sinks had already turned off. The folding nodes rose to the tail (1.4 V at
ff_hot), so the OTA had no gain and held the gate off. The tail's 350 mV swing
coupled into fb, and this was the false fb seen before. The adaptive tail is
now two units on a diode fed with 2.5 x I_replica, the same 5 x I_replica on
a fifth of the gate. Recovery is 582 ns at ss_cold, 254 ns at tt and 266 ns
at ff_hot.

A release from 1 mA to 10 uA peaked at 1.329 V at ff_hot (row ``burst_peak``,
limit 1.32 V). The rise path's kick into the gate also flows through Cc into
vout, and at 10 uA of load nothing takes it out. A sink from vout now mirrors
the kick (x32 of the rise diode, through its own PMOS copy and NMOS diode),
and the clamp stops it together with the kick. The peak is 1.291 V at
ss_cold, 1.300 V at tt and 1.312 V at ff_hot. Release recovery with the sink
is 260 ns at ss_cold, 373 ns at tt and 428 ns at ff_hot.

Earlier attempts, not kept:

1. Feed-forward capacitor across the upper divider half raised from 1 pF to
   3.2 pF: 847 ns at tt, but 2000 ns (no settling in the window) at ff_hot.
2. Input pair n-well on VIN instead of the tail: 947 ns at ss_cold, 1053 ns
   at tt and 1292 ns at ff_hot. It gave up tail headroom at ss_cold for a
   gain that did not meet the row.
3. fb low-pass filtered (250 ns) before the slow path, in the boost's block
   harness: 1.55 us, because the lag turned into ping-pong between the two
   slow paths.
4. Rise-path capacitor raised from 1.5 pF to 1.7 pF: the peak did not fall.
   The common gate's weak-inversion bias, not C2, sets how quickly it
   detects the release.
5. Sinks from vout in the boost: 40 uA switched by the slow high path's
   decision, and x16 of the rise diode taken directly from rise_drain. At
   ff_hot the release peak rose to 1.323 V (1.311 V before) and the burst
   peak at 50 uA to 1.323 V, and recovery stayed at 1409 ns. The 16 um of
   gate on rise_drain delayed the rise detector by about 5 ns. The
   high-path sink acts on the same false fb, so it only steepened the dip.

Output dip at the release of pd
-------------------------------
At the release of pd the OTA pulls the gate 0.7 V down from VIN before the
pass device conducts, and Cc couples that onto the output, which nothing
holds at 0 V: -0.051 V at ss_cold, -0.031 V at tt (row
``load_compliance_function``, limit -0.05 V). An NMOS follower from VIN in
``ldo_ota`` now holds vout, its gate on a diode fed 0.5 uA from ibias_p: about
12 uA at VOUT 0 V, off in regulation, unbiased in power-down. Its gate first
sat on ibias_n, which at tt still rises when the gate falls (-0.031 V, not
kept); ibias_b is later still at ss_cold. VOUT now stays at or above 0 V at
the release; the quiescent current rises by 0.5 uA.

Bias loop oscillating after a release of pd
-------------------------------------------
The crossings of the ranges (``make crossings``) found the function bench at
ff, 2.4 V, 105 C with rppd and cmim at their high-value corner reading VOUT
1.10 to 1.14 V. The Vgs/R core of ``ldo_bias`` oscillated after pd was
released with VIN already up: the current swung from near 0 to 6.6 uA, and
each dip let ``ready`` fall and the start-up device kick the loop again. The
M1-M2 loop had its two poles, at follower_gate (about 60 fF) and at
resistor_top (about 0.4 pF of gates), too close. A 0.5 pF cmim on
follower_gate now makes that node the dominant pole. The new ``biasrelease``
bench releases pd with VIN up and holds the settled ripple of the core
current and any fall of ``ready`` (rows ``bias_release_settled``,
``bias_release_ready``); without the capacitor it read 780% ripple at that
crossing.

Loop bench at light load read an unsettled operating point
----------------------------------------------------------
At 10 uA the DC iteration of the ``loop`` and ``psrr`` benches does not
converge, and ngspice's fallback ran a transient of only 10 us: the adaptive
tail's diode and its feed did not balance (0.4 pA against 22 nA at tt), and
at the crossing ff, 2.4 V, 105 C with high-value rppd and cmim the bench read
a phase margin of -97 deg around VOUT 1.144 V. Both benches now set the
fallback to a 300 us transient starting with 10 ns steps. Phase margin at
10 uA and tt reads 58.9 deg with it (60.5 deg before). A fallback with supply
ramping after failed gmin stepping left the AC run with no loop gain
(-308 dB), and a 100 ns first step stopped with 'timestep too small' at one
crossing; neither is used.

Brown-out return overshoot (row brownout_peak), fixed
-----------------------------------------------------
The ``brownout`` bench printed its highest VOUT, but no row held it until the
crossings were read: on the return from the 1.15 V dip (10 us back to VIN)
VOUT peaks at 1.489 V at ss_cold, 1.387 V at tt and 1.320 V at ff_hot
(limit 1.32 V, the power-up ceiling). ``ready`` stays high through the dip
while the bias collapses, so the OTA is unbiased, the gate is not held, and
VOUT follows VIN up. The same detector also gives ``ready`` at VIN 0.85 V on
a 1 ms ramp at ss_cold, while M1 carries femtoamps: the mirror carries
start-up current before the Vgs/R loop regulates, and the copy beats the
fixed sink, whose gate drive collapses at low VIN. Attempts:

1. Detector fed from a copy of M1 (which conducts only once the loop
   regulates) through a PMOS diode, 1:1 and then 1:10 with the output x20:
   ``ready`` at VIN 1.49 V on the 1 ms ramp at ss_cold, but at 8.93 us and
   10.06 us on the 10 us ramp (VIN 1.61 and 1.8 V, row ``ready_by_1v6``
   needs 1.6 V), and at the crossing ff, 2.4 V, 105 C with high-value rppd
   the reference fell into a relaxation oscillation after a release of pd:
   each dip of M1's current dropped ``ready`` and switched the start-up
   device on again (``biasrelease``: 2193% ripple). Not kept.

Fix: the mirror detector now drives an internal node, ``started``, which
alone switches the start-up device, so start-up no longer waits on
``ready`` and cannot relax against it. ``ready`` comes from a second
detector: a copy of M1 (10u/2u) must outrun a 1:10 copy of M3, in series
with a supply check, a long PMOS (0.3u/25u) with Vsg = VIN, near its zero
temperature coefficient at 0.1 uA, against a tenth of the mirror. The check
is needed because at ff_hot the bias loop already regulates from VIN
1.05 V, below the 1.15 V of the dip. ``ready`` now falls in the dip at
every corner, at VIN 1.482 V at ss_cold, 1.288 V at tt and 1.202 V at
ff_hot (``brownout`` of the same run, rerun by hand with ``ready`` probed). Whole sign-off run of this tree: brown-out peak 1.231 V at
ss_cold, 1.251 V at tt, 1.268 V at ff_hot; ``ready`` on the 10 us ramp at
VIN 1.555 V at ss_cold (limit 1.6 V); ``biasrelease`` ripple 0% at every
corner. On the 1 ms ramp ``ready`` rises at VIN 1.52, 1.37 and 1.28 V at
ss_cold, tt and ff_hot (``biasstart``'s ``ready_us`` in the same run, 845,
651 and 535 us into the ramp). Left
over: at the crossing ff, 2.4 V, 105 C with slow passives ``ready`` falls
only at VIN 1.150 V, 0.4 us after VIN reaches the bottom of the dip
(``brownout`` at that crossing, rerun by hand with ``ready`` probed; VOUT
peak 1.273 V there), so that crossing has no margin on the dip level.

OTA loads at the edge of saturation
-----------------------------------
The OTA's PMOS loads sat under a low-voltage cascode mirror whose bias held
their Vsd near 0.13 V, while their Vdsat is about 0.15 V: the new
``headroom`` bench (slow load sweep from 0 to 1 mA) read 15 mV over Vdsat at
tt. With no load at ff_hot the gate rests only 0.32 V under VIN, which leaves
no room for a load and a cascode with 50 mV each. The output side is now a
plain mirror (XMLL diode, XMLR output), which keeps 175 mV or more over Vdsat
at every corner. The OTA's output resistance falls to that of one PMOS, and
the DC loop gain at 10 uA reads 91 dB at ff_hot (``loop``); the phase margin
at 10 uA is unchanged (58.0, 60.0 and 59.0 deg at tt, ss_cold and ff_hot).

Limiter reference without headroom at 1.8 V
-------------------------------------------
The replica limiter's reference source XMLS feeds a stack of two NMOS
diodes, about 1.67 V at ss_cold, so at VIN 1.8 V it kept 12 mV over Vdsat
(``headroom`` at ss_cold). The PMOS bias units of the OTA are now four times
as wide at the same length (16u/2u for 0.5 uA), in weak inversion, and the
limiter and its copy in the stack are twice as wide, which lowers the stack.
XMLS now keeps 64 mV at ss_cold.

Replica drain held by a diode that could starve
-----------------------------------------------
The PMOS diode that sets the gate of the replica's holding cascode ran on a
fixed 0.5 uA, fifty times the cascode's current density at 10 uA, so the
replica's drain sat 207 mV below vout at tt (``headroom``). Feeding the
diode a 1:8 copy of the replica current alone, at the cascode's density,
gave a second stable state at ss_cold and 10 uA: the cascode's gate stayed
near vout, the cascode passed 4 nA of the replica's 62 nA, the replica's
drain rose to VIN (598 mV from vout) and the copy carried 19 pA. A 20 nA
sink from ibias_n (XMRDF) beside the copy now keeps the diode on, and the
diode is 1:5.3 of the cascode so that the trickle costs little at light
load: the drain sits 20 to 38 mV from vout at 10 uA and 1 mA over the three
corners and VIN 1.8 to 2.4 V (``headroom`` in the operating-point
configuration).

Loop bench slow on the extracted core
-------------------------------------
With the extracted core in place, one ``loop`` run at 10 uA and tt took more
than 15 minutes. ngspice spent most of it in the DC iteration, gmin stepping
and source stepping (7,700 iterations on the larger matrix), which fail on
the bias loop as they did on the schematic, and then ran the 300 us
transient that gives the operating point in 10 ns steps. The ``loop`` and
``psrr`` benches now skip the three DC attempts and take the operating point
from a 150 us transient in steps of 50 ns at most (``optran 0 0 0 50n 150u
0``): a run of both loads takes 51 s at tt, and VOUT at the operating point
reads 1.2002 V at tt and ss_cold and 1.2009 V at ff_hot (10 uA).

OTA's order of start-up at the release of pd
--------------------------------------------
At the release of pd the start-up device drives M1's gate to 0.84 V against
0.68 V for about 0.5 us, and XMOP copies that surge out of the OTA's PMOS
diode, so ``ibias_p`` came up at once, ahead of ``ibias_n``: the OTA's tail
ran before its folding sinks, ``ibias_b`` overshot to 1.04 to 1.09 V, and fb
stood more than 50 mV off vout/2 for 2.25, 2.28 and 1.60 us at
sf_cold_high_vin, fs_cold_high_vin and ff_hot (probe copies of ``enable`` at
10 uA). XMPH in ``ldo_bias`` now holds ``ibias_p`` within 40 mV of VIN until
``started`` rises. ``ibias_b`` then peaks at its settled level (0.79, 0.74
and 0.59 V), the folding nodes stay at or under 0.49 V, and fb is off by more
than 50 mV for 0.28, 0.31 and 0 us. Without the overshoot the boost's soft
start runs its full 3 us, so enable settling rises (8.8, 9.9 and 8.0 us at
tt, ss_cold and ff_hot, 8.9 and 9.5 us at the two cold crossings; limit
20 us). At sf_cold and fs_cold ``started`` still drops once for about 50 ns,
1.2 us after the release, as it did before; XMPH then holds ``ibias_p``
again for that time.

Overshoot when pd is released with VIN up (rows enable_peak, enable_settle)
---------------------------------------------------------------------------
With VIN settled and pd released, VOUT peaked at 1.612 V at
sf_cold_high_vin and 1.504 V at fs_cold_high_vin with 10 uA, 1.546 and
1.506 V with 1 mA, and 1.325 V at ff_hot with 10 uA (limit 1.32 V; runs:
``enable`` at the seven corners, drawn core, boost as before). Seen in
``enable`` at sf_cold_high_vin on the schematic core before it was drawn:
for about 1.5 us after the release the OTA has no gain: its tail sources come up
before its folding sinks, so the folding nodes sit at VIN, and fb, held by
the input pair's gate capacitance to that tail, reads nothing like vout/2
(0.52 to 0.58 V while VOUT rose from 0.6 to 1.6 V). In that time the boost
alone moved the gate. Its fb-low sink, 40 units on ``ibias_b``, drew 72 uA
while ``ibias_b`` overshot to 1.04 V, and 10 to 30 uA after it, until fb
finally crossed vref + 19 mV; the droop path also fired once (55 uA for
200 ns), because its common gate conducted on ``ibias_b`` before its PMOS
dead-zone source had its bias. With the fb-low sink taken out alone the
peak at sf_cold_high_vin fell to 1.201 V (run: ``enable``, schematic core
before it was drawn). Fix: the fb-low sink now mirrors a soft-start diode
of its own, a half-unit diode fed 0.125 uA from ``bias_p`` with 0.34 pF, so
it takes about 3 us to turn on after the bias wakes, while the OTA alone
pulls VOUT up at about 0.4 V/us; and the droop path's common gate sits on a
node of its own that 0.25 uA ramps over 0.6 pF, so it wakes after its dead
zone. Enable peak is now 1.200 to 1.216 V at the four mixed corners and
1.204 to 1.213 V at tt, ss_cold and ff_hot; the enable settling is 4.0 to
9.4 us (runs: ``enable``, drawn core, this boost). The soft start also
delays the fb-low sink on the 10 us power-up ramp: power-up settling rises
from 12.9 to 16.3 us at ss_cold, 10 uA (limit 20 us; ``powerup`` of the
same runs).

Attempts not kept (``enable`` at sf_cold_high_vin, 10 uA unless named;
schematic core before it was drawn):

1. fb-low sink on ``ibias_b`` through 1, 2 and 4 MOhm with 1 pF (ideal
   parts, to size the delay): peak 1.214, 1.203 and 1.201 V; 1.254, 1.229
   and 1.224 V at 1 mA. It showed that a delay near 2 us is enough; a
   resistor of megohms is not kept.
2. Soft-start diode without the 0.34 pF, the sink's own gate as its only
   capacitance: 1.210 V there, but 1.306 V at ff_hot, 10 uA.
3. The same with a full unit (0.25 uA) into a full-unit diode: 1.333 V, and
   1.404 V at fs_cold_high_vin.
4. 0.15 pF in place of 0.34 pF: 1.233 V at fs_cold_high_vin, 1 mA, and
   power-up settling 15.4 us at ss_cold against 16.0 us: too little margin
   on the peak for 0.6 us of settling.

VOUT falls 230 to 270 mV on a fast line step (rows line_step_rise, line_step_fall)
-----------------------------------------------------------------------------------
With VIN stepped 1.8 to 2.4 V and back in 1 us at 1 mA, VOUT fell 235, 226
and 268 mV at tt, ss_cold and ff_hot on the falling edge (limit 200 mV;
runs: ``linestep``, drawn core, boost as before). The gate is held by Cc
to vout, so it does not follow a falling VIN, and the pass device starves
until the droop path sees VOUT fall. Fix: a line path in the boost, a
1 pF capacitor from VIN into a second NMOS common gate with its own dead
zone (0.25 uA bias against 0.5 uA), whose diode feeds the droop path's sink
diode x4, so that a VIN fall faster than about 0.25 V/us pulls the gate down
through the same x6 output. The fall is now 97, 80 and 132 mV at worst (tt,
ss_cold and ff_hot); the rise is unchanged at 107, 89 and 132 mV (runs:
``linestep``, drawn core, this boost). Small-signal the path sits in its dead
zone: PSRR and phase margin are unchanged to 0.05 dB and 0.05 deg.

Attempts not kept (``linestep`` at ff_hot; ``loadstep`` at tt, ss_cold,
ff_hot; schematic core before it was drawn):

1. Capacitor from VIN straight onto the droop path's common-gate source:
   0.34, 0.66 and 1.0 pF gave a fall of 224, 166 and 109 mV at 1 mA, but
   with 1.0 pF the load-step undershoot rose from 121 to 168 mV at tt and
   from 135 to 188 mV at ff_hot, because the capacitor to VIN takes part of
   the droop current away from the common gate.
2. A second common gate with its drain on the droop path's own diode
   (dead-zone source raised to four units): fall 105 mV at ff_hot, 1 mA,
   but undershoot 130, 120 and 144 mV against 121, 110 and 135 mV, from the
   larger drain node; with a 2u/0.5u common gate still 123, 112 and 137 mV.

VOUT sags after a release to 10 uA (rows release_sag, release_recovery_light)
-------------------------------------------------------------------------------
After a 1 mA to 10 uA release VOUT peaked at 1.30 V, fell to 1.167, 1.166 and
1.163 V at tt, ss_cold and ff_hot and stayed near 1.18 V, so it took 1772,
1767 and 1848 ns to stay within 2% (limit 1000 ns; runs: ``release``, drawn
core, boost as before). After the rise path's kick the fb-high slow path
still sources 9 uA into the gate while VOUT is above vref + 19 mV, and the
sourcing clamp, whose node the 83 nA reference discharges over 100 to
200 ns, stops it only after the pass current has fallen to 2 to 5 uA,
against the 16 to 19 uA that 10 uA of load and the divider need; the OTA
at light load then brings the gate back over about 1 us. Fix: a 1:40 copy
of the output sink diode (which carries the boost's sourcing current)
discharges the clamp node beside the 83 nA reference, so the clamp's
threshold rises while the boost sources and the sourcing tapers off before
the gate passes the 10 uA level. Lowest VOUT is now 1.178 V at all three
corners and recovery 802, 789 and 734 ns (runs: ``release``, drawn core,
this boost); at 50 uA recovery is 322, 265 and 373 ns against 340, 246 and
387 ns.

Attempts not kept (``release`` at 10 uA; schematic core before it was
drawn):

1. A faster clamp, replica 1:20 (30 um) against two units: lowest VOUT
   1.181 V, recovery 690 to 811 ns, but the light-load phase margin fell
   from 58.1 to 57.2 deg at tt (60.0 to 59.1 at ss_cold), from the replica's
   gate on the pass gate. Replica 1:40 against one unit: recovery 1467 ns at
   ff_hot, where VOUT sagged to 1.1767 V, just outside the 2% band.
2. Clamp threshold raised to 15 and 20 uA (1:30 replica): lowest VOUT 1.178
   to 1.188 V, recovery 850 to 985 ns, because VOUT then leaves the peak
   more slowly.
3. fb-high sink halved (three units): 1.174 V and 1582 to 1647 ns.
4. A 0.006 to 0.1 pF capacitor on the fb-high decision, to delay the slow
   path after the kick: 1.181 to 1.187 V and 760 ns with 0.1 pF, but the
   line-step rise at ff_hot, 10 uA went from 134 to 201 mV (168 mV with
   0.04 pF); with 0.006 pF recovery was 1534 to 1724 ns again.

Boost bias devices at the edge of saturation
--------------------------------------------
The droop path's bias sink XNDS sat in triode (Vds - Vdsat -26 to -29 mV
at tt, ss_cold and ff_hot) and the rise path's bias source XPRS had 7 to
13 mV, because each common gate shared its gate with the unit diode, so its
source sat only 0.14 to 0.18 V from the rail. Each common gate now has a
diode of its own, 1u/16u (NMOS) and 2u/16u (PMOS) at 0.25 uA, 0.25 V above
the unit's: XNDS keeps 111 to 122 mV, XPRS 147 to 167 mV and the line path's
sink 126 to 146 mV, settled at 0, 10 uA and 1 mA at the three corners
(operating points from a settled transient of the regulator with the drawn
core).

Undershoot stretch goal (row undershoot_stretch), attempts
----------------------------------------------------------
Undershoot on the 50 uA to 1 mA step is 118.6, 107.4 and 132.6 mV at tt,
ss_cold and ff_hot with the boost above (stretch 120 mV). Three attempts on
the droop path, each from that boost (runs: ``loadstep``, drawn core):

1. Droop capacitor 1.0 to 1.3 pF (30u x 30u): 115.3, 104.0 and 129.5 mV;
   recovery 356.7, 319.3 and 370.2 ns against 337.6, 311.7 and 378.9 ns.
   Misses at ff_hot and slows recovery; not kept.
2. Droop output x6 to x8 (XND2 sixteen fingers): 117.8, 106.6 and
   131.1 mV; recovery 352.7, 319.4 and 373.6 ns. Misses at ff_hot; not
   kept.
3. Common-gate bias doubled to 1 uA (XNDS four units) with the dead-zone
   source at five units, the same 0.25 uA dead zone: 107.6, 98.9 and
   118.3 mV, met at all three. Burst drops fall by up to 38 mV, but
   load-step recovery rises by 7, 3 and 1 ns (344.5, 314.8 and 379.6 ns),
   three burst cases rise by 2 to 3 mV (at most 116.8 mV against 114.9 mV),
   the line step moves by under 1 mV, and the bias current rises by
   0.5 uA (not run on the quiescent bench). Not kept, because rows other than the stretch get worse by those
   amounts.

Side effects of the boost changes above
---------------------------------------
From the same runs (drawn core, boost before and after): the load-step
recovery rises from 373.4 to 378.9 ns at ff_hot (331 to 338 ns at tt); the
release recovery at 50 uA from 246.8 to 266.8 ns at ss_cold, from the fb-low
sink on its own diode (240.6 ns with it back on ``ibias_b``), while it falls
at tt and ff_hot (339 to 321 and 389 to 373 ns); power-up settling rises
from 12.9 to 16.3 us at ss_cold, 10 uA, from the soft start; and the VIN
current with pd high after operation rises from 0.108 to 0.149 uA at
ff_hot, from the 3.5 more PMOS units on ``bias_p``, which leak in
power-down. Every other row of the regulator's benches stays or improves.

Light-load release recovery at the crossings, attempts
------------------------------------------------------
After a 1 mA release to 10 uA, VOUT returns within 2% in 1801, 1779, 1681,
1386 and 1205 ns at sf_hot_low_vin, fs_hot_low_vin, ff_hot_low_vin,
ss_cold_fast_passives and ff_hot_slow_passives, and its lowest point is
1.173, 1.173, 1.175, 1.161 and 1.191 V (runs: ``release`` at 10 uA, drawn
core). At ss_cold_fast_passives the clamp has already stopped the boost's
sourcing 200 ns after the release; the gate still ends 95 mV above its
light-load level because the OTA itself drives it up while VOUT is above
1.2 V, and at 10 uA the OTA takes about 1 us to bring it back, so VOUT sags
below the 2% band (and to 1 mV above the 1.16 V floor of ``release_sag``).
The boost's clamp cannot reach this part of the overshoot. Attempts, same
runs:

1. Clamp taper doubled (1:20 of the output sink diode, 1u/5u): 1879, 902,
   878, 1454 and 1423 ns; 899 ns at tt.
2. The same with the clamp's replica at 1:20 against two units: 1846, 858,
   828, 1399 and 1305 ns, lowest VOUT 1.157 V at ss_cold_fast_passives, with
   the 0.9 deg loss of light-load phase margin that this replica costs.

Neither is kept. The sag is set by how fast the loop at 10 uA brings the
gate back after the OTA has turned the pass device off; a fix belongs with
the OTA's light-load slewing or with a return path that stops the gate at
the light-load level while VOUT is still high.

3. Fixed, in the boost. At ff_hot_slow_passives the clamp leaves the pass
   device at 8 to 10 uA, so VOUT fell from its peak at only 0.07 V/us; at
   the other four crossings the gate stood 85 to 90 mV above its light-load
   level when VOUT came back into the band. The boost now sinks 6 to 14 uA
   from vout while fb is high (XNVS, XNVC), and a return path sinks about
   4 uA from the gate (XRS3) for about 1.5 us after fb leaves its high band,
   only while the clamp reads under 10 uA of pass current (memory node
   ``held_n``, bias ``ret_bias``). Recovery after a release to 10 uA: 599,
   569, 555, 341 and 844 ns at sf_hot_low_vin, fs_hot_low_vin,
   ff_hot_low_vin, ss_cold_fast_passives and ff_hot_slow_passives, and 555,
   478 and 551 ns at tt, ss_cold and ff_hot; peak 1.3174 V and lowest VOUT
   1.1826 V at worst (runs: ``release`` at 10 uA, drawn core, one corner a
   run). The three new gates on ``high_decision`` delay the fb-high decision
   by about 15 ns: the line-step rise grows by up to 5 mV (112.1, 93.9 and
   137.0 mV at tt, ss_cold and ff_hot). VOUT is 8 mV lower when 1 mA returns
   1 us after a 10 uA release at ff_hot, so the burst drop there grows from
   144 to 153 mV, and the release recovery of ``loadstep`` at ss_cold from
   267 to 294 ns. Steps on the way, not kept (``release`` at 10 uA, the five
   crossings in the order above):

   a. The return path alone, 10 uA through PMOS switches in series from the
      gate: 805, 758, 729, 1303 and 1160 ns; the switches barely conduct
      from a gate at 1.1 to 1.2 V with VIN at 1.8 V and -40 C.
   b. The switches in the bias feed from VIN: 1538, 736, 519 and 1104 ns
      (fs_hot_low_vin not run); at sf_hot_low_vin VOUT rebounds to 1.229 V,
      because the 10 uA sink drives the gate past the 10 uA level before the
      clamp rises.
   c. The vout sink on forty 1u/4u units and a 4 uA return: 578, 548, 535,
      333 and 809 ns, and 534, 857 and 532 ns at tt, ss_cold and ff_hot;
      not kept for its 160 um^2 more gate on ``ibias_b``.
   d. The gates on ``high_decision`` cut to 0.3 um: line-step rise at tt
      108.6 to 110.0 mV, but 875 to 958 ns at ff_hot_slow_passives.

Model: the boost's detectors fitted with one lag
------------------------------------------------
The first detector model was the coupling capacitor into an exponential
common gate, a dead zone and one lag. Fitted to the five droop ramps
(0.5 to 8 mV/ns) of the boost's fit deck over 450 ns, it ran to the ends of
its ranges (lag 30 ns, slope factor 0.02 V) and missed the gate current by
5.5 to 7.7 uA rms: the transistors give nothing until the droop has fallen
60 to 100 mV and then jump to 95 uA within 3 ns at 8 mV/ns. Probing the
boost showed why: the common gate's drain must first swing about 0.7 V off
VIN, and then the sink mirror's gate from 0.3 to 0.7 V, before current
reaches the pass gate. The model now charges a drain node by the current
above the dead zone until it has swung 0.5 V, and lags through two mirrors;
the fit counts each ramp only until 60 ns after it ends, before the slow
path acts, and keeps the dead zone above the bias. The droop fit misses by
3.3 uA rms and the rise fit by 0.7 uA rms at tt (``model`` bench).

Model: slow-path thresholds read at the end of their ramp
---------------------------------------------------------
The first threshold ramps of the boost's fit deck took vout 40 mV from
1.2 V, so fb reached only 20 mV from vref, where the comparators (21 mV at
tt) had not yet switched; the fit read a threshold of 6 uV and the slow
path then acted in the model from the first millivolt of every droop. The
ramps now go 60 mV each way.

Model: the OTA's slew currents at fixed gate levels
----------------------------------------------------
The slew currents were first read with the gate at fixed Vsg of 0.5, 0.65
and 0.85 V. At ff_hot the pass device already carries 154 uA at 0.5 V, so
the three points lay in the flat part of the curve, out of order, and no
knee passed through them (``model`` at ff_hot ended with an error). The pass
sweep now starts at Vsg 0.2 V, and a second deck steps vref at the 10 uA,
50 uA and 1 mA gate levels that the pass device's fit gives.

Model: no operating point for the small-signal deck
---------------------------------------------------
With ideal current loads and the detectors' drain nodes held only by their
capacitance, the model's operating point failed (singular matrix, VOUT read
220 V). The loads are now the benches' current sinks with compliance, the
deck sets nodesets at 1.2 V, and each drain node has 1 nS to ground, which
holds it at rest and adds a 24 us time constant that no step reaches.

Model: the planted fault on Rz
------------------------------
The first choice for the fault that moves a figure of the model was Rz
shorted, to be caught on the model's phase margin. With Rz at 1 Ohm in the
tt card the model's phase margin at 10 uA only falls from 59.6 to 56.6 deg
(at 1 mA from 104.3 to 77.4 deg): at 10 uA unity gain lies at 218 kHz, far
below the zero. Rz is also inside the drawn core. The fault is instead the
droop mirror draining vout (``droop_sink_on_vout``): the fitted model's
undershoot moves from 113 to 180 mV and the transistors' from 119 to
235 mV, so the model misses them by 23% and ``model_undershoot`` fails
(``signoff sim`` of the model bench at tt on a patched copy).

Model: operating point far from regulation
------------------------------------------
In the first whole CI run with the model, the model's small-signal deck at
ff_hot, and at tt in the planted fault's copy, found its operating point
with VOUT at 135 and 439 V: Newton's iteration from zero, with the pass gate
at 0 V, settled on a false point, and the bench stopped on a loop gain that
was not positive. Both model decks (``ac.sp``, ``records.sp``) now take the
operating point from a 60 us transient in which the sources rise over 20 us,
as at power-up; on the same ff_hot card VOUT reads 1.2011 V at 10 uA and the
phase margins 61.1 and 94.5 deg.

Boost: a train of short pulses ratchets the rail down
-----------------------------------------------------
Six 1 mA pulses of 100 ns every 200 ns from a 10 uA base dropped VOUT
204.6 mV at ff_hot (limit 200), the minima falling pulse by pulse. Cause:
each edge leaves the coupling node of the opposite path displaced. A falling
vout pulls rise_source down through C2 and a rising vout pushes
droop_source up through C1; 100 ns later the next edge finds its path's
coupling node far from its rest, so the droop path fires late and weak and
the rise path drives the gate all the way back to light load on every
release. Fix: cross-resets, one x1 copy of each detector's diode on the
other path's coupling node (XPRD from the droop diode onto rise_source,
XNDR from the rise diode onto droop_source), so each path is re-armed by
the edge that disarms it. Train at ff_hot: 146.2 and 139.1 mV from 10 and
50 uA, peak 1.253 V (``signoff sim`` of ``train``, boost as schematic).
Sizes tried on the same run: XNDR alone at 0.5 um 170 mV, at 1 um 145 mV
with the peak at 1.311 V, at 2 um 144 mV with the peak at 1.360 V; XNDR
1 um with XPRD 0.5 um 145.4 mV, peak 1.277 V; XNDR and XPRD 1 um, kept.

Boost: the sourcing clamp near the light-load pass current
-----------------------------------------------------------
The clamp tripped at 9.2, 9.0 and 8.2 uA of pass current (tt, ss_cold,
ff_hot) with about 12% sigma, too close to the lightest pass current
(about 10.5 uA once the divider draws 0.5 uA): a 3 sigma draw left the
clamp reading 'under 10 uA' at the settled minimum load, and the release
to 10 uA at ss_cold then recovered in 1790 ns. Fix: a 1:30 replica of eight
pass fingers (half the sigma of the former two) and its sink at 0.18 uA, so
the clamp trips at 5.7, 5.8 and 4.9 uA (bench ``clamp``); the sink's copy
of the vout sink goes from 1:40 to 1:10 to keep the same taper of sourcing.

Release peak at ff_hot above the 1.30 V aim
-------------------------------------------
The release from 1 mA to 10 uA peaks at 1.313 V at ff_hot with the
cross-resets (1.296 V at tt, 1.286 V at ss_cold), above the 1.30 V that
would leave room for the drawn boost and the mixed corners (the row's
limit, 1.32 V, is met). Attempt 1: the clamp and cross-reset changes above,
1.3126 V. Attempt 2: the rise path's output mirror doubled (XPR2 at eight
times its diode), 1.3108 V: 2 mV for twice the mirror's capacitance on
the gate; not kept. Attempt 3: C2 at 40 x 40 um, 1.3072 V (2 mV). Attempt
4: the rise path's common gate at 1 uA instead of 0.5 uA (its dead-zone sink
at 1.5 uA), so that it takes up a release sooner: 1.3022 V on the schematic
boost, but with the deeper sag that follows on the drawn boost (see the note
on the return path) it was not kept. The drawn boost adds about 10 mV
(1.3196 V at ff_hot with the four leaves extracted). The figure stays
reported as a target not reached at ff_hot.

Bias block layout: open sources and a split node
------------------------------------------------
LVS of the first drawing found the PMOS sources off vin and the NMOS sources
off vss: the sources' Metal1 stubs ended at the tap's Activ edge, while the
tap PCell insets its Metal1 by 0.08 um. Each stub now runs 0.3 um into its
tap. LVS also found follower_gate in two pieces: the lane from XMCB's drain
to XMS's drain had no via stack on XMCB's drain; it has one now.

Bias block layout: DRC of the first drawing
-------------------------------------------
NW.e1 (the top tap row had 0.3 um of NWell beside it: it now starts at
x 1.0), NW.f1 (the ptap row 0.6 um from the column's well: it now ends at
x 53.2), NBL.b (the kit grows buried layer under NWell wider than 3 um, and a
tap's own buried layer left a 1.36 um notch: the NWell now runs 1.3 um past
that tap), TM1.a (the 2 x 2 um MIM PCell draws a 1.26 um top plate: a
1.64 um TopMetal1 strip covers it), Pin.f (the ready pin was wider than its
Metal4 line: a 2 um line under it).

Bias benches on the drawn block
-------------------------------
``biasstart`` and ``biasrelease`` read the start-up device and M1 by
instance name; the extracted block names its devices X0 to X60, so their
rows read 'not measured'. They now read replicas held at the block's own
node voltages, whose names the extraction keeps. The first replica copied
XMS with its gate on ``started``, so it could not see the planted fault that
rewires that gate (0% with ``startup_never_off`` in place); the replica is
now of XMSE, in series with XMS, which carries its current whatever XMS's
gate does (81% with the fault, 3.4e-7% without, at tt).

Ready late at ss, 105 C, 2.4 V on the drawn bias block
------------------------------------------------------
With the bias block drawn, ``ready`` rose at VIN 1.64 V at ss_hot_high_vin and
1.60 V at ss_cold_high_vin (limit 1.6 V); the schematic had read 1.58 V. None of
the detectors was late: the loop regulated and ``fault`` fell within 0.1 V of
the release of pd, as before. The release itself was late, at VIN 1.52 V
instead of 1.45 V: the drawing puts 22 fF of wiring from ``enable`` to vss
against the 13 fF of XCE that lifts it with VIN, so at 105 C ``enable`` lagged
VIN by half. XCE is now 5 x 5 um, 38 fF, and ``ready`` rises at 1.54 V at both
crossings (1.56 V at ss_cold, 1.41 V at tt and ff_hot). Taking XMDF's 30 um2
gate off ``enable`` instead released pd at VIN 1.0 V at ss_hot, before the
mirror ran; the supply check then passed with no sink, ``ready`` rose at
1.19 V and VOUT peaked at 1.43 V.

Time step too small on slow VIN ramps with the drawn bias block
---------------------------------------------------------------
With the bias block drawn, the dropout bench at tt (VIN falling 0.8 V in
1 ms) stopped at 974 us, and the brown-out bench at the crossing
fs_cold_fast_res_slow_cap at 603 us, each with 'timestep too small' at vin.
The extracted block holds 18 metal pieces that touch no device (one beside
each rppd segment's head), tied only through wiring capacitance and the
extraction's 1e15 Ohm; with them taken out of the netlist the dropout bench
ran (181.4 mV). Fix: every regulator simulation now has rshunt=1e12, 1 TOhm
from each node to ground (under 2 pA at any node), which gives those pieces
a path: 181.4 mV again, the same to 0.01 mV.

Release to light load at ff, 105 C, 1.8 V: the return path stops at the clamp
------------------------------------------------------------------------------
With the clamp lowered to 5.5 uA (R11), the return path, which the clamp
also stops, leaves the pass device short after a release to 10 uA: at the
crossing ff_hot_low_vin VOUT sinks to 1.1765 V and recovers in 1350 ns
(``make crossings``, boost as schematic). Attempt 1: a return path of its own
level, a 1:120 replica with an 83 nA sink, so that it stops near 10 uA:
1.1791 V, 554 ns on the schematic boost. Attempt 2: the same with the rise
path's common gate at 1 uA and the clamp's copy of the vout sink at 1:6.7:
639 ns at that crossing and 635 ns at ff_hot on the schematic boost, but
1944 ns at ff_hot with the boost drawn (lowest VOUT 1.164 V): the drawn
mirrors let the gate run further up, and the pass device stays off for
1.4 us. Attempt 3, on the extracted boost's netlist with sizes changed in
place (release to 10 uA at ff_hot): the return path's own level alone,
1549 ns (VOUT stays above the band longer); the rise path at 0.75 or 1 uA
with the clamp's copy at 1:5 to 1:10, 1649 to 1873 ns; only the former
sizes (0.5 uA, 1:10, the return path stopped by the clamp) hold ff_hot, at
710 ns. The boost keeps its former sizes, and the crossing's case stays in
``signoff/pending`` with its figure.

Boost layout: comparators slowed by their drawn loads
-----------------------------------------------------
The first drawing put the comparators' load mirrors (XNL3/4, XNH3/4) 90 um
above their pairs, joined through the block's spine. The decision nodes
carried 72 and 77 fF (2 fF had been estimated), and the release to 10 uA at
tt recovered in 1657 ns; with that wiring taken out of the extracted netlist
it recovered in 534 ns. The loads are now upright fingers under their pairs,
with short links to the output strip: 43 and 31 fF, and 645 ns at tt.

Boost layout: release peak raised by the mirror wiring
------------------------------------------------------
source_mirror and sink_mirror first ran through the spine (41 and 35 fF),
and the release peak at tt was 12.6 mV over the schematic's. Taking the
vout_mirror and source_mirror wiring out of the extracted netlist took
7.3 mV off it. Both nets now go straight up between strips (24 and 26 fF):
1.3059 V at tt and 1.3196 V at ff_hot.

Boost layout: DRC of the first drawing
--------------------------------------
pSD.b (a 0.22 um gap beside the sideways XPCG: one pSD rectangle now covers
each PMOS group), V3.b (two Via3 drops of one net 0.23 to 0.32 um apart: the
script now refuses them), NW.f1 (0.6 um from NWell to the next ptap: now
0.7 um).

Planted faults of the bias block: two drawings at once
------------------------------------------------------
In the first whole run with the bias block drawn, the sign-off built the
copies of two planted faults at the same time, each by running
``layout/ldo_bias.py``; one build stopped with 'No such file or directory:
/tmp/bondpad_code_pre.py'. The kit's PCell library writes and then deletes
fixed file names in the temporary folder while it loads, so each script
deleted the other's file. ``layout/kit.py`` now gives each drawing script a
temporary folder of its own before it loads the library.

Model bench on the drawn boost
------------------------------
The model bench took the coupling capacitors' areas from the boost's netlist
by instance name (XC1, XC2); the extracted boost names its devices by number,
and the bench stopped ('no instance XC1'), taking the model's rows and the
planted fault ``droop_sink_on_vout`` with it. It now finds them by their
nets: the MIM between droop_source and vout, and between rise_source and
vout.

Dropout bench: time step too small with the drawn boost
-------------------------------------------------------
With all four leaves drawn, the dropout bench at tt stopped at 974 us (VIN
1.56 V, falling) with a time step too small at vin, with 1 TOhm from each
node to ground; with the boost as its schematic, or with 10 GOhm from each
node, it ran (181.35 and 181.79 mV). The deck now sets 10 GOhm for itself
(0.24 nA at VIN 2.4 V); the other benches keep 1 TOhm, so that the VIN
current with pd high, 14 to 140 nA, is not moved.

Slow path bench: time step too small in two mismatch samples
------------------------------------------------------------
Moved to the operating-point configuration (schematics), the slow path
bench stopped in two of 90 mismatch samples (tt samples 9 and 28) at
10.85 us, the end of the VIN ramp, with a time step too small at vin. With
1 TOhm from each node to ground, as in the regulator's configuration, both
ran (slow path 1.4e-6 and 7.1e-7 uA); that configuration now sets it too.

Load step: recovery not monotonic after its first minimum
---------------------------------------------------------
The aim that VOUT rise monotonically from its first minimum after a step
from 50 uA to 1 mA is not reached. In the last CI run (``loadstep``, the four
leaves extracted) VOUT reaches its minimum about 22 ns after the step
(1.067, 1.080 and 1.052 V at tt, ss_cold and ff_hot), bounces back over the
next 10 ns (to 1.146, 1.151 and 1.132 V) and falls again by 54 to 64 mV (to
1.082, 1.089 and 1.078 V near 55 ns): the boost's droop path lets go as soon as vout stops falling, before
the OTA has slewed the gate, and the droop path's second firing is smaller.
The rows (undershoot 133, 120 and 148 mV; recovery 387, 392 and 380 ns) are
met. No change was tried in this round: a droop path that holds its sink for
a set time after it fires is the likely fix, and it would move the train and
burst rows too.

Power-up after a short loss of VIN (rows powercycle_peak, powercycle_settle)
----------------------------------------------------------------------------
VIN falling from its level to 0 V in 1 us, with pd low, and returning on a
10 us ramp after 50 or 500 us at 0 V peaked at 1.355 and 1.417 V at tt,
1.426 V at ss_cold (500 us) and 1.309 V at ff_hot, 10 uA load, on the four
drawn leaves (``signoff sim`` of the new bench ``powercycle``); at ss, -40 C,
2.4 V (crossing ss_cold_high_vin) 1.389 and 1.555 V, and at ff, -40 C, 2.4 V
1.306 and 1.393 V. A cold start peaked at 1.22 V at worst. The power-up
reset was the lag of ``enable`` behind VIN, made by the 30 um2 gate of the
conduction detector's sink XMDF against XCE; while it lasted, power-down
held ``sense`` low and ``fault`` at VIN. After a fast fall nothing
discharges ``enable`` below the 0.35 V that XMLP's drain junction leaves, so
on the next ramp ``enable`` passed the inverter's trip at once. Then the
sink's channel charge, pulled from ``sense`` as its gate rose, told the
detector that the mirror conducted (``started`` followed VIN, so the
start-up device stayed off), nothing held ``fault`` up, and ``ready``
followed VIN: the pass gate, pushed to -0.26 V by the fall, was released
with no bias, and VOUT followed VIN.

Attempt 1 (schematic, tt): XMDF's gate on VIN and a pull-up on ``fault``
while ``started`` is low. ``sense`` still followed VIN on the sink's channel
charge (1.01 V at VIN 0.85 V), and the peak fell to 1.226 V only by chance.
An ideal 0.3 uA sink in XMDF's place kept ``sense`` at 0 V, which placed the
cause. Attempt 2: 100 fF of MIM from ``sense`` to vss as well. The detector
then held, but with XMDF's gate off ``enable`` the reset ended at VIN 0.5 V,
and the supply check, whose sink is a tenth of the mirror, passed before
the mirror ran (``supply_ok`` 0.94 V at VIN 0.97 V at ff_hot): ``ready``
pulsed high at VIN 1.08 V, and the cold start at ff_hot peaked at 1.295 V.
A 100 fF MIM on ``supply_ok`` held it to 0.45 V, still enough for XMRV at
105 C. Attempt 3: XMDF's gate back on ``enable``, the supply check's long
PMOS switched by ``idle``, so that the check waits for the detector. On the
schematic every row held, but on the drawn leaves ``ready`` rose at VIN
1.635 V at ff_hot: the reset still ended at 1.27 V there, and the detector,
slowed by the 100 fF, tripped only at 1.6 V. Attempt 4: XMDF's gate on VIN
again with the supply check switched by ``idle``: ``ready`` at 1.44 to
1.58 V, but the cold start at ff_hot peaked at 1.311 V on the drawn leaves
(1.212 V before), near the end of the ramp, with the OTA and the boost
biased from VIN 1.0 V on. A boost soft-start capacitor of four times the
area changed nothing (1.2950 against 1.2951 V on the schematic); holding
their bias until the supply check passes brought it to 1.249 V there.

Fix: every step of the power-up order now waits for the conduction
detector, which reads the mirror's own current. XMDF's gate is on VIN and
XCS (8 x 8 um, 100 fF) holds ``sense`` low against its channel charge; XMRS
holds ``fault`` at VIN until ``started`` rises; the supply check's long PMOS
XMVP is switched by ``idle``, so with no sink it cannot pass; and XMPH holds
``ibias_p``, and with it the OTA's tail and the boost's bias, until the
supply check passes. With the check now waiting for its sink, ``ready`` at
the crossing ss_hot_high_vin rose at VIN 1.616 V (1.539 V before, when the
check passed while the sink was missing); the slow-ramp threshold there is
1.41 V, and the small excess current of a 1:10 check moved ``supply_ok``
too slowly on a 10 us ramp. Attempt 5: a 1:5 sink with XMVP 0.6 um wide:
1.584 V there, but the wider PMOS raised the threshold at the cold corners
(1.48 V at ss, -40 C, fast resistors), and ``ready`` rose at 1.635 V at
ss_cold_fast_passives. Fix: a 1:5 sink with XMVP at its former width and
half its length (0.3/13 um), which keeps the slow-ramp thresholds within
7 mV of the 1:10 check's at six corners (bias block schematic on a 1 ms
ramp: 1.27 V at ss_cold, 1.29 V at ff_hot, 1.20 V at ff, 105 C, slow
passives) and doubles the current that
moves ``supply_ok``.

On the four drawn leaves (``signoff sim`` of ``powercycle`` and ``powerup``
at the three corners) the peak after a loss of VIN is 1.218, 1.221 and
1.307 V, the cold start's 1.217, 1.217 and 1.244 V, and ``ready`` rises at
VIN 1.499, 1.578 and 1.415 V (1.412, 1.559 and 1.411 V before). At the
fourteen crossings (``signoff sim sweeps/crossings.toml powerup``) ``ready``
rises at 1.338 to 1.592 V (1.558 V at ss_hot_high_vin). At ff_hot, 10 uA,
the peak after 50 us at 0 V is 1.307 V against 1.244 V from a cold start:
the bias block's nodes start as in a cold start, so the difference lies in
charge kept in the core or the boost, which was not traced node by node; no
change was tried. The brown-out bench at the crossing
ss_cold_fast_passives stops with a time step too small at the start of the
dip (1.204 ms); with 10 GOhm from each node instead of 1 TOhm it runs
(VOUT 1.2009 V, peak 1.2265 V).
