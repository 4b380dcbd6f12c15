LOMITA-RAIL datasheet
=====================

LOMITA-RAIL is a capless low-dropout regulator in IHP SG13G2. It turns a VIN
of 1.8 to 2.4 V into a 1.2 V rail for a sensor readout that draws 10 uA to
1 mA, from -40 to 105 C. You need no external part: the 100 pF at the output
is MIM capacitance on the chip. Every device is thick-oxide (sg13_hv), because
the whole circuit runs from VIN. VOUT is twice the reference at vref.

The loop is compensated by Miller pole splitting: a 10 pF capacitor with a
4 kOhm nulling resistor runs from the output to the pass gate, so the gate is
the dominant pole and the output pole (pass gm over 100 pF) lies above unity
gain. A folded-cascode OTA with a PMOS input pair drives the gate; its tail and
folding sinks grow with a 1:240 replica of the pass current, so the loop is slow
and stable at 10 uA and fast at 1 mA. A transient boost adds current on the
gate during a droop or a release and while the output is far from regulation,
and is off inside a dead zone around it. A self-biased mirror with its own
start-up device biases the OTA, and its ``ready`` signal holds the gate high
until the bias runs and VIN has passed a supply check.

Pins
----

=====  =========  =================================================================
Pin    Direction  Function
=====  =========  =================================================================
vin    supply     1.8 to 2.4 V
vout   output     1.2 V, 10 uA to 1 mA
vref   input      0.6 V reference, high impedance (gates only)
pd     input      power-down, active high, from 1.2 V logic (1.08 to 1.32 V high)
vss    ground
=====  =========  =================================================================

Outline and pins of the macro
-----------------------------

You place LOMITA-RAIL as one hard macro, ``lomita_rail``: 520 x 321.53 um
(0.167 mm^2 on its outline). ``make layout`` draws it into
``build/gds/lomita_rail.gds`` and writes its abstract,
``build/lef/lomita_rail.lef``: the size, each pin on its own metal and every
other metal of the macro under OBS, so your router keeps off it. The picture
below is drawn from the built GDS by ``make layout-png``.

.. image:: lomita_rail_layout.png

=====  ==========  ======  ==========================================
Pin    Layer       Edge    Place (um, from the lower left corner)
=====  ==========  ======  ==========================================
vin    TopMetal1   top     x 0 to 520, y 311.53 to 321.53
vout   TopMetal1   left,   x 0 to 10 and 510 to 520, y 171 to 181
                   right
vss    TopMetal1   bottom  x 0 to 520, y 0 to 10
vref   Metal3      top     x 173.95 to 174.95, y 320.53 to 321.53
pd     Metal3      top     x 53.85 to 54.85, y 320.53 to 321.53
=====  ==========  ======  ==========================================

vin, vout and vss are 10 um wide on TopMetal1, so that 1 mA drops under 1 mV
along the macro. vout is the TopMetal1 strap between the row of blocks and the
capacitor array; the regulator senses VOUT on that strap, so take your load
from either end of it. vref and pd reach only gates: a narrow Metal3 line is
enough.

Operating conditions
--------------------

=====================  ====================  ===================================
Condition              Range                 Corners of the sign-off
=====================  ====================  ===================================
VIN                    1.8 to 2.4 V          2.1 V (tt), 1.8 V (ss_cold),
                                             2.4 V (ff_hot)
Temperature            -40 to 105 C          27 C (tt), -40 C (ss_cold),
                                             105 C (ff_hot)
Load current           10 uA to 1 mA         10 uA, 50 uA and 1 mA, with steps
                                             and releases between them
vref                   0.6 V                 0.6 V through 10 kOhm
pd high level          1.08 to 1.32 V        1.2 V (tt), 1.08 V (ss_cold),
                                             1.32 V (ff_hot)
=====================  ====================  ===================================

The three corners of the sign-off pair slow devices with low VIN, cold and
slow passives (ss_cold: ss, resistors and capacitors wcs) and fast devices with
high VIN, heat and fast passives (ff_hot: ff, bcs). The figures below hold at
those corners.

How you connect it
------------------

vin
  Connect your supply. The benches feed VIN through 0.5 Ohm with 100 pF of pad
  and bond capacitance, and the figures below hold for such a supply.

