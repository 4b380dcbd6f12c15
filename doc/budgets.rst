Budgets
=======

VOUT is 2 x VREF x (1 + e), and the untrimmed limit is 1.2 V +-40 mV over line, load, corners and every mismatch sample. The plan's first-cut numbers stand beside the simulated ones. Random terms are one sigma at VOUT.

VOUT error
----------

======================================  ==============  ==========================================================
Term                                    Plan            Simulated
======================================  ==============  ==========================================================
OTA input offset x 2                    3.0 mV sigma    2.4 mV sigma at 10 uA, 1.1 mV at 1 mA (MOS mismatch only,
                                                        30 samples at tt, scratch run of the OTA's block harness)
Divider ratio mismatch                  2.5 mV sigma    not run on its own; the whole-regulator spread below holds it
Whole regulator, random                 4.0 mV sigma    3.95 mV sigma at tt, 3.78 at ss_cold, 4.13 at ff_hot
                                                        (VOUT at 2.1 V and 10 uA, 30 samples, ``regulation``
                                                        in the last CI run; 3.92, 3.74 and 4.10 in the former)
OTA systematic offset x 2               4 mV            under 0.1 mV (nominal VOUT 1.2000 V at both loads and all
                                                        three VIN, ``regulation``)
Finite loop gain, 10 uA to 1 mA         2 mV            0.27 mV at tt, 0.18 at ss_cold, 0.88 at ff_hot (``load_mv``)
Line, 1.8 to 2.4 V                      2 mV            0.005 mV at tt, 0.004 at ss_cold, 0.019 at ff_hot (``line_mv``)
Temperature and leakage                 2 mV            under 0.3 mV between the corners' nominal VOUT
Worst sample, all terms                 27.6 mV         10.1 mV (1.2101 V, ff_hot sample 14; ``vout_accuracy`` in the last CI run, four leaves extracted)
======================================  ==============  ==========================================================

The worst of 90 samples lies 10.1 mV from 1.2 V in the last CI run (11.5 mV in the former CI run), so about 30 mV of the 40 mV window are left for the reference, which is outside this IP. The samples are drawn anew whenever a block gains devices or is drawn, so each run's samples are other draws: in the last run the mean at 2.1 V and 10 uA sits 0.9 to 1.7 mV above 1.2 V, and in the former run single samples moved by up to 5 mV between 10 uA and 1 mA (``load_mv``; not read again in this run), from mismatch that acts differently at the two loads; three samples of the former tree under two other seeds moved by 0.5 to 2.5 mV the same way (``signoff sim ... regulation --samples 3 --seed 2`` and ``--seed 3``).

Quiescent current
-----------------

At tt, VIN 2.1 V and 10 uA load, the VIN current less the load current is 24.8 uA (``quiescent`` in the last whole CI run, on the four leaves extracted; 24.5 uA in the former run on the extracted core). The block currents come from the block benches and harnesses at the same corner, each measured at the block's own VIN pin; they were taken before this round's changes to the OTA (plain mirror load, replica diode fed from the replica) the boost (line path, soft start) and the bias block (a 1:5 supply check, about 0.1 uA more), which were not measured block by block again. The plan's branches are grouped to match.

==================================================  =======  =========================================================
Branch                                              Plan     Simulated
==================================================  =======  =========================================================
Divider (1.2 V over 240 kOhm of rhigh)              5 uA     4.9 uA (DC run of the divider alone)
Bias mirror, detectors, level shift, and ibias_n    4 uA     3.6 uA (``biasstart``: 2.6 uA own, 1.0 uA on ibias_n)
OTA with ibias_p and ibias_b                        11 uA    12.3 uA (the OTA's block harness 11.8 uA, before the release clamp; its 0.5 uA reference added by ratio)
Boost, idle                                         3 uA     2.9 uA (the boost's block harness, before the vout sink was added)
Replica, pass leakage and the rest                  0.5 uA   0.8 uA (the total less the rows above)
Total                                               23 uA    24.5 uA
==================================================  =======  =========================================================

At 1 mA load the OTA draws 34 uA, because the tail and sinks grow with the replica current. The margin to the 120 uA limit is the reserve for faster recovery.
