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