vref
  Drive it with 0.6 V from your reference. The pin reaches only gates, so your
  reference may sit behind a resistance: the benches drive it through 10 kOhm.
  VOUT is 2 x VREF, so an error of your reference appears twice at VOUT; the
  VOUT rows below take vref at exactly 0.6 V.

pd
  Drive it from 1.2 V logic. High (1.08 to 1.32 V) powers the regulator down;
  0 V lets it run. A level shifter in the bias block takes pd into the VIN
  domain. The benches drive pd with 1 ns edges.

vout
  Connect your load and nothing else. The 100 pF output capacitance is on the
  chip, and the loop is compensated for it. A capacitor that you add at vout
  lowers the output pole, which the compensation places above unity gain; no
  run covers that case.

vss
  Connect ground.

Electrical characteristics
--------------------------

The table holds the worst value of each figure at each corner of the last
whole sign-off run of ``signoff/lomita_rail.toml`` (``signoff run``, in a CI
run of ``.ci/run`` on a clean clone, its folder copied to
``build/signoff/lomita_rail``); the comment at the head of the generated
table names that folder. Rows marked "Model" come from the ``model`` bench of
the same run. Every other bench of that run simulates the transistors, with the drawn core
(``ldo_core``: the OTA, the pass device, the Miller network and the divider)
extracted with its wiring capacitance, and the bias, boost and output
capacitor extracted too, each drawn block on its own, joined by the
schematic top level. A figure taken at 10 uA and 1 mA, or over several
steps, shows the worse of them. The quiescent current and the model's
undershoot against the transistors are rows at tt alone, where the
specification sets them ("no row there" at the other corners). You regenerate the table and the
curves from a new whole run with ``make datasheet`` (``RUN`` names the run
folder).

.. include:: datasheet_results.rst

The second table gives the figures by which you compare regulators, each at
one nominal point a corner, from the same run: line regulation in mV/V (VOUT
at 1 mA, VIN 1.8 to 2.4 V, bench ``regulation``), load regulation in mV/mA
(VOUT at the corner's VIN, 10 uA to 1 mA, the same bench), the dropout at 1 mA
(VIN falling 0.8 V in 1 ms from the corner's level; the dropout is VIN - VOUT
where VOUT has fallen 2% below its settled level, bench ``dropout``) and the
output noise integrated from 10 Hz to 100 kHz at 1 mA (``.noise`` at the
settled operating point, the 10 kOhm of the reference's source included,
bench ``noise``). The typical column is the tt corner. At the dropout point
the bias block's ``ready`` reads 0.34, 0.53 and 0.21 V (tt, ss_cold,
ff_hot), below VIN/2: the supply check has let go as well, so the figure is
the VIN at which the regulator stops holding 1 mA, by whichever of the two
comes first.

On the whole macro
~~~~~~~~~~~~~~~~~~

The rows above simulate the four drawn blocks each extracted on its own,
joined by the schematic top level. The figures that hang on the routes
between the blocks are judged again on the whole macro, extracted at once
with those routes (``signoff run signoff/lomita_rail_macro.toml`` in the same
CI run); the loop is broken there between vout and the divider's head in a
copy of the extracted netlist.

============================================  ===========  =======  =======  =======
Figure                                        Limit        tt       ss_cold  ff_hot
============================================  ===========  =======  =======  =======
Phase margin at 10 uA / 1 mA, deg             45 min       58.0 /   60.1 /   58.9 /
                                                           96.8     103      87.7
Undershoot, 50 uA to 1 mA, mV                 200 max      134      120      149
Release peak, 1 mA to 10 or 50 uA, V          1.32 max     1.305    1.295    1.319
PSRR at 10 kHz, 1 mA, dB                      40 min       45.5     46.3     44.4
Drop under the pulse train, mV                200 max      146      138      161
============================================  ===========  =======  =======  =======

Typical curves
--------------

The curves are drawn by ``scripts/plot_datasheet.py`` from the waveforms that
the benches write into their run folders, all from the same whole sign-off run
as the table.

.. image:: plots/loadstep.png

Load step from 50 uA to 1 mA and back, 10 ns edges: bench ``loadstep`` at tt, ss_cold and ff_hot.

.. image:: plots/loop.png

