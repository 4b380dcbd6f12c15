# LOMITA-RAIL

LOMITA-RAIL is a capless low-dropout regulator in IHP SG13G2. It turns VIN of 1.8 to 2.4 V into a 1.2 V rail for a sensor readout at 10 uA to 1 mA, from -40 to 105 C, with 100 pF of on-chip MIM capacitance at the output and no external part. Every device is thick-oxide (sg13_hv), because the whole circuit runs from VIN.

The loop is compensated by Miller pole splitting. A 10 pF capacitor with a 4 kOhm nulling resistor runs from the output to the pass gate, so the gate is the dominant pole and the output pole (pass gm over 100 pF) lies above unity gain. The same capacitor couples an output droop onto the gate at once. A folded-cascode OTA with a PMOS input pair drives the gate, and its tail and folding sinks grow with a 1:240 replica of the pass current, so the loop is slow and stable at 10 uA and fast at 1 mA. A transient boost adds current on the gate during a droop or a release and while the output is far from regulation, and is off inside a dead zone around it.

```
        vin ──┬───────────────┬────────────────────────────┬─────────────┐
              │               │                            │             │
        ┌─────┴─────┐ ibias_n, ibias_p ┌───────────────────┴──┐          │
 pd ───►│ ldo_bias  ├─────────────────►│ ldo_ota              │◄── replica (held at vout)
        │ mirror,   │ ready            │ folded cascode,      │          │
        │ start-up, ├─────────────────►│ adaptive tail/sinks  ├──┬───────┴──► ldo_pass
        │ pd shift  │                  └──▲──────────▲────────┘  │ gate        │ vout
        └───────────┘             vref ───┘ (inn)    │ (inp)     │◄── ldo_boost (droop, rise, slow)
                                                     │ fb        │             │
                                             ┌───────┴─────┐     └── ldo_miller (Cc + Rz) ──┤
                                             │ ldo_divider │◄── sense ◄─────────────────────┤
                                             └─────────────┘                      ldo_cout (100 pF)
```

## Blocks

Each block is one SPICE subcircuit under `ip/`, with the reason for each size beside the device. All are hand-written except `ldo_cout`, whose 25 identical units are typed out by `ip/ldo_cout.py` (`make netlists`).

| Cell | Ports | Contents |
|---|---|---|
| lomita_rail | vin vout vref pd vss | top level: ldo_bias, ldo_core, ldo_cout, with sense tied to vout |
| ldo_core | vin vout sense vref ibias_n ibias_p ready vss | ldo_ota, ldo_boost, ldo_pass, ldo_miller, ldo_divider |
| ldo_ota | vin inp inn out ibias_n ibias_p ibias_b ready replica vout vss | folded-cascode OTA, PMOS pair W/L 350, adaptive tail (2.5 uA + 5 x replica, clamped near 30 uA, on a small fast gate) and sinks, replica cascode held at vout, ready pull-up on the gate, follower that holds vout at 0 V when the gate falls at the release of pd |
| ldo_boost | vin vout fb vref gate ibias_b vss | droop path (1 pF into a common-gate NMOS, x24 sink), rise path (1.5 pF, x24 source into the gate and a mirrored sink from vout), slow path (two comparators at about +-19 mV on fb, 10 uA), sourcing clamp at the 10 uA gate level |
| ldo_pass | vin gate vout replica | pass PMOS 600u/0.5u in 240 fingers, replica of one finger |
| ldo_miller | gate vout vss | Cc 10 pF of cap_cmim in series with Rz 4 kOhm of rppd |
| ldo_divider | sense fb vss | eight 30 kOhm rhigh units, 1:1, 5 uA, with 1 pF across the upper half |
| ldo_bias | vin pd ibias_n ibias_p ready vss | Vgs/R self-biased mirror on 600 kOhm of rppd with 0.5 pF on the follower's gate as its dominant pole, start-up device switched off by a conduction detector, ready from a regulation detector (M1 copy) in series with a supply check, pd level shifter |
| ldo_cout | vout vss | 25 cap_cmim units of 52u x 52u, 101 pF |

| Pin | Direction | Function |
|---|---|---|
| vin | supply | 1.8 to 2.4 V |
| vout | output | 1.2 V, 10 uA to 1 mA |
| vref | input | 0.6 V reference, high impedance (gates only) |
| pd | input | power-down, active high, from 1.2 V logic (1.08 to 1.32 V) |
| vss | ground | |

