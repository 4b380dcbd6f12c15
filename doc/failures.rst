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
follower's gate, with the 600 kOhm resistor bounding its push, and it is
switched off by ``ready``.

False ready at low VIN
----------------------
The first conduction detector compared an NMOS copy of the mirror current
with a weak PMOS pull-up. At ss_cold ``ready`` went high at VIN 0.7 to 1.1 V,
before the mirror conducted. The detector now compares a PMOS copy of the
mirror against a fixed long NMOS sink, which only a conducting mirror can
overcome.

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
fault ``startup_never_off`` reads 65% at tt.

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

Release recovery (row release_recovery, open)
---------------------------------------------
After a 1 mA to 50 uA release, VOUT peaks at 1.29 to 1.31 V, dips to about
1.10 to 1.15 V and settles slowly, so it stays outside the 2% band for 1059 ns
at ss_cold, 1141 ns at tt and 1410 ns at ff_hot (limit 1000 ns). The OTA's
tail node swings about 200 mV during the release and couples through the
input pair's gate-to-well capacitance into fb, which sits behind 60 kOhm, so
the OTA and the slow paths act on a false fb and drive the gate past its
50 uA level. The tail of the recovery then runs at the light-load loop
bandwidth. Attempts:

1. Feed-forward capacitor across the upper divider half raised from 1 pF to
   3.2 pF: 847 ns at tt, but 2000 ns (no settling in the window) at ff_hot.
   Not kept.
2. Input pair n-well on VIN instead of the tail: 947 ns at ss_cold, 1053 ns at
   tt, 1292 ns at ff_hot. Not kept, because it gives up the tail headroom
   that the pair's well on its source buys at ss_cold for a gain that does
   not meet the row.
3. fb low-pass filtered (250 ns) before the slow path, in the boost's block
   harness: 1.55 us, because the lag turned into ping-pong between the two
   slow paths. Not kept.

Burst release peak at ff_hot (row burst_peak, open)
---------------------------------------------------
A release from 1 mA to 10 uA peaks at 1.329 V at ff_hot (limit 1.32 V). The
boost's kick into the gate reaches the node between Rz and Cc only about 40 ns
later, and that node then still pushes about 40 uA into vout for 80 ns. A
larger rise-path capacitor (1.7 pF in place of 1.5 pF) did not lower the peak
in the boost's block harness.

Output dip at the release of pd (row load_compliance_function, open)
--------------------------------------------------------------------
When pd is released, the OTA pulls the gate down from VIN by about 0.7 V
before the pass device conducts, and Cc couples that onto the output, which
has no charge to hold it yet. VOUT dips to -0.051 V at ss_cold (-0.031 V at
tt), just past the bench's -0.05 V floor. No fix has been tried yet.