Loop gain and phase at 10 uA and 1 mA, loop broken between vout and sense: bench ``loop`` at tt.

.. image:: plots/psrr.png

Supply rejection from VIN to VOUT at 1 mA: bench ``psrr`` at tt, ss_cold and ff_hot.

.. image:: plots/powerup.png

VOUT on a 10 us VIN ramp from 0 V with pd low, 10 uA and 1 mA: bench ``powerup`` at tt, ss_cold and ff_hot.

.. image:: plots/release.png

VOUT after a 1 mA load is released to 10 uA and to 50 uA, 10 ns edge: bench ``release`` at tt.

Special cases
-------------

Power-down current
  With pd high the bias mirror is off and the regulator draws the VIN current
  in the rows "VIN current with pd high": once before pd is first released,
  and once 60 us after pd is asserted again following operation at 10 uA and
  1 mA (bench ``function``). VOUT then stays in the rows "VOUT with pd high"
  with a 10 uA load.

Start-up with pd held
  You may ramp VIN with pd high and release pd later. In the bench ``enable``
  VIN ramps over 10 us while pd is held high, and pd is released 20 us after
  VIN has reached its level. The rows "Settling after the release of pd" and
  "Peak after the release of pd" give the result at 10 uA and 1 mA. At the
  release the bias block holds the OTA's tail off until its mirror conducts
  and VIN passes its supply check, so the tail starts after the folding
  sinks, and the boost's sink that pulls the gate down when VOUT is low is
  soft-started over about 3 us, so that VOUT does not overshoot while the
  divider's node trails the output.

Power-up with pd low
  If you tie pd low, the regulator starts with VIN. The bias is ready at the
  VIN of the row "VIN at which the bias is ready", and VOUT settles and peaks
  as the rows "Settling on a 10 us VIN ramp" and "Peak on a 10 us VIN ramp"
  give (bench ``powerup``, curves above). The bias block holds the pass gate
  at VIN until its mirror conducts, its loop regulates and VIN passes a
  supply check, and it starts the OTA's and the boost's bias at that supply
  check. Each of these steps reads the mirror's own current, so the
  power-up rows also hold on a 10 us ramp after VIN has fallen to 0 V in
  1 us and stayed there for 50 or 500 us: the rows "Settling on a 10 us VIN
  ramp after 50 or 500 us at 0 V" and "Peak on that ramp" give the result
  (bench ``powercycle``: peak 1.218, 1.221 and 1.307 V, settling 11.7, 15.0
  and 11.5 us at tt, ss_cold and ff_hot).

Brown-out
  When VIN dips below VOUT's level, VOUT follows it down, and it returns to
  regulation when VIN comes back. In the bench ``brownout`` VIN ramps over
  1 ms to its level with a 10 uA load, dips to 1.15 V in 10 us, stays there
  for 100 us and returns in 10 us. The rows "VOUT after a 1 ms VIN ramp and
  after a dip to 1.15 V" and "Peak over the brown-out" give the result.
  ``ready`` needs both the bias current and VIN above a supply check, so it
  falls in the dip and holds the pass gate high until the bias runs again.
  At the crossing of fast devices, 2.4 V, 105 C and slow passives ``ready``
  falls only near the bottom of the dip, so a shallower dip is not covered
  there.

Release to a light load
  When your load falls from 1 mA to 10 uA, the pass device is left nearly
  off while VOUT is high. The boost then sinks 6 to 14 uA from vout until fb
  is back in its band, and for about 1.5 us afterwards a return path brings
  the gate back towards its light-load level; the rows "Recovery after a
  release from 1 mA to 10 or 50 uA" give the result (bench ``release``). At
  some crossings of the ranges (``make crossings``) the recovery after a
  release to 10 uA exceeds 1000 ns (1826 ns at worst) and the peak exceeds
  1.32 V (1.3299 V at worst). Both misses are listed in ``signoff/pending``.

Verilog-A model
---------------

``model/lomita_rail.va`` is a macromodel of the whole regulator for your
system simulations. It carries line and load regulation, loop gain, PSRR and
output impedance against frequency, and the load-step response. You compile
it with OpenVAF (``make model`` writes ``build/model/lomita_rail.osdi``), load
it in ngspice with ``osdi build/model/lomita_rail.osdi`` in your
``.spiceinit``, and place it with a fitted ``.model`` card::

    .include lomita_rail_tt.spice
    NLDO vin vout vout vref pd 0 lomita_rail_fit

