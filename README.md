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

The datasheet, `doc/datasheet.rst`, tells you how to connect and use the regulator and its Verilog-A model, with its characteristics and curves.

LOMITA-RAIL has no logic: power-down is handled by transistors in ldo_bias and ldo_ota, so there is no RTL, no OpenROAD flow and no logic fault.

## Blocks

Each block is one SPICE subcircuit under `ip/`, with the reason for each size beside the device. All are hand-written except `ldo_cout`, whose 25 identical units are typed out by `ip/ldo_cout.py` (`make netlists`).

| Cell | Ports | Contents |
|---|---|---|
| lomita_rail | vin vout vref pd vss | top level: ldo_bias, ldo_core, ldo_boost, ldo_cout, with sense tied to vout |
| ldo_core | vin vout sense vref gate fb ibias_n ibias_p ibias_b ready vss | ldo_ota, ldo_pass, ldo_miller, ldo_divider: the drawn core; gate, fb and ibias_b are ports for ldo_boost |
| ldo_ota | vin inp inn out ibias_n ibias_p ibias_b ready replica vout vss | folded-cascode OTA, PMOS pair W/L 350, adaptive tail (2.5 uA + 5 x replica, clamped near 30 uA, on a small fast gate) and sinks, plain PMOS mirror load, replica cascode held at vout by a diode fed 1:8 of the replica current and 20 nA, ready pull-up on the gate, follower that holds vout at 0 V when the gate falls at the release of pd |
| ldo_boost | vin vout fb vref gate ibias_b vss | droop path (1 pF into a common-gate NMOS, x24 sink), rise path (1.5 pF, x24 source into the gate and a mirrored sink from vout), line path (1 pF from VIN into a common-gate NMOS, onto the droop path's sink), slow path (two comparators at about +-19 mV on fb, 10 uA, the fb-low sink soft-started over about 3 us), sourcing clamp that trips near 5.5 uA of pass current (a 1:30 replica of the pass device), cross-resets that re-arm each coupling node after the opposite edge (so a train of pulses finds both paths ready), a 6 to 14 uA sink from vout while fb is high, and a return path that sinks about 4 uA from the gate for about 1.5 us after fb leaves its high band while the pass device carries under 10 uA |
| ldo_pass | vin gate vout replica | pass PMOS 600u/0.5u in 240 fingers, replica of one finger |
| ldo_miller | gate vout vss | Cc 10 pF of cap_cmim in series with Rz 4 kOhm of rppd |
| ldo_divider | sense fb vss | eight 30 kOhm rhigh units, 1:1, 5 uA, with 1 pF across the upper half |
| ldo_bias | vin pd ibias_n ibias_p ready vss | Vgs/R self-biased mirror on 600 kOhm of rppd with 0.5 pF on the follower's gate as its dominant pole, start-up device switched off by a conduction detector, ready from a regulation detector (M1 copy) in series with a supply check, pd level shifter, ibias_p held at VIN until the supply check passes, so that the OTA's tail starts after its folding sinks; ready and the supply check wait for the conduction detector, so the power-up order does not rest on charge left from before a loss of VIN |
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

The figures below come from one whole CI run of this tree (`.ci/run` on a clean clone with an empty HOME, 2483 s on 8 cores), which ran `signoff run` on each configuration; every configuration ended SIGNOFF PASS. In `signoff/lomita_rail.toml` every bench simulates the four drawn leaves (ldo_core, ldo_bias, ldo_boost, ldo_cout), each extracted with its wiring capacitance, joined by the schematic top level (marked extracted). The rows marked macro come from `signoff/lomita_rail_macro.toml`, which extracts the whole macro at once with the routes between the blocks. The rows of `signoff/lomita_rail_op.toml` simulate schematics only. Each entry is the worst value at that corner. Corners are tt (2.1 V, 27 C), ss_cold (ss, 1.8 V, -40 C, res and cap wcs) and ff_hot (ff, 2.4 V, 105 C, res and cap bcs). `signoff/pending` lists every row that is not met and every part not built yet.

| Figure | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| VOUT over line and load, 30 mismatch samples | 1.16 to 1.24 V | 1.1924 to 1.2059 | 1.1930 to 1.2055 | 1.1926 to 1.2071 | extracted | met |
| VOUT after release of pd, 10 uA and 1 mA | 1.16 to 1.24 V | 1.2000 | 1.2000 | 1.2000 | extracted | met |
| Phase margin, 10 uA / 1 mA | 45 deg min | 58.1 / 96.9 | 60.2 / 103 | 59.0 / 87.9 | extracted | met |
| Undershoot, 50 uA to 1 mA, 10 ns edges | 200 mV max | 133 | 120 | 148 | extracted | met |
| Undershoot, stretch goal | 120 mV max | 133 | 120 | 148 | extracted | missed at tt and ff_hot (stretch); three attempts in the design failures |
| Recovery after the step | 1000 ns max | 387 | 392 | 380 | extracted | met |
| PSRR at 10 kHz, 1 mA | 40 dB min | 45.5 | 46.3 | 44.4 | extracted | met |
| Power-up settling, 10 us ramp | 20 us max | 12.7 | 16.7 | 11.0 | extracted | met |
| Power-up peak | 1.32 V max | 1.217 | 1.217 | 1.244 | extracted | met |
| Power-up after 50 or 500 us at 0 V (VIN down in 1 us): settling | 20 us max | 11.7 | 15.0 | 11.5 | extracted | met |
| Power-up after 50 or 500 us at 0 V: peak | 1.32 V max | 1.218 | 1.221 | 1.307 | extracted | met |
| Start-up device current after start-up | 1% max | 0.00042 | 0.00033 | 0.00076 | extracted | met |
| Quiescent current at 10 uA load | 120 uA max | 24.8 |  |  | extracted | met |
| Model undershoot against transistors, same step | 15% max | 4.9 |  |  | model, extracted | met |
| Core alone: phase margin at 10 uA | 45 deg min | 59.5 | 62.8 | 57.1 | extracted | met (ldo_core) |
| Release peak, 1 mA to 50 uA | 1.32 V max | 1.302 | 1.292 | 1.314 | extracted | met |
| Release recovery, 1 mA to 50 uA | 1000 ns max | 316 | 270 | 358 | extracted | met |
| Release to 10 or 50 uA: peak | 1.32 V max | 1.305 | 1.295 | 1.319 | extracted | met |
| Release to 10 or 50 uA: lowest VOUT after the peak | 1.16 V min | 1.190 | 1.193 | 1.178 | extracted | met |
| Release to 10 or 50 uA: recovery | 1000 ns max | 646 | 583 | 689 | extracted | met |
| Pulse train, six 1 mA pulses of 100 ns every 200 ns: drop | 200 mV max | 146 | 138 | 161 | extracted | met |
| Pulse train: peak | 1.32 V max | 1.250 | 1.245 | 1.268 | extracted | met |
| Clamp trip, 30 mismatch samples | 7 uA max | 6.45 | 6.78 | 5.42 | extracted | met |
| Line step 1.8 to 2.4 V and back, 1 us edges: rise / fall | 200 mV max | 142 / 108 | 122 / 92.0 | 168 / 124 | extracted | met |
| Enable with VIN up: peak | 1.32 V max | 1.220 | 1.219 | 1.218 | extracted | met |
| Enable with VIN up: settling | 20 us max | 9.01 | 10.3 | 8.20 | extracted | met |
| Burst: drop when 1 mA returns 0.1 to 1 us after a release | 200 mV max | 149 | 134 | 166 | extracted | met |
| Burst: release peak | 1.32 V max | 1.305 | 1.294 | 1.319 | extracted | met |
| Brown-out, VOUT after a 1 ms ramp and a dip to 1.15 V | 1.16 to 1.24 V | 1.2002 | 1.2002 | 1.2010 | extracted | met |
| Brown-out, highest VOUT | 1.32 V max | 1.254 | 1.218 | 1.277 | extracted | met |
| VOUT with pd high, before / after operation | 0.05 V max | 0.000016 / 0.000051 | 0.000022 / 0.000034 | 0.00044 / 0.00038 | extracted | met |
| VIN current with pd high, before / after operation | 1 uA max | 0.021 / 0.086 | 0.011 / 0.062 | 0.067 / 0.15 | extracted | met |
| Lowest VOUT at power-up / function / enable | -0.05 V min | -0.00055 / -0.00057 / -0.00066 | -0.00080 / -0.00049 / -0.00075 | 0 / 0 / -0.00027 | extracted | met |
| VIN when ready rises, 10 us ramp | 1.6 V max | 1.499 | 1.578 | 1.415 | extracted | met |
| Line regulation, 1 mA / load regulation, VIN at the corner's | 3.3 mV/V / 2 mV/mA max | 0.00833 / 0.277 | 0.00667 / 0.177 | 0.0317 / 0.890 | extracted | met |
| Dropout at 1 mA (VOUT 2% low) | 600 mV max | 189 | 337 | 109 | extracted | met |
| Output noise 10 Hz to 100 kHz, 1 mA | 40 uVrms max | 26.1 | 25.8 | 26.1 | extracted | met |
| Bias loop after a release of pd: current ripple / fall of ready | 1% / 10% max | 0 / 0.000095 | 0 / 0.00017 | 0 / 0.000083 | extracted | met |
| Bias core current once started, 10 us and 1 ms ramps | 0.5 to 2 uA | 1.01 | 1.09 | 0.845 | extracted | met |
| Bias currents ibias_n / ibias_p, into the OTA's own diodes | 0.5 to 2 uA | 0.999 / 0.999 | 1.08 / 1.05 | 0.837 / 0.852 | extracted | met |
| Boost slow-path current when settled, 30 mismatch samples | 1 uA max | 0.0000021 | 0.00000000068 | 0.00088 | schematic | met |
| Least Vds over Vdsat, OTA signal path and boost bias sinks | 50 mV min | 111.6 | 63.88 | 108.7 | schematic | met |
| Replica drain from vout, 10 uA and 1 mA, VIN 1.8 to 2.4 V | 50 mV max | 34.5 | 31.1 | 39.1 | schematic | met |
| Least folding-branch current, 0 to 1 mA, VIN 1.8 to 2.4 V | 1 uA min | 2.43 | 2.63 | 2.00 | schematic | met |
| Model: phase margin at 10 uA / 1 mA | 45 deg min | 59.5 / 104.3 | 60.7 / 107.9 | 61.0 / 94.41 | model | met |
| Model: PSRR at 10 kHz, 1 mA | 40 dB min | 45.2 | 45.9 | 44.2 | model | met |
| Whole macro: phase margin at 10 uA / 1 mA | 45 deg min | 58.0 / 96.8 | 60.1 / 103 | 58.9 / 87.7 | macro | met |
| Whole macro: undershoot | 200 mV max | 134 | 120 | 149 | macro | met |
| Whole macro: release peak to 50 uA / to 10 or 50 uA | 1.32 V max | 1.302 / 1.305 | 1.292 / 1.295 | 1.314 / 1.319 | macro | met |
| Whole macro: PSRR at 10 kHz, 1 mA | 40 dB min | 45.5 | 46.3 | 44.4 | macro | met |
| Whole macro: pulse train drop | 200 mV max | 146 | 138 | 161 | macro | met |

The upper rows are the specification's, the lower ones (from the core alone on) are the design's own. Model rows come from the `model` bench: the macromodel fitted at that corner, and for the undershoot the transistors under the same stimulus. The planted faults were caught in the same run: `startup_never_off`, `startup_held_off` and `droop_sink_on_vout` in the regulator's configuration, `divider_tap_off` in the core's and `droop_sink_on_vout` in the boost's. The mismatch samples are drawn anew when a block gains devices or is drawn, so this run's samples are other draws than the former run's. The stretch goal for the undershoot is printed and gates nothing. The release peak reaches 1.319 V at ff_hot on the leaves and on the whole macro, 1 mV under its limit: the aim of 1.30 V that would leave room for the mixed corners is not reached (design failures, 'Release peak at ff_hot above the 1.30 V aim'), and at five crossings of the ranges the peak passes 1.32 V and the recovery to 10 uA passes 1 us (see Crossings).

## Model

`model/lomita_rail.va` is a Verilog-A macromodel of the whole regulator (ports `vin vout sense vref pd vss`): the divider, the OTA as a transconductance after one pole with its slew limits and output conductance, the pass device as one EKV expression, Cc with Rz, the gate's capacitances, the output capacitance, and the boost's droop and rise detectors and slow path. Its parameters are fitted at each corner by the `model` bench of `signoff/lomita_rail.toml`, a command bench (`scripts/model_bench.py`, fits in `scripts/model_fit.py`) that simulates the drawn core, the boost, the bias block and the capacitor array in block decks (`model/fit/`), writes the card, and simulates the model and the transistors under one stimulus (`model/bench/`). The sign-off holds the model's undershoot within 15% of the transistors' at tt (row `model_undershoot`) and the model's own phase margins and PSRR at each corner. The planted fault `droop_sink_on_vout` (the droop mirror draining vout instead of the gate) moves the model's undershoot and parts it from the transistors', so that row fails. The datasheet's section "Verilog-A model" lists what the model holds and what it leaves out.

## Layout

Every block is drawn by one klayout.db script under `layout/`, with the kit's PCells: the core's four blocks (joined by `layout/ldo_core.py`), the bias block, the boost and the output array, and `layout/lomita_rail.py` joins the four leaves into the macro that a chip places. `make layout` writes `build/gds/CELL.gds` for each and the macro's LEF, `build/lef/lomita_rail.lef` (its size, each pin on its own metal, every other metal under OBS). `layout/kit.py` holds the kit's layer numbers and the few drawing steps that every block shares (placing a PCell, a gate contact, a via stack, a pin).

![The macro lomita_rail](doc/lomita_rail_layout.png)

The macro is 520 x 321.53 um, 0.167 mm^2 on its outline. Its top row holds the bias block, the boost and the core side by side; the output array lies under the full width. VIN runs along the top edge and vss along the bottom edge on 10 um of TopMetal1; vout is the array's 10 um TopMetal1 strap between the row and the array, and the core's divider reads vout there (sense is routed to the array's strap, not to the pass drain). The bias lines cross the boost on Metal4; gate and fb run from the boost's right edge to the core on Metal5 and Metal4, 0.2 um wide.

| Pin | Layer | Edge | Place (um, from the lower left corner) |
|---|---|---|---|
| vin | TopMetal1 | top | 0 to 520, 311.53 to 321.53 |
| vout | TopMetal1 | left and right | 0 to 10 and 510 to 520, 171 to 181 |
| vss | TopMetal1 | bottom | 0 to 520, 0 to 10 |
| vref | Metal3 | top | 173.95 to 174.95, 320.53 to 321.53 |
| pd | Metal3 | top | 53.85 to 54.85, 320.53 to 321.53 |

| Block | Size | Matching |
|---|---|---|
| ldo_ota | 226 x 74 um | input pair A B B A in common centroid with a dummy at each end, in its own well; folding sinks, adaptive sinks and PMOS loads interdigitated; replica mirror in one row |
| ldo_pass | 56 x 27 um | 240 fingers in five rows, the replica finger in the middle of the array; ntap ring on vin and ptap ring on vss all round |
| ldo_miller | 100 x 84 um | four 41 um cmim units, bottom plates on vout, Rz on the gate side |
| ldo_divider | 63 x 53 um | eight rhigh units in common centroid (U L L U U L L U) with a dummy at each end, fb tapped at the centre, Cff with its top plate on fb |
| ldo_core | 343 x 140 um, 48,004 um^2 | the OTA on the left, a routing column, the pass device with the Miller network below it, the divider under the OTA; vin on TopMetal1 |
| ldo_bias | 60 x 140 um, 8,390 um^2 | M3, M4 and their copies (XMON, XMDC) as eight fingers on one gate, M3 and M4 on one centroid, XMRP and XMVQ at its ends; M1 and XMOP as A B B A with XMRM on the same gate bar; the 600 kOhm rppd as one serpentine of 16 segments with a dummy at each end; the start-up device about 80 um from the mirror; XCS (sense) over the routing above the small MIMs |
| ldo_boost | 115 x 140 um, 16,080 um^2 | both comparator pairs D A B B A D in their tails' wells, their load mirrors A B A B A A B A B A under them; droop, rise, line and output-sink mirrors with the diode fingers among the outputs; MIM bottom plates on vout, VIN and vss; the clamp section (its 1:30 replica of the pass device) at the right edge, beside the core |
| ldo_cout | 520 x 181 um | 25 cmim units of 52 x 52 um in 9 x 3 places (the middle row's ends left free), bottom plates joined in one Metal5 sheet on vss, top plates in one TopMetal1 sheet on vout |

Each drawn cell passes the kit's DRC with no error and matches its schematic in LVS: the core in `signoff/ldo_core.toml`, the bias block, the boost and the array each in a configuration of its own, and the macro against `ip/lomita_rail.spice` in `signoff/lomita_rail_macro.toml`. The kit's DRC deck misses two rules that the specification asks for: LU.b (it passes an N+ area that is only partly within 20 um of a tie) and the spacing beside wide metal (it passes two wide lines that face each other too closely). `scripts/check_rules.py` measures both on every drawn cell and on the macro (`make rules`, run by CI), and both stay in `signoff/pending` as 'tool:' rows.

Where each row is judged: the rows of `signoff/lomita_rail_macro.toml` (phase margin at 10 uA and 1 mA, undershoot, the release peaks, PSRR at 10 kHz, the train's drop) on the whole extracted macro, with the routes between the blocks; every other row of the regulator in `signoff/lomita_rail.toml`, on the four leaves extracted one by one and joined by the schematic top level, which holds no wire load of its own.

## Configurations

| Configuration | Kind | Simulates | Holds |
|---|---|---|---|
| `signoff/ldo_core.toml` | analog | the extracted core alone, on bench bias currents, with the 100 pF array | DRC, LVS, extraction; the core's phase margin at 10 uA and its operating point; the planted layout fault `divider_tap_off` |
| `signoff/ldo_bias.toml` | analog | the extracted bias block alone, on the OTA's bias diodes | DRC, LVS, extraction; ibias_n and ibias_p after a VIN ramp |
| `signoff/ldo_boost.toml` | analog | the extracted boost alone, its gate held near its light-load level | DRC, LVS, extraction; the current it draws from the gate for a 100 mV droop; the planted fault `droop_sink_on_vout` |
| `signoff/ldo_cout.toml` | analog | the extracted output array alone | DRC, LVS, extraction, its LEF; its capacitance at 10 kHz |
| `signoff/lomita_rail.toml` | models | the whole regulator: the four leaves extracted, joined by the schematic top level | every row of the specification and the design's own rows; the planted faults `startup_never_off`, `startup_held_off` and `droop_sink_on_vout` |
| `signoff/lomita_rail_macro.toml` | analog | the whole macro extracted at once, with the routes between the blocks | DRC, LVS, extraction and LEF of the macro; phase margin, undershoot, release peaks, PSRR and the pulse train on it |
| `signoff/lomita_rail_op.toml` | models | the whole regulator as schematics | rows that read operating points of devices inside the blocks (headroom, replica drain, folding current, the boost's slow path), which the extraction renumbers; the extraction adds only capacitance, so the DC points are the schematic's |

## Using it

You need ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, OpenVAF, Python 3 and `signoff`, the project's sign-off command, which is installed on the design machines. Only a run whose last line reads SIGNOFF PASS is signed off. In the last CI run all seven configurations ended SIGNOFF PASS. `signoff/pending` holds the two 'tool:' rows, whose own check (`make rules`) stands in, and the project's own open items: the release peak and the release recovery, which miss at some crossings outside CI on the drawn leaves, the brown-out transient that stops on a time step at one crossing, and CI's time. The last whole CI run (`.ci/run` on a clean clone with an empty HOME) took 2483 s on 8 cores, over the 30 minutes aimed at; on 2 cores expect about three times as long.

| Command | What it does |
|---|---|
| `make run` | builds what it needs (the compiled model and the drawn cells), then simulates the whole regulator at tt and prints VOUT at 10 uA and 1 mA (the `function` bench); the first command on a fresh clone |
| `make test` | sets up a Python environment in `build/venv` and runs the tests (the command that `.ci/run` calls) |
| `make sim BENCH=loop CORNER=ff_hot` | one bench at one corner, with its deck and log left under `build/signoff` |
| `make layout` | draws every block and the macro into `build/gds/` and writes the LEF of the macro and of the array into `build/lef/` |
| `make rules` | the project's own LU.b and wide-metal spacing check on every drawn cell and the macro |
| `make layout-png` | redraws `doc/ldo_core_layout.png` and `doc/lomita_rail_layout.png` from the built GDS |
| `make signoff` | the whole sign-off run of every configuration |
| `make model` | compiles the Verilog-A macromodel with OpenVAF into `build/model/lomita_rail.osdi` |
| `make datasheet RUN=build/signoff/lomita_rail` | redraws the datasheet's curves (`doc/plots/`) and its results table (`doc/datasheet_results.rst`) from a whole sign-off run |
| `make records RUN=build/signoff/lomita_rail` | the model's long records from that run's fits: regulation, PSRR and output impedance against frequency at each corner (`doc/model_records.rst`, `doc/plots/model_spectra.png`) |
| `make cards RUN=build/signoff/lomita_rail` | copies that run's fitted model cards into `model/cards/` |
| `make crossings` | the shorter benches at eight crossings of the ranges, outside CI (about 25 minutes on 8 cores) |

To simulate the regulator in a deck of your own, include `ip/lomita_rail.spice`, which includes its blocks, and load the kit's corner libraries for MOS (hv), resistors and capacitors.

Without the sign-off command you can run any bench with plain ngspice: `bench/corners/` holds one short include file a corner (`tt.spice`, `ss_cold.spice`, `ff_hot.spice`) with the kit's `.lib` lines for hv MOS, resistors and capacitors, the corner's temperature, its `vdd` and `vlogic`, and the lines that load the kit's compact models. Give it after the bench, so that its parameters take the place of the bench's, from the project's root:

```
PDK=ihp-sg13g2 ngspice -b bench/noise.sp bench/corners/ss_cold.spice
```

This runs the blocks as schematics (`ip/`), not the drawn and extracted cells; a bench with a swept parameter (`iload`, `ilow`, `ibase`) runs at the value its `.param` line gives. At tt the line above prints `noise_uvrms = 26.122`.

## Benches

The benches under `bench/` are plain ngspice decks. Each feeds VIN from `{vdd}` through 0.5 Ohm with 100 pF of supply pad and bond capacitance, vref at 0.6 V through 10 kOhm and pd from `{vlogic}` with 1 ns edges. The load is a current sink with compliance, i = iload(t) x min(1, max(0, v(vout)/0.2)), with 10 ns edges, so an unpowered output reads near 0 V. Transient benches start from a real VIN ramp, and idle currents come from settled transients.

| Bench | Measures |
|---|---|
| regulation | VOUT at VIN 1.8, 2.1, 2.4 V and 10 uA, 1 mA; line regulation (mV/V) and load regulation (mV/mA) |
| slowpath | the same stimulus: the boost's slow-path current at the settled points (schematic only) |
| dropout | VIN falling slowly from the corner's level at 1 mA: VIN - VOUT where VOUT has fallen 2% |
| noise | output noise from 10 Hz to 100 kHz at 1 mA, `.noise` at the settled operating point |
| train | six 1 mA pulses of 100 ns every 200 ns from 10 or 50 uA: drop below the base level, peak |
| clamp | load falling slowly to below the divider's current: the pass current at which the boost's sourcing clamp trips |
| headroom | slow load sweep from 0 to 1 mA: least Vds over Vdsat of the OTA's signal-path devices and the boost's bias sinks, the replica drain's distance from vout at 10 uA and 1 mA, least folding-branch current (schematic only) |
| function | pd high, release, 10 uA, 1 mA, pd high again: VOUT in each state, VIN current with pd high |
| loop | loop gain broken between vout and sense by a series source: phase margin, unity-gain frequency, gain margin |
| loadstep | 50 uA to 1 mA and back, each level 2 us: undershoot, recovery, release overshoot and recovery |
| burst | 1 mA released to 10 or 50 uA and applied again after 100 ns to 1 us |
| psrr | AC on VIN at 1 mA |
| linestep | VIN 1.8 to 2.4 V and back with 1 us edges at 10 uA and 1 mA: largest rise and fall of VOUT |
| release | 1 mA released to 10 or 50 uA: peak, lowest VOUT after the peak, recovery |
| enable | pd released with VIN settled, at 10 uA and 1 mA: peak and settling |
| powerup | 10 us VIN ramp: settling, peak, VIN at ready |
| brownout | 1 ms VIN ramp, dip to 1.15 V and back |
| powercycle | VIN settled, down to 0 V in 1 us, 50 or 500 us at 0 V (`toff`), back on a 10 us ramp, pd low: peak and settling from the start of the ramp |
| quiescent | VIN current less load current at 10 uA |
| biasstart | ldo_bias alone on 10 us and 1 ms ramps: start-up device current as a share of the mirror current |
| biaspins | ldo_bias with the OTA's diode loads: both bias currents with their sign, and the off state |
| biasrelease | ldo_bias alone, pd released at 20 us with VIN up: ripple of the bias current 20 to 40 us after the release, fall of ready from 5 us after it |
| core_loop | ldo_core alone on bench bias currents with the 100 pF array, loop broken at sense: phase margin at 10 uA (configuration `ldo_core`) |
| model | a command bench (`scripts/model_bench.py`): block decks of the core, the boost, the bias block and the capacitor array (`model/fit/`), the fit of the macromodel, then the model and the transistors under one stimulus (`model/bench/`): undershoot and its error, recovery, load and line regulation, and the model's phase margins and PSRR |

The bias benches load the pins with the OTA's own bias diodes and the lines' capacitance. The loop, psrr and noise benches take their operating point from an 80 us transient, because the DC iteration fails on the bias loop. Settling and recovery times are measured by `scripts/measure.py` from the waveform that the bench writes into its own run folder.

## Crossings

The three corners of the sign-off pair slow devices with low VIN, cold and slow passives, and fast devices with high VIN, heat and fast passives. `make crossings` (`sweeps/crossings.toml`) runs the benches biasstart, biasrelease, function, loop, psrr, loadstep, burst, powerup, brownout, linestep, release, enable and train at fourteen corners that cross those pairings (`JOBS`, `CORNERS` and `BENCHES` narrow a run):

| Corner | Process | VIN | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| ff_hot_low_vin | ff | 1.8 V | 105 C | fast | fast |
| ss_cold_high_vin | ss | 2.4 V | -40 C | slow | slow |
| ss_cold_fast_passives | ss | 1.8 V | -40 C | fast | fast |
| ff_hot_slow_passives | ff | 2.4 V | 105 C | slow | slow |
| sf_cold_high_vin | sf | 2.4 V | -40 C | slow | slow |
| fs_cold_high_vin | fs | 2.4 V | -40 C | slow | slow |
| sf_hot_low_vin | sf | 1.8 V | 105 C | fast | fast |
| fs_hot_low_vin | fs | 1.8 V | 105 C | fast | fast |
| ss_hot_high_vin | ss | 2.4 V | 105 C | slow | slow |
| ff_cold_low_vin | ff | 1.8 V | -40 C | fast | fast |
| sf_hot_slow_res_fast_cap | sf | 1.8 V | 105 C | slow | fast |
| sf_hot_fast_res_slow_cap | sf | 1.8 V | 105 C | fast | slow |
| fs_cold_slow_res_fast_cap | fs | 2.4 V | -40 C | slow | fast |
| fs_cold_fast_res_slow_cap | fs | 2.4 V | -40 C | fast | slow |

The regulation, quiescent, biaspins, clamp (a row of 30 mismatch samples) and headroom benches are not run there. The whole run took about 90 minutes at two benches at a time.

The first whole run, before the boost and the array were drawn (boost as schematic, the bias block drawn for the later crossings), gave 532 row figures. At ss, 105 C, 2.4 V (the case that the review found) the release to 10 uA recovers in 885 ns and peaks at 1.309 V. Three cases missed: `ready` at VIN 1.643 V at ss_hot_high_vin (mended then by XCE in the bias block, 1.539 V; with the power-up order of today it reads 1.558 V, see below), the brown-out bench at fs_cold_fast_res_slow_cap stopped on a time step too small (mended: 1 TOhm from each node, VOUT 1.2002 V), and the release to 10 uA at ff_hot_low_vin recovered in 1350 ns (not mended). The stretch goal for the undershoot was missed at seven crossings (137.8 mV at worst); it gates nothing.

After the boost and the array were drawn, the release bench alone was run again at the fourteen crossings (`BENCHES=release make crossings`, the four leaves extracted). It misses at several of them, and both cases stay in `signoff/pending`:

| Crossing | Peak, to 10 / 50 uA | Lowest VOUT after the peak | Recovery, to 10 / 50 uA |
|---|---|---|---|
| sf_hot_slow_res_fast_cap | 1.3299 / 1.3257 V | 1.1835 V | 836 / 505 ns |
| fs_hot_low_vin | 1.3256 / 1.3215 V | 1.1739 V | 1636 / 367 ns |
| sf_hot_low_vin | 1.3256 / 1.3216 V | 1.1801 V | 677 / 369 ns |
| ff_hot_low_vin | 1.3226 / 1.3186 V | 1.1763 V | 1519 / 372 ns |
| sf_hot_fast_res_slow_cap | 1.3165 / 1.3129 V | 1.1755 V | 1826 / 497 ns |
| fs_cold_slow_res_fast_cap | 1.2970 / 1.2942 V | 1.1754 V | 1226 / 179 ns |
| ff_cold_low_vin | 1.2945 / 1.2917 V | 1.1740 V | 1041 / 176 ns |
| ss_hot_high_vin | 1.3198 / 1.3161 V | 1.1823 V | 960 / 646 ns |
| ff_hot_slow_passives | 1.3150 / 1.3115 V | 1.1786 V | 961 / 625 ns |

The other five crossings hold the release rows (peak 1.300 V or less, recovery 570 ns or less). The limits are 1.32 V for the peak and 1000 ns for the recovery. The recovery after a release to 10 uA also fails at ff, 2.4 V, -40 C with fast passives, which the crossings do not run: VOUT dips just under the 2% band after the peak there, as at ff_cold_low_vin.

With the bias block's power-up order as it is now (ready, the supply check and the OTA's bias wait for the conduction detector), the powerup and brownout benches were run again at the fourteen crossings (`signoff sim sweeps/crossings.toml powerup brownout`, the four leaves extracted). Peak and settling at power-up hold everywhere (1.232 V and 15.0 us at worst), and ready rises at VIN 1.338 to 1.592 V (1.592 V at ss_cold_fast_passives, 1.558 V at ss_hot_high_vin). The brown-out rows hold at thirteen crossings (peak 1.287 V at worst); at ss_cold_fast_passives the brown-out transient stops with a time step too small at the start of the dip, and runs with 10 GOhm from each node instead of 1 TOhm (VOUT 1.2009 V, peak 1.2265 V); that case is in `signoff/pending`. The powercycle bench, run once at ss, -40 C, 2.4 V with slow passives (crossing ss_cold_high_vin) and at ff, -40 C, 2.4 V with fast passives (ff_hot with `--at temp=-40`), peaks at 1.222 and 1.269 V and settles within 10.6 us. The other benches were not run again on the drawn leaves.

The crossings are not in CI.

## Documents

- `doc/datasheet.rst`: the datasheet, with `doc/datasheet_results.rst` and `doc/model_records.rst` generated from a named whole sign-off run.
- `doc/budgets.rst`: the VOUT error and quiescent-current budgets, simulated.
- `doc/design_review.rst`: the findings of the reviews of the plan and of the landed regulator, and the runs that cover them.
- `doc/failures.rst`: design failures met on the way, and attempts at rows still open.
- `doc/ldo_core_layout.png`: the drawn core, drawn from the built GDS by `make layout-png`.
- `doc/lomita_rail_layout.png`: the whole macro, drawn from the built GDS by `make layout-png`.