Bias crosses block boundaries as currents: ibias_n (about 1 uA out of ldo_bias into the OTA's NMOS diode), ibias_p (about 1 uA out of the OTA's PMOS diode into ldo_bias), ibias_b (0.5 uA from the OTA into the boost's NMOS diode) and replica (I_pass/240 into the OTA).

## Results

The figures below come from one whole `signoff run signoff/lomita_rail.toml` of this tree, with every block simulated as its schematic (no layout is drawn yet, so rows that the specification states as extracted are judged on the schematic). Each entry is the worst value at that corner. Corners are tt (2.1 V, 27 C), ss_cold (ss, 1.8 V, -40 C, res and cap wcs) and ff_hot (ff, 2.4 V, 105 C, res and cap bcs). `signoff/pending` lists every row that is not met and every part not built yet.

| Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| VOUT over line and load, 30 mismatch samples | 1.16 to 1.24 V | 1.1927 to 1.2077 | 1.1930 to 1.2073 | 1.1926 to 1.2083 | met |
| VOUT after release of pd, 10 uA and 1 mA | 1.16 to 1.24 V | 1.2000 | 1.2000 | 1.2003 | met |
| Phase margin, 10 uA / 1 mA | 45 deg min | 58.9 / 94.7 | 60.9 / 101.3 | 59.7 / 85.4 | met |
| Unity-gain frequency, 10 uA / 1 mA | | 222 kHz / 2.11 MHz | 272 kHz / 2.86 MHz | 172 kHz / 1.65 MHz | |
| Undershoot, 50 uA to 1 mA, 10 ns edges | 200 mV max | 121 | 109 | 135 | met |
| Undershoot, stretch goal | 120 mV max | 121 | 109 | 135 | missed (stretch) |
| Recovery after the step | 1000 ns max | 342 | 325 | 376 | met |
| PSRR at 10 kHz, 1 mA | 40 dB min | 45.4 | 46.2 | 44.4 | met |
| Power-up settling, 10 us ramp, 10 uA / 1 mA | 20 us max | 11.1 / 10.0 | 12.6 / 12.6 | 10.8 / 8.8 | met |
| Power-up peak, 10 uA / 1 mA | 1.32 V max | 1.237 / 1.229 | 1.201 / 1.236 | 1.306 / 1.249 | met |
| Start-up device current after start-up | 1% max | 3e-7 | 4e-11 | 2e-4 | met |
| Quiescent current at 10 uA load | 120 uA max | 24.3 | | | met |
| Model undershoot against transistors | 15% max | | | | model not built |
| Release peak, 1 mA to 50 uA | 1.32 V max | 1.297 | 1.288 | 1.308 | met |
| Release recovery | 1000 ns max | 373 | 260 | 428 | met |
| Burst: drop when 1 mA returns 0.1 to 1 us after a release | 200 mV max | 143 | 134 | 167 | met |
| Burst: release peak, 1 mA to 10 or 50 uA | 1.32 V max | 1.300 | 1.291 | 1.312 | met |
| Brown-out, VOUT after a 1 ms ramp and a dip to 1.15 V | 1.16 to 1.24 V | 1.2000 | 1.2000 | 1.2003 | met |
| Brown-out, highest VOUT, the 10 us return from 1.15 V included | 1.32 V max | 1.251 | 1.231 | 1.268 | met |
| VOUT with pd high, before / after operation | 0.05 V max | 0.00002 / 0.0001 | 0.00002 / 0.0001 | 0.0006 / 0.0004 | met |
| VIN current with pd high, before / after operation | 1 uA max | 0.013 / 0.043 | 0.003 / 0.029 | 0.082 / 0.092 | met |
| Lowest VOUT at power-up / over the function bench | -0.05 V min | 0 / 0 | 0 / 0 | 0 / 0 | met |
| VIN when ready rises, 10 us ramp | 1.6 V max | 1.423 | 1.555 | 1.430 | met |
| VOUT at the loop / supply-rejection benches' operating points | 1.16 to 1.24 V | 1.2000 / 1.2000 | 1.2000 / 1.2000 | 1.2005 / 1.2000 | met |
| Bias loop after a release of pd: current ripple / fall of ready | 1% / 10% max | 0 / 0.0001 | 0 / 0.0001 | 0 / 0.0001 | met |
| Bias currents ibias_n / ibias_p | 0.5 to 2 uA | 1.00 / 0.99 | 1.08 / 1.05 | 0.84 / 0.85 | met |
| Least folding-branch current at 1 mA | 1 uA min | 2.34 | 2.52 | 1.93 | met |
| Boost slow-path current when settled, 30 mismatch samples | 1 uA max | under 0.001 | under 0.001 | 0.0011 | met |

The upper rows are the specification's, the lower ones (from the release peak on) are the design's own. All figures are from the schematic. The last whole `.ci/run` (tests and sign-off) on a clean clone took 252 s on 8 cores and ended SIGNOFF OPEN; the ripple and ready-fall row above comes from that run, the rest from the whole run before it, with the same circuit.

## Using it

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 and `signoff`, the project's sign-off command, which is installed on the design machines. Only a run whose last line reads SIGNOFF PASS is signed off. Today the run ends SIGNOFF OPEN, because the rows and parts in `signoff/pending` are still open.

| Command | What it does |
|---|---|
| `make run` | simulates the whole regulator at tt and prints VOUT at 10 uA and 1 mA (the `function` bench) |
| `make test` | sets up a Python environment in `build/venv` and runs the tests (the command that `.ci/run` calls) |
| `make sim BENCH=loop CORNER=ff_hot` | one bench at one corner, with its deck and log left under `build/signoff` |
| `make signoff` | the whole sign-off run |
| `make crossings` | the shorter benches at four crossings of the ranges, outside CI (about 10 minutes) |

To simulate the regulator in a deck of your own, include `ip/lomita_rail.spice`, which includes its blocks, and load the kit's corner libraries for MOS (hv), resistors and capacitors.

## Benches

The benches under `bench/` are plain ngspice decks. Each feeds VIN from `{vdd}` through 0.5 Ohm with 100 pF of supply pad and bond capacitance, vref at 0.6 V through 10 kOhm and pd from `{vlogic}` with 1 ns edges. The load is a current sink with compliance, i = iload(t) x min(1, max(0, v(vout)/0.2)), with 10 ns edges, so an unpowered output reads near 0 V. Transient benches start from a real VIN ramp, and idle currents come from settled transients.

| Bench | Measures |
|---|---|
| regulation | VOUT at VIN 1.8, 2.1, 2.4 V and 10 uA, 1 mA; folding-branch and slow-path currents at the settled points |
| function | pd high, release, 10 uA, 1 mA, pd high again: VOUT in each state, VIN current with pd high |
| loop | loop gain broken between vout and sense by a series source: phase margin, unity-gain frequency, gain margin |
| loadstep | 50 uA to 1 mA and back, each level 2 us: undershoot, recovery, release overshoot and recovery |
| burst | 1 mA released to 10 or 50 uA and applied again after 100 ns to 1 us |
| psrr | AC on VIN at 1 mA |
| powerup | 10 us VIN ramp: settling, peak, VIN at ready |
| brownout | 1 ms VIN ramp, dip to 1.15 V and back |
| quiescent | VIN current less load current at 10 uA |
| biasstart | ldo_bias alone on 10 us and 1 ms ramps: start-up device current as a share of the mirror current |
| biaspins | ldo_bias with the OTA's diode loads: both bias currents with their sign, and the off state |
| biasrelease | ldo_bias alone, pd released at 20 us with VIN up: ripple of the bias current 20 to 40 us after the release, fall of ready from 5 us after it |

Settling and recovery times are measured by `scripts/measure.py` from the waveform that the bench writes into its own run folder.

## Crossings

The three corners of the sign-off pair slow devices with low VIN, cold and slow passives, and fast devices with high VIN, heat and fast passives. `make crossings` (`sweeps/crossings.toml`) runs the benches biasstart, biasrelease, function, loop, psrr, loadstep, burst, powerup and brownout at four corners that cross those pairings: ff_hot_low_vin (ff, 1.8 V, 105 C, fast passives), ss_cold_high_vin (ss, 2.4 V, -40 C, slow passives), ss_cold_fast_passives (ss, 1.8 V, -40 C, fast passives) and ff_hot_slow_passives (ff, 2.4 V, 105 C, slow passives). The regulation, quiescent and biaspins benches are not run there. In the last run, on this tree, every row was met at all four except the stretch goal for the undershoot:

| Figure | Limit | Worst over the four crossings | Where |
|---|---|---|---|
| Phase margin at 10 uA | 45 deg min | 54.1 | ss_cold_fast_passives |
| PSRR at 10 kHz | 40 dB min | 42.2 | ff_hot_slow_passives |
| Undershoot | 200 mV max (stretch 120) | 138 | ff_hot_low_vin |
| Recovery / release recovery | 1000 ns max | 499 / 690 | ff_hot_slow_passives |
| Release peak / burst release peak | 1.32 V max | 1.312 / 1.316 | ff_hot_low_vin |
| Burst drop | 200 mV max | 171 | ff_hot_low_vin |
| Power-up settling / peak | 20 us / 1.32 V max | 11.8 / 1.296 | ss_cold_fast_passives / ff_hot_slow_passives |
| VIN when ready rises | 1.6 V max | 1.578 | ss_cold_fast_passives |
| Brown-out peak | 1.32 V max | 1.273 | ff_hot_slow_passives |
| VIN current with pd high | 1 uA max | 0.096 | ff_hot_slow_passives |

The crossings are not in CI, and the stretch goal for the undershoot is missed at ff_hot_low_vin (138 mV) and ff_hot_slow_passives (131 mV), as at ff_hot.

## Documents

- `doc/budgets.rst`: the VOUT error and quiescent-current budgets, simulated.
- `doc/design_review.rst`: the findings of the plan's reviews and the runs that cover them.
- `doc/failures.rst`: design failures met on the way, and attempts at rows still open.