The ports are ``vin vout sense vref pd vss``. Tie ``sense`` to ``vout`` as the
regulator does; it is a port so that you can break the loop at the divider's
top, as the loop bench does. Simulate at the corner's temperature
(``.temp``), because the pass device's law takes its thermal voltage from it.

What it holds, block by block:

=================  ============================================================
Block              Model
=================  ============================================================
Divider            Two resistors, the feed-forward capacitor across the upper
                   one, the OTA's input capacitance on fb
OTA                Transconductance gm (fb - vref - vos) after one pole, clipped
                   at its slew currents into and out of the gate; gm, vos and
                   the output conductance grow linearly with the pass current
                   (the adaptive tail), the slew currents as a + b I / (I + knee);
                   a conductance from the gate to VIN less the gate's quiescent
                   Vsg; a feed from VIN at fixed Vsg
Pass device        One EKV expression, I = Is (F(Vsg - Vt) - F(Vsg - Vt - n Vsd))
                   (1 + lambda (Vsd - Vsd0)), F(x) = ln^2(1 + exp(x / 2 n UT)),
                   with Cgs to VIN and Cgd to vout
Miller network     Cc in series with Rz from the gate to vout
Output             The capacitor array and the core's own capacitance on vout
Boost              Droop and rise detectors: a coupling capacitor into a common
                   gate that returns as ib exp(dV / n UT); current above the
                   dead zone first swings the detector's drain by 0.5 V, then is
                   mirrored k times, limited, and lags through two mirrors. The
                   slow path's comparators on fb at their fitted thresholds,
                   with two lags; the sourcing clamp, placed at 10 uA of pass
                   current once the fit has seen it act between 5 and 20 uA;
                   the boost's current from the gate at rest
Supply             VIN current beside the pass device, linear in the pass
                   current; pd switches the OTA and boost off and pulls the gate
                   to VIN
=================  ============================================================

Every parameter comes from block simulations of the transistors at the same
corner, which the sign-off's ``model`` bench runs each time
(``scripts/model_bench.py``): the pass device's Id against Vsg from 0.2 to
1.15 V at two drain voltages; the OTA's saturated currents at the 10 uA,
50 uA and 1 mA gate levels; small-signal runs of the drawn core at 10 uA and
1 mA with vout and the gate held (from sense: the divider and gm against
frequency; from the gate: its admittance, which gives the output conductance,
Cc, Rz and the gate capacitance; from vout and from VIN at 1 mA); ramps of
vout at 1 to 8 mV/ns and slow ramps into the boost with the gate held; and the
capacitor array's capacitance. ``scripts/model_fit.py`` holds the fits. The
bench then simulates the fitted model and the transistors (drawn core
extracted) under one stimulus and prints both.

The cards ``model/cards/lomita_rail_tt.spice``, ``_ss_cold`` and
``_ff_hot`` are the fits of the last whole sign-off run, copied by
``make cards``; each names its run.

How close it comes to the transistors, and the long records of the model
(``make records``, from the same run's fits):

.. include:: model_records.rst

.. image:: plots/model_step.png

The load step of the model bench at tt: the macromodel against the
transistors with the extracted core, under one stimulus.

.. image:: plots/model_spectra.png

PSRR at 10 uA and 1 mA and output impedance at 1 mA of the macromodel fitted
at each corner (``make records``).

What it does not hold:

- The undershoot is the figure that the model is held to (15% at tt, row
  ``model_undershoot``). The recovery after the step is shorter in the model
  than in the transistors (see the table above): in the transistors the gate
  settles near its 1 mA level and VOUT creeps back, while in the model the
  slow path's sink takes the gate a few millivolts past it.
- Start-up, the bias block's dynamics and ``ready`` are not modelled: pd only
  switches the model on and off.
- The boost's line path, which acts only when VIN falls faster than about
  0.5 V/us, is left out, and so are the boost's vout sink while fb is high
  and its return path after a release to light load: the model's releases
  to light load are not the transistors'. Mismatch, noise and the
  temperature dependence within one card are left out too (each card holds
  at its corner's temperature).
