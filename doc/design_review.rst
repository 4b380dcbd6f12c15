Design review
=============

The plan was reviewed twice by reviewers who had only the requirements and the plan. The first review found thirteen faults (L1 to L5, B1 to B5, O1 to O3), and the second four cases (S1 to S4). A third review, held on the first circuit rather than the plan, found eight faults (R1 to R8), listed in their own table below. Each finding is listed with its failing case, its severity, the fix in the circuit or bench, and the run that covers it. Results come from one whole ``signoff run signoff/lomita_rail.toml`` on the schematic at tt, ss_cold and ff_hot, unless the entry names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 40

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - L1
     - Power-up at ss_cold takes 21 to 25 us, because the mirror starts late and the gate slews at the light-load tail
     - Binding row
     - ``ready`` by VIN = 1.6 V; the boost's slow path sinks 10 uA from the gate while fb is 19 mV or more below vref
     - ``powerup`` at every corner and both loads: settling 12.6 us worst (ss_cold), ready at VIN 1.423 V at tt, 1.555 V at ss_cold and 1.430 V at ff_hot (row ``ready_by_1v6``). Met. ``ready`` now needs a copy of M1 to conduct and VIN above a supply check, so it no longer rises while the bias runs on start-up current (see the design failures, brown-out return overshoot).
   * - L2
     - An ideal bench load drives VOUT negative while the pass device is off
     - Bench
     - Every bench load has compliance; every transient bench prints ``vout_min_v``
     - ``powerup``: 0 V at every corner and both loads (row ``load_compliance``). ``function``: 0 V at every corner (row ``load_compliance_function``). Met. The function bench's dip at the release of pd, once -0.051 V at ss_cold, came from the gate falling through Cc; a follower in ``ldo_ota`` now holds vout at 0 V while the gate falls.
   * - L3
     - The adaptive tail outgrows fixed folding sinks, and the cascodes starve at 1 mA
     - Binding (gain)
     - Two adaptive sinks of 2.5 x the replica current, one on each folding node, L 4 um in the whole adaptive path
     - ``regulation`` at 1 mA, VIN 1.8, 2.1 and 2.4 V: least folding-branch current 2.34 uA at tt, 2.52 at ss_cold, 1.93 at ff_hot (row ``folding_current``), met. ``loadstep`` at ss_cold recovers in 325 ns. The DC load sweep from 10 uA to 1 mA was not run; the bench takes the three 1 mA points.
   * - L4
     - A replica that stays saturated while the pass device is in triode can latch VOUT at VIN
     - Binding
     - The replica's drain is held at vout by a PMOS cascode in ``ldo_ota``, biased from a PMOS diode on vout; the replica current is clamped near 5.5 uA
     - ``brownout`` at every corner (1 ms ramp, dip to 1.15 V and back, 10 uA): VOUT 1.2000 V after both returns at tt and ss_cold, 1.2003 V at ff_hot (row ``brownout``). Highest VOUT over the bench, the 10 us return from the dip included: 1.251 V at tt, 1.231 at ss_cold, 1.268 at ff_hot (row ``brownout_peak``). Met.
   * - L5
     - A 1 mA to 50 uA release overshoots to 1.34 to 1.41 V with the OTA alone
     - Project row
     - The boost's rise path sources into the gate on a rise of vout
     - ``loadstep``: release peak 1.297 V at tt, 1.288 at ss_cold, 1.308 at ff_hot (row ``release_peak``). Release recovery 373, 260 and 428 ns (row ``release_recovery``), after a clamp on vout in ``ldo_ota``, a vout sink mirrored from the rise path and a faster adaptive tail. Met.
   * - B1
     - The passive Miller path alone droops 190 to 260 mV
     - Binding row
     - The boost's droop path sinks up to about 80 uA from the gate within 20 ns
     - ``loadstep``: undershoot 121 mV at tt, 109 at ss_cold, 135 at ff_hot (row ``undershoot``), met; without the boost 225, 197 and 261 mV (scratch run of the boost's block harness). ``loop`` at 10 uA with the boost: 58.9, 60.9 and 59.7 deg. The pass device's Vsg from 55 uA to 1 mA: 225.6, 201.4 and 258.5 mV (``model`` bench, Id-Vsg sweep of the extracted core at each corner, last CI run; 226, 202 and 260 mV in the first scratch DC run).
   * - B2
     - A 10 uA tail cannot reach 1.5 MHz at 1 mA, so PSRR at 10 kHz falls under 40 dB
     - Binding row
     - Tail 2.5 uA + 5 x the replica current (24 uA at 1 mA), pair W/L 350
     - ``loop`` at 1 mA: 2.11 MHz at tt, 2.86 at ss_cold, 1.65 at ff_hot. ``psrr``: 45.4, 46.2 and 44.4 dB. Met.
   * - B3
     - At ff_hot and 10 uA the gate lags the VIN ramp and VOUT peaks at 1.35 to 1.38 V
     - Binding row
     - The slow path sources 9 uA into the gate while fb is 19 mV or more above vref; the boost's PMOS bias line carries only 0.15 pF, so that it is up in time on a 10 us ramp
     - ``powerup`` at ff_hot, 10 uA: 1.306 V (row ``powerup_peak``). Met. With 0.6 pF on the bias line it read 1.344 V.
   * - B4
     - A recovery window that runs past the release reads 1.3 to 1.5 us
     - Bench
     - ``loadstep`` holds each level for 2 us and measures each edge in its own window
     - ``loadstep`` measures the step from 60 to 62 us and the release from 62 to 64 us. Done.
   * - B5
     - A square-law pass device in the model misstates the Vsg change by 24 to 30%
     - Model row
     - One EKV expression fitted per corner
     - ``model`` bench in the last CI run: the fitted law gives the Vsg step from 55 uA to 1 mA within 0.36, 0.40 and 0.19% of the transistors' at tt, ss_cold and ff_hot (``pass_dvsg_fit_err_pct``); the model's undershoot is within 4.4% of the transistors' at tt (row ``model_undershoot``, 15%). ``tests/test_model_fit.py`` holds the fitted law to the tt sweep of that run (``tests/cases/pass_sweep_tt.csv``) within 5%, and fails a law with twice its slope factor. Met.
   * - O1
     - PSRR at 10 kHz misses 40 dB at tt with a 10 uA tail and a narrow pair
     - Binding row
     - With B2, and 1 pF across the upper divider half against the pair's input pole
     - ``psrr`` at every corner: 44.4 dB worst (ff_hot). Met.
   * - O2
     - Fixed folding sinks are overrun near 0.8 mA
     - Binding (gain)
     - As L3
     - As L3: the row ``folding_current`` holds every corner above 1 uA.
   * - O3
     - The bias pins' direction read either way, so a source could face a source
     - Ports
     - The port table gives each pin's current and direction
     - ``biaspins`` at every corner: ibias_n 0.84 to 1.08 uA and ibias_p 0.85 to 1.05 uA, both positive in their own direction (rows ``bias_current_n``, ``bias_current_p``); ``function_typical`` met. Met.
   * - S1
     - A second 1 mA burst soon after a release finds the gate far off
     - Project rows
     - The boost stops sourcing into the gate once a 1:120 replica shows the pass device under 10 uA
     - ``burst``, release to 10 and 50 uA, 1 mA again after 100 ns, 300 ns and 1 us: drop 143 mV at tt, 134 at ss_cold, 167 at ff_hot (row ``burst_undershoot``). Release peak 1.300 V at tt, 1.291 at ss_cold, 1.312 at ff_hot (row ``burst_peak``). Met.
   * - S2
     - Mismatch can put the slow path's threshold inside the regulation point
     - Project row
     - Thresholds at about +-19 mV on fb (+-15 mV at ss_cold, +-23 mV at ff_hot), comparator pairs of 56 um^2 and ratio mirrors of 48 um^2
     - Comparator offset 0.93 and 1.16 mV sigma, least threshold 16.6 mV over 30 samples at tt (scratch run of the boost's block harness). ``regulation`` with 30 samples at every corner: slow-path current at the six settled points 0.0011 uA worst (row ``slow_path_idle``). Met.
   * - S3
     - A regulator that ignores pd passes every row
     - Project rows
     - ``function`` prints VOUT and VIN current with pd high, before the release and after the final assertion
     - VOUT 0.0006 V worst and VIN current 0.092 uA worst (ff_hot) (rows ``powerdown_vout``, ``powerdown_vout_after``, ``powerdown_current``, ``powerdown_current_after``). Met.
   * - S4
     - No block can hold the replica's drain at vout
     - Ports
     - ``ldo_ota`` has a vout port and holds the replica pin with a PMOS cascode whose gate is one Vsg below vout
     - As L4.

Review of the first circuit
---------------------------

A third review read the whole regulator at transistor level as first built, with operating points from settled transients, and found eight faults that no row saw (R1 to R8). Each is listed below with the run that now covers it. Unless an entry names another run, its figures come from one whole CI run of this tree (``.ci/run`` on a clean clone), whose ``signoff run signoff/lomita_rail.toml`` simulates the extracted core with the bias, the boost and the output array as schematics, and whose ``signoff run signoff/lomita_rail_op.toml`` simulates schematics only. Figures are given at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 40

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R1
     - At ff_hot and 10 uA the gate rests 0.37 V under VIN, so the OTA's PMOS loads and output cascode sit within 5 mV of Vdsat; the limiter's reference source and the boost's droop-path bias sink have no room either
     - Gain at light load
     - The OTA's output side is a plain PMOS mirror (no cascode above the gate); the OTA's PMOS bias units are four times as wide, in weak inversion, and the limiter stack lower; the boost's common gates take their gates from long diodes, so that their bias sinks sit 0.1 V or more over Vdsat
     - Bench ``headroom`` (load swept from 0 to 1 mA, VIN 1.8, 2.1 and 2.4 V at every corner, schematic), row ``headroom``: least Vds over Vdsat 111.7 mV at tt, 63.6 at ss_cold (XMLS at 1.8 V), 108.9 at ff_hot. Met. The bench reads the OTA's pair, tail, loads, cascodes, sinks and limiter reference and the boost's bias sinks XNDS, XPRS and XNLB; XNLB was added after the CI run, and a rerun of ``signoff run signoff/lomita_rail_op.toml`` gave the same figures (XNLB 126 mV or more). Phase margin at 10 uA on the extracted core: 58.3, 60.3 and 59.2 deg (row ``phase_margin``).
   * - R2
     - At ff_hot and 10 uA the replica's drain sits 0.23 V under vout, because the holding cascode's diode runs at fifty times its current density
     - Dropout, brown-out
     - The diode is fed a 1:8 copy of the replica current and a 20 nA trickle, at the cascode's density; without the trickle the loop had a second stable state at ss_cold
     - ``headroom``, row ``replica_drain``: 34.5 mV at tt, 31.1 at ss_cold, 39.1 at ff_hot, worst of 10 uA and 1 mA and the three VIN. Met. ``brownout`` at every corner: VOUT 1.2002, 1.2001 and 1.2010 V after both returns. The light-load case at the lowest VIN is the headroom bench's 10 uA point at VIN 1.8 V.
   * - R3
     - With the start-up device held off, ``bias_startup`` still reads a share (a dead mirror self-starts at ff_hot) or the run is voided, so the row cannot fail
     - Start-up row
     - ``biasstart`` prints the share only with the mirror at 0.5 uA or more and always prints the mirror current; a new row holds it between 0.5 and 2 uA on both ramps; ``ready`` may fail to rise without voiding the run
     - Row ``bias_reference``: 1.00 uA at tt, 1.08 at ss_cold, 0.84 at ff_hot. Met. Planted faults in the same run: ``startup_never_off`` fails ``bias_startup`` (59% at ss_cold, 82% at tt, 88% at ff_hot, with the mirror at 2.8 to 10 uA) and ``startup_held_off`` fails ``bias_reference`` (1.2e-11 uA at ss_cold, 4.4e-5 uA at ff_hot on the 10 us ramp), both without a void run (scratch runs of ``biasstart`` in a patched copy; the CI run's fault check passed both).
   * - R4
     - The bias benches load the pins with 2u/2u diodes, not the OTA's, and leave out the lines
     - Bench
     - ``biasstart``, ``biaspins`` and ``biasrelease`` load the pins with the OTA's own diodes (4u/8u NMOS, 32u/2u PMOS) and the lines' estimated capacitance
     - Rows ``bias_current_n`` and ``bias_current_p``: 1.00 / 1.00 uA at tt, 1.08 / 1.06 at ss_cold, 0.84 / 0.85 at ff_hot; ``bias_release_settled`` 0% and ``bias_release_ready`` 0.0001% at every corner. Met.
   * - R5
     - The feed-forward capacitor's bottom plate sits on fb, where its substrate capacitance adds a pole that the schematic does not show
     - Extracted loop
     - Cff's top plate is on fb and its bottom plate on sense; the Miller capacitors' bottom plates are on vout, and the boost's coupling capacitors have their bottom plates on vout and VIN
     - ``loop`` at 10 uA on the extracted core: 58.3, 60.3 and 59.2 deg; the core alone (``signoff run signoff/ldo_core.toml``, bench ``core_loop``, extracted): 59.5, 62.8 and 57.1 deg. Met.
   * - R6
     - VIN stepped from 1.8 to 2.4 V and back with 1 us edges at 1 mA: VOUT falls 232 to 268 mV, because the gate does not follow a falling VIN
     - Project row
     - A line path in the boost: 1 pF from VIN into a common-gate NMOS with a dead zone, onto the droop path's sink mirror, pulls the gate down with a falling VIN
     - Bench ``linestep`` at 10 uA and 1 mA, rows ``line_step_rise`` and ``line_step_fall``: rise 112, 94 and 137 mV, fall 98, 81 and 132 mV. Met. Before the fix: fall 239 mV at tt and 268 at ff_hot at 1 mA (first runs of the bench on the former boost).
   * - R7
     - After a 1 mA release to 10 uA, VOUT peaks, then falls to 1.162 to 1.168 V and stays low for more than 1 us; the release rows looked at 50 uA only
     - Project rows
     - The boost's sourcing clamp takes a 1:40 copy of the vout sink's current, so sourcing tapers off before the gate passes the 10 uA level
     - Bench ``release`` at 10 and 50 uA, rows ``release_peak_light``, ``release_sag``, ``release_recovery_light``: peak 1.298, 1.289 and 1.311 V; lowest VOUT after the peak 1.178 V at each corner; recovery 802, 789 and 734 ns in the former CI run. Before the fix: recovery 1783, 1754 and 1861 ns at 10 uA. At five crossings of the ranges the recovery at 10 uA then still missed 1 us (1205 to 1801 ns, ``make crossings``); the boost's vout sink while fb is high and its return path after a release (design failures, attempt 3) bring it to 555, 478 and 551 ns, lowest VOUT 1.196, 1.199 and 1.185 V, peak 1.298, 1.289 and 1.311 V in the last CI run, and to 844 ns at worst over the eight crossings (``make crossings`` on this tree). Met.
   * - R8
     - pd released with VIN already up: VOUT overshoots to 1.337 V at ff_hot and 1.61 V at sf, 2.4 V, -40 C, because fb trails vout while the gate is pulled down fast
     - Project rows
     - Soft start: the boost's fb-low sink takes its gate from a diode with 0.34 pF fed 0.125 uA, so it comes on over about 3 us after a release of pd
     - Bench ``enable`` at 10 uA and 1 mA, rows ``enable_peak`` and ``enable_settle``: peak 1.208, 1.212 and 1.218 V, settling 8.8, 9.9 and 8.0 us (the bias block holds the OTA's tail off until its mirror conducts, and now also until VIN passes the supply check, so the soft start runs its full 3 us). Met. Power-up settling on the 10 us ramp: 12.3, 16.4 and 10.4 us (limit 20). At the eight crossings, the mixed corners included: peak 1.215 V, settling 10.2 us at worst (``make crossings`` on this tree).

Review of the landed regulator
------------------------------

A fourth review, held on the regulator as landed with its core drawn and extracted, ran cases beside the benches on the extracted core and found the release side without margin (R9 to R11). Each finding is listed with the run that now covers it. Figures are given at tt, ss_cold and ff_hot; unless an entry names another run, they come from the whole CI run named in the README, in which ``signoff run signoff/lomita_rail.toml`` simulates the four drawn leaves extracted, joined by the schematic top level.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 25 40

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - R9
     - Six 1 mA pulses of 100 ns every 200 ns from a 10 uA base: VOUT falls 204.6 mV at ff_hot, the minima falling pulse by pulse, because each edge leaves the other path's coupling node displaced
     - Project rows
     - Cross-resets in the boost: an x1 copy of the droop diode on the rise path's coupling node and an x1 copy of the rise diode on the droop path's, so each path is re-armed by the edge that disarms it
     - Bench ``train`` from 10 and 50 uA, rows ``train_drop`` and ``train_peak``: drop 146, 138 and 161 mV, peak 1.250, 1.245 and 1.268 V; on the whole extracted macro (``signoff run signoff/lomita_rail_macro.toml``) the drop is the same, 146, 138 and 161 mV. Met. Before the fix: 204.6 mV at ff_hot, 175 mV at tt
   * - R10
     - A release from 1 mA to 10 uA at ss, 105 C, 2.4 V recovers in 1074 ns; no crossing was slow and hot, or fast and cold, or had its passives crossed
     - Crossings
     - ``make crossings`` gains ss at 105 C and 2.4 V, ff at -40 C and 1.8 V, and the two passives crossed against each other at sf (105 C, 1.8 V) and fs (-40 C, 2.4 V): fourteen crossings
     - ``make crossings`` once before the boost and the bias block were drawn (boost as schematic with the cross-resets and the clamp of R11; the bias block drawn for the later crossings of the run), 532 row figures: at ss, 105 C, 2.4 V the release to 10 uA recovers in 885 ns and peaks at 1.309 V. Three cases missed. The release to 10 uA at ff, 105 C, 1.8 V recovered in 1350 ns (lowest VOUT 1.1765 V, 0.5 mV under the 2% band): the return path stops at the clamp's level, now 5.5 uA instead of 9 uA. A return path with a replica of its own, stopping near 10 uA, with the rise path's common gate at 1 uA, mended it on the schematic boost (639 ns) but not on the drawn one (1944 ns at ff_hot, see the design failures); it is not in the design, and the case stays in ``signoff/pending`` with its figure. ``ready`` rose at VIN 1.643 V at ss, 105 C, 2.4 V on the drawn bias block (wiring on ``enable``); XCE is now 38 fF, and ``ready`` rises at 1.539 V there. The brown-out bench at fs, -40 C, 2.4 V, fast resistors and slow capacitors stopped on a time step too small at 603 us (floating metal of the drawn bias block); every simulation now has 1 TOhm from each node to ground, and that bench reads VOUT 1.2002 V, peak 1.258 V. The stretch goal for the undershoot (120 mV) is missed at seven crossings (137.8 mV at worst, fs_hot_low_vin); it gates nothing. Run again on the four drawn leaves (release bench alone, ``BENCHES=release make crossings``): the peak passes 1.32 V at five crossings (1.330 V at worst, sf_hot_slow_res_fast_cap) and the recovery to 10 uA passes 1000 ns at five (1826 ns at worst, sf_hot_fast_res_slow_cap, lowest VOUT 1.1755 V); at ss, 105 C, 2.4 V it reads 960 ns and 1.320 V. Not met: both stay in ``signoff/pending`` with their figures.
   * - R11
     - The boost's clamp tripped at 9.0 to 9.2 uA of pass current with about 12% sigma, 3 sigma from the light-load pass current; a 3 sigma draw stretched the 10 uA release at ss_cold to 1790 ns
     - Project row
     - A 1:30 replica of eight pass fingers and a 0.18 uA sink: the clamp trips near 5.5 uA with half the sigma
     - Bench ``clamp``, row ``clamp_trip`` over 30 mismatch samples at each corner: worst of 30 samples 6.45, 6.78 and 5.42 uA (5.7, 5.8 and 4.9 uA nominal, ``signoff sim`` of ``clamp``). Met, with 0.22 uA to spare at ss_cold. The release from 1 mA to 10 uA at ss_cold over 30 mismatch samples, run once outside CI (``signoff sim`` of ``release`` with a scratch row of 30 samples, boost as schematic): recovery 442.9 to 563.5 ns, worst sample 25; peak 1.2788 to 1.2944 V. Met. That run preceded the drawn boost, which adds about 150 ns to the nominal recovery at ss_cold (583 ns in the CI run); the mismatch run was not repeated on the drawn boost.
   * - R12
     - VIN lost for 50 to 500 us: charge left on ``enable`` made the next 10 us ramp peak at 1.42 V (tt)
     - Binding row
     - Every power-up step waits for the mirror's conduction detector
     - ``powercycle``: peak 1.218, 1.221, 1.307 V. Met
   * - P4
     - The macro's outline would be 0.22 mm^2 with the array beside the row; a clamp replica inside the pass array would route the clamp node 260 to 370 um to the boost
     - Area, release
     - The array under the full width (520 x 181 um) and the row of bias, boost and core above it: 520 x 321.53 um, 0.167 mm^2 on the outline. The clamp's 1:30 replica stays in the boost's clamp section at its right edge, beside the core, so the clamp node stays inside the boost (13.5 fF of wiring); it sits about 250 um from the pass array, so a gradient between the two is not covered by the replica's size
     - The macro's LEF, checked by ``signoff run signoff/lomita_rail_macro.toml`` (size 520 x 321.53 um); the release rows on the whole extracted macro in the same run: phase margin at 10 uA 58.0, 60.1 and 58.9 deg (96.8, 103 and 87.7 at 1 mA), undershoot 134, 120 and 149 mV, release peak to 10 or 50 uA 1.305, 1.295 and 1.319 V, PSRR at 10 kHz 45.5, 46.3 and 44.4 dB, train drop 146, 138 and 161 mV. Met; the release peak at ff_hot has 1 mV to spare.
