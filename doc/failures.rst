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
overcome. That detector now ends start-up only; ``ready`` comes from the
regulation detector described under Brown-out return overshoot.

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

Boost bias sinks in triode
--------------------------
The common gates of the boost's droop and rise paths shared their gate bias
with their own bias sinks, so each sink's Vds was one common gate's Vgs less
its own: the droop path's sink XNDS sat 27 to 35 mV under Vdsat at every
corner (``headroom``). Each common gate now takes its gate from a long diode
of its own (1u/16u NMOS, 2u/16u PMOS) fed one bias unit, which sets it
0.25 V above its sink's gate. XNDS keeps 109 mV or more over Vdsat
(``headroom`` in the CI run).

Line step: gate left behind by a falling VIN
--------------------------------------------
With VIN stepped from 2.4 to 1.8 V in 1 us at 1 mA, the gate stayed where it
was, the pass device lost 0.6 V of Vsg and VOUT fell 239 mV at tt and
268 mV at ff_hot (first runs of ``linestep`` on the former boost; limit
200 mV). A line path now couples VIN through 1 pF into a common-gate NMOS
with a dead zone of twice its 0.25 uA bias, and its mirror drives the droop
path's sink, so a falling VIN pulls the gate down with it. The fall is
97 mV at tt, 80 mV at ss_cold and 132 mV at ff_hot, the worst of 10 uA and
1 mA (CI run).

Sag after a release to 10 uA
----------------------------
After a 1 mA release to 10 uA the rise path kept sourcing into the gate past
the 10 uA level, VOUT fell to 1.164 to 1.168 V after its peak and took 1754
to 1861 ns to return within 2% (first runs of ``release`` on the former
boost). The sourcing clamp now also takes a 1:40 copy of the vout sink's
current, which raises its threshold while the boost sources, so sourcing
tapers off before the gate passes the 10 uA level. The lowest VOUT after the
peak is 1.178 V and the recovery 734 to 802 ns at the three corners (CI
run). At five crossings of the ranges the recovery still takes 1205 to
1801 ns (``make crossings``); no attempt at those cases is recorded yet, and
they stand in the pending list.

Overshoot when pd is released with VIN up
-----------------------------------------
Released with VIN already settled, the OTA and the boost's fb-low sink (10 uA)
pulled the gate down at once, VOUT rose faster than fb could follow across
the divider, and VOUT peaked at 1.337 V at ff_hot, 1.492 V at fs, 2.4 V,
-40 C and 1.608 V at sf, 2.4 V, -40 C (first runs of ``enable``; limit
1.32 V). The fb-low sink now takes its gate from a diode with 0.34 pF that
one half bias unit charges over about 3 us, so the sink comes on after VOUT
has first risen. The peak is 1.208, 1.213 and 1.205 V at tt, ss_cold and
ff_hot and 1.216 V at worst over the eight crossings, and power-up settling
on the 10 us ramp stays within 16.3 us (CI run and ``make crossings``).

Undershoot stretch goal (120 mV), open
--------------------------------------
The stretch row gates nothing and is missed at ff_hot: 133 mV on the
extracted core (CI run), 119 mV at tt and 107 mV at ss_cold. No attempt at
it is recorded in this round; the three attempts that the row asks for are
still to be made and written here.
