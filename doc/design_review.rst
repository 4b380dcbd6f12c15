Design review
=============

The plan was reviewed twice by reviewers who had only the requirements and the plan. The first review found thirteen faults (L1 to L5, B1 to B5, O1 to O3), and the second four cases (S1 to S4). Each finding is listed with its failing case, its severity, the fix in the circuit or bench, and the run that covers it. Results come from one whole ``signoff run signoff/lomita_rail.toml`` on the schematic at tt, ss_cold and ff_hot, unless the entry names another run.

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
     - ``loadstep``: undershoot 121 mV at tt, 109 at ss_cold, 135 at ff_hot (row ``undershoot``), met; without the boost 225, 197 and 261 mV (scratch run of the boost's block harness). ``loop`` at 10 uA with the boost: 58.9, 60.9 and 59.7 deg. The pass device's Vsg from 55 uA to 1 mA (226, 202 and 260 mV) was taken in a scratch DC run; its place in the model bench comes with the model.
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
     - Not built yet: the model and its pytest case are pending.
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
