#!/usr/bin/env python3
"""LOMITA-RAIL model bench: fits the macromodel to block simulations at one corner and
holds it against the regulator in transistors.

Run by the sign-off as a command bench: it simulates the blocks through $SIGNOFF_HEADER
and $SIGNOFF_NETLIST in $SIGNOFF_DIR, writes the fitted model card model.spice there,
simulates the model and the transistors under one stimulus, and prints its figures as
"name = value". It exits non-zero when a simulation or a fit fails.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit as fit  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BOLTZMANN_OVER_Q = 8.617333262e-5   # V/K
LIGHT, FULL = 10e-6, 1e-3

_FAILED = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error"
                     r"|transient op failed|unable to find definition|unknown model type|no such command",
                     re.I | re.M)


class BenchError(RuntimeError):
    pass


def simulate(deck, folder, params=None):
    """Run one deck of model/ in folder (params go to fit.spice); returns the log text."""
    source = ROOT / "model" / deck
    if params is not None:
        (folder / "fit.spice").write_text(
            "".join(f".param {name}={value:.9g}\n" for name, value in params.items()))
    target = folder / source.name
    target.write_text(source.read_text())
    log = folder / (source.stem + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", source.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    failed = _FAILED.search(text)
    if status != 0 or failed:
        raise BenchError(f"{deck}: ngspice {'exit ' + str(status) if status else failed.group(0).strip()}"
                         f" (see {log})")
    return text


def echoed(text, name):
    """Value of a line 'name = value' in a log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise BenchError(f"the log has no {name}")
    return float(found[-1])


def columns(path):
    data = read_wrdata(path)
    return {name: np.asarray(values) for name, values in data.items()}


def between(data, key, start, stop):
    time = data["time"]
    keep = (time >= start) & (time <= stop)
    return data[key][keep]


def at(data, key, moment):
    return float(np.interp(moment, data["time"], data[key]))


def complex_of(data, name):
    return data[f"real({name})"] + 1j * data[f"imag({name})"]


def subcircuit(path, name):
    """Lines of one .subckt in a netlist, from .subckt to .ends."""
    lines = Path(path).read_text().splitlines()
    start = [n for n, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]]
    if not start:
        raise BenchError(f"{path} has no subcircuit {name}")
    stop = next(n for n in range(start[0], len(lines)) if lines[n].lower().startswith(".ends"))
    return lines[start[0]:stop + 1]


def mim_area(lines, plate):
    """Drawn area of the cap_cmim between plate and vout, um^2: found by its nets, as the
    extracted boost renames its devices."""
    areas = []
    for line in lines:
        words = line.split()
        if len(words) > 3 and "cap_cmim" in words and sorted(words[1:3]) == sorted([plate, "vout"]):
            size = dict(word.split("=") for word in words if "=" in word)
            areas.append(float(size["w"].rstrip("u")) * float(size["l"].rstrip("u")))
    if not areas:
        raise BenchError(f"no cap_cmim between {plate} and vout")
    return sum(areas)


def fit_pass(folder, ut):
    """Pass device, OTA slew currents and VIN current beside the pass device."""
    text = simulate("fit/pass.sp", folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    if echoed(text, "ready_v") < vdd / 2:
        raise BenchError("the bias block did not start in the pass device's fit")
    data = columns(folder / "pass.dat")
    vsg_a, i_a = between(data, "v(vsg)", 26e-6, 119e-6), between(data, "i(vout)", 26e-6, 119e-6)
    vsg_b, i_b = between(data, "v(vsg)", 136e-6, 229e-6), between(data, "i(vout)", 136e-6, 229e-6)
    params = fit.fit_ekv(vsg_a, i_a, ut)
    params["lambda"] = fit.fit_lambda(vsg_a, i_a, np.interp(vsg_a, vsg_b, i_b), vdd - 1.2, vdd - 0.9)
    params["vsd0"] = vdd - 1.2
    # Vsg step from 55 uA to 1 mA, in the transistors and in the fitted law
    params["dvsg"] = float(np.interp(FULL, i_a, vsg_a) - np.interp(55e-6, i_a, vsg_a))
    law = {k: params[k] for k in ("ispass", "vtpass", "npass")}
    params["dvsg_fit"] = float(fit.ekv_vsg(FULL, ut=ut, **law) - fit.ekv_vsg(55e-6, ut=ut, **law))
    if not (i_a[0] < 1e-6 and i_a[-1] > 3e-3):
        raise BenchError(f"the sweep spans {i_a[0]:.3g} to {i_a[-1]:.3g} A, not 1 uA to 3 mA")
    levels = {name: float(np.interp(current, i_a, vsg_a))
              for name, current in (("vsg_10u", LIGHT), ("vsg_1m", FULL), ("vsg_50u", 50e-6),
                                    ("vsg_5u", 5e-6), ("vsg_20u", 20e-6))}
    # saturated OTA currents at the 10 uA, 50 uA and 1 mA levels: the last sample of each
    # vref step (vref 100 mV high makes the OTA sink from the gate, 100 mV low source into it)
    simulate("fit/slew.sp", folder, {name: levels[name] for name in ("vsg_10u", "vsg_50u", "vsg_1m")})
    slew = columns(folder / "slew.dat")
    rows = []
    for start in (33e-6, 45e-6, 57e-6):
        ipass = at(slew, "i(vout)", start - 0.2e-6)
        sink = -at(slew, "i(egate)", start + 2.9e-6)
        source = at(slew, "i(egate)", start + 5.9e-6)
        if sink <= 0 or source <= 0:
            raise BenchError("the OTA's output current does not saturate both ways in the vref steps")
        rows.append((ipass, source, sink))
    rows = np.array(rows)
    for name, column in (("isrc", 1), ("isnk", 2)):
        params[name + "0"], params[name + "1"], params[name + "k"] = fit.fit_knee(rows[:, 0], rows[:, column])
    return params, levels


def fit_core(folder, levels):
    """OTA, gate, Miller network, divider and the core's own capacitance on vout."""
    out, found = {}, {}
    for load, vsg in (("light", levels["vsg_10u"]), ("full", levels["vsg_1m"])):
        for drive in ("sense", "gate", "vout", "vin"):
            if load == "light" and drive in ("vout", "vin"):
                continue
            flags = {f"ac_{name}": int(name == drive) for name in ("sense", "gate", "vout", "vin")}
            text = simulate("fit/core_ac.sp", folder, dict(vsg_op=vsg, **flags))
            found[load, drive] = columns(folder / "core_ac.dat")
            found[load, "op"] = {name: echoed(text, "op_" + name) for name in ("ipass", "iota", "ivin", "fb")}
            # a dead bias block or a pass current far from its level would fit a wrong OTA
            target = LIGHT if load == "light" else FULL
            if echoed(text, "op_ready") < float(os.environ["SIGNOFF_VDD"]) / 2:
                raise BenchError(f"the bias block is not ready at the {load} operating point")
            if not 0.8 * target < found[load, "op"]["ipass"] < 1.25 * target:
                raise BenchError(f"the pass device carries {found[load, 'op']['ipass']:.3g} A at the {load} level")
    f = found["light", "sense"]["frequency"]
    w = 2 * np.pi * f

    # divider: fb against sense, and the current that sense gives at DC
    sense = found["full", "sense"]
    ratio = complex_of(sense, "v(fb)")
    isense = complex_of(sense, "i(vsense)")
    rtotal = 1.0 / abs(isense[0].real)
    out["rbot"] = float(ratio[0].real) * rtotal
    out["rtop"] = rtotal - out["rbot"]
    high = float(abs(ratio[-1]))
    cap_ratio = high / (1 - high)            # cff / cin at high frequency
    corner = float(np.interp(math.sqrt(0.5 * (0.5 ** 2 + high ** 2)), np.abs(ratio), f))
    # the divider's zero-pole pair: the pole lies where the two halves' admittances meet
    rpar = out["rtop"] * out["rbot"] / rtotal
    out["cin"] = 1.0 / (2 * np.pi * corner * rpar * (1 + cap_ratio))
    out["cff"] = cap_ratio * out["cin"]

    # OTA transconductance and its pole, at both loads
    gm, poles, gouts = {}, {}, {}
    for load in ("light", "full"):
        data = found[load, "sense"]
        trans = complex_of(data, "i(egate)") / complex_of(data, "v(fb)")
        gm[load] = float(trans[0].real)
        poles[load] = fit.pole_of(f, trans)
        gate = found[load, "gate"]
        admittance = -complex_of(gate, "i(egate)") / complex_of(gate, "v(gate)")
        found[load, "gate_fit"] = fit.fit_gate_admittance(f, admittance)
        gouts[load] = found[load, "gate_fit"]["gout"]
    i_l, i_f = found["light", "op"]["ipass"], found["full", "op"]["ipass"]
    out["gm1"] = (gm["full"] - gm["light"]) / (i_f - i_l)
    out["gm0"] = gm["light"] - out["gm1"] * i_l
    out["gout1"] = (gouts["full"] - gouts["light"]) / (i_f - i_l)
    out["gout0"] = gouts["light"] - out["gout1"] * i_l
    out["fota"] = poles["light"]
    gate = found["light", "gate_fit"]
    out["cc"], out["rz"] = gate["cc"], gate["rz"]

    # gate capacitance, split into Cgd (seen from vout at high frequency) and Cgs
    full = found["full", "gate"]
    transfer = complex_of(full, "i(vout)") / complex_of(full, "v(gate)")
    branch = 1j * w[-1] * out["cc"] / (1 + 1j * w[-1] * out["cc"] * out["rz"])
    out["cgd"] = max(float(abs(transfer[-1].imag + branch.imag)) / w[-1], 0.0)
    out["cgd"] = min(out["cgd"], gate["cg"])
    out["cgs"] = gate["cg"] - out["cgd"]

    # the core's own capacitance on vout, beside Cc and Cgd
    vout = found["full", "vout"]
    self_admittance = -complex_of(vout, "i(vout)") / complex_of(vout, "v(vout)")
    out["cout_core"] = max(float(self_admittance[-1].imag) / w[-1] - float(branch.imag) / w[-1] - out["cgd"], 0.0)

    # supply feed of the OTA at fixed Vsg, from VIN at low frequency
    vin = found["full", "vin"]
    out["gps"] = float((complex_of(vin, "i(egate)") / complex_of(vin, "v(gate)"))[0].real)

    # offsets that put each load's operating point where the transistors hold it
    out["vsgq"] = levels["vsg_10u"]
    offsets = {}
    for load, vsg in (("light", levels["vsg_10u"]), ("full", levels["vsg_1m"])):
        op = found[load, "op"]
        conductance = out["gout0"] + out["gout1"] * op["ipass"]
        offsets[load] = op["fb"] - 0.6 - (op["iota"] - conductance * (vsg - out["vsgq"])) / gm[load]
    out["vos1"] = (offsets["full"] - offsets["light"]) / (i_f - i_l)
    out["vos0"] = offsets["light"] - out["vos1"] * i_l

    # VIN current beside the pass device
    beside = {load: found[load, "op"]["ivin"] - found[load, "op"]["ipass"] for load in ("light", "full")}
    out["iq1"] = (beside["full"] - beside["light"]) / (i_f - i_l)
    out["iq0"] = beside["light"] - out["iq1"] * i_l
    return out


def fit_boost(folder, levels):
    """The boost's detectors, slow path and clamp."""
    simulate("fit/boost.sp", folder, {name: levels[name] for name in ("vsg_50u", "vsg_5u", "vsg_20u")})
    data = columns(folder / "boost.dat")
    time, vout, fb, gate, sink = (data[k] for k in ("time", "v(vout)", "v(fb)", "i(vbg)", "i(vbv)"))
    out = {}
    # the boost's current from the gate at rest, at the 50 uA level
    out["ileak"] = float(np.mean(gate[(time > 38e-6) & (time < 39.9e-6)]))
    # coupling capacitance: the vout current of a 60 mV fall in 0.5 us, under the dead zones
    keep = (time > 120.1e-6) & (time < 120.4e-6)
    ctotal = float(np.mean(sink[keep])) / (-0.06 / 0.5e-6)
    lines = subcircuit(folder / "cells.spice", "ldo_boost")
    share = mim_area(lines, "droop_source") / (mim_area(lines, "droop_source") + mim_area(lines, "rise_source"))
    out["c1"], out["c2"] = ctotal * share, ctotal * (1 - share)

    # slow path: levels after the 150 mV droop and the 100 mV rise, thresholds on the slow ramps
    out["islo"] = float(np.interp(40.99e-6, time, gate))
    out["ishi"] = -float(np.interp(80.99e-6, time, gate))
    if out["islo"] <= 0 or out["ishi"] <= 0:
        raise BenchError("the slow path does not act after the droop and rise holds")
    out["vtlo"] = _threshold(time, 0.6 - fb, gate, 140e-6, 154e-6, 0.5 * out["islo"])
    out["vthi"] = _threshold(time, fb - 0.6, -gate, 160e-6, 174e-6, 0.5 * out["ishi"])
    slow = {k: out[k] for k in ("islo", "ishi", "vtlo", "vthi")}
    slow["ts"] = 100e-9
    slow["vref"] = 0.6

    # detectors, each fitted to its four fastest ramps (1 to 8 mV/ns) from rest, up to 60 ns
    # after each ramp ends, before the slow path acts; then the slow path's lag
    rel = np.arange(0.0, 220e-9, 0.5e-9)

    def rows(starts, values):
        return np.array([np.interp(start + rel, time, values) for start in starts])
    durations = [150e-9 / 1, 150e-9 / 2, 150e-9 / 4, 150e-9 / 8]
    droops = [48e-6, 56e-6, 64e-6, 72e-6]
    rises = [88e-6, 96e-6, 104e-6, 112e-6]
    for side, starts, c, scale in (("droop", droops, out["c1"], 1.0), ("rise", rises, out["c2"], 100 / 150)):
        current = rows(starts, gate) - np.array([[np.interp(s, time, gate)] for s in starts])
        stops = [duration * scale + 60e-9 for duration in durations]
        detector = fit.fit_detector(rel, rows(starts, vout), rows(starts, fb),
                                    current, side, c, stops, slow)
        for name in ("ib", "nut", "idz", "cdd", "k", "imax", "tb", "rms_ua"):
            out[f"{name}_{side}"] = detector[name]
        if side == "droop":
            # the slow path's lag, from its onset after the two fastest droops
            out["ts"] = fit.fit_slow_lag(rel, rows(starts[2:], vout), rows(starts[2:], fb), current[2:],
                                         detector, slow)
            slow["ts"] = out["ts"]
    # vout sink per unit of gate source, after the fastest rise ends
    after = (time > rises[-1] + 20e-9) & (time < rises[-1] + 80e-9)
    out["kv"] = float(np.sum(sink[after] - np.interp(rises[-1], time, sink))
                      / -np.sum(gate[after] - np.interp(rises[-1], time, gate)))
    # clamp: sourcing at the 5 uA and 20 uA gate levels against the 50 uA level; once the clamp
    # is seen to act between them, the model puts it at their geometric mean, 10 uA
    peak = {}
    for name, start in (("50u", rises[-1]), ("5u", 184e-6), ("20u", 194e-6)):
        keep = (time > start) & (time < start + 100e-9)
        peak[name] = -float(np.min(gate[keep] - np.interp(start, time, gate)))
    low, high = peak["5u"] / peak["50u"], peak["20u"] / peak["50u"]
    if not (low < 0.5 < high):
        raise BenchError(f"the clamp does not act between the 5 and 20 uA levels ({low:.2f}, {high:.2f})")
    out["iclamp"] = math.sqrt(5e-6 * 20e-6)
    return out


def _first(time, condition):
    if not np.any(condition):
        raise BenchError("a threshold is never crossed in the boost's fit")
    return float(time[np.argmax(condition)])


def _threshold(time, overdrive, current, start, stop, level):
    keep = (time >= start) & (time <= stop)
    moment = _first(time[keep], current[keep] > level)
    return float(np.interp(moment, time, overdrive))


def fit_cout(folder):
    simulate("fit/cout.sp", folder)
    data = columns(folder / "cout.dat")
    return float(np.interp(1e6, data["frequency"], data["cap"]))


MODEL_NAMES = {
    # divider
    "rtop": "rtop", "rbot": "rbot", "cff": "cff", "cin": "cin",
    # OTA
    "gm0": "gm0", "gm1": "gm1", "vos0": "vos0", "vos1": "vos1", "fota": "fota", "gout0": "gout0",
    "gout1": "gout1", "vsgq": "vsgq", "gps": "gps", "isrc0": "isrc0", "isrc1": "isrc1", "isrck": "isrck",
    "isnk0": "isnk0", "isnk1": "isnk1", "isnkk": "isnkk", "iq0": "iq0", "iq1": "iq1",
    # pass device, gate and Miller network
    "ispass": "ispass", "vtpass": "vtpass", "npass": "npass", "lambda": "lambda", "vsd0": "vsd0",
    "cgs": "cgs", "cgd": "cgd", "cc": "cc", "rz": "rz",
    # boost
    "c1": "c1", "ib_droop": "ibd", "nut_droop": "nutd", "idz_droop": "idzd", "cdd_droop": "cddd",
    "k_droop": "kd", "imax_droop": "imaxd", "tb_droop": "tbd",
    "c2": "c2", "ib_rise": "ibr", "nut_rise": "nutr", "idz_rise": "idzr", "cdd_rise": "cddr",
    "k_rise": "kr", "imax_rise": "imaxr", "tb_rise": "tbr",
    "kv": "kv", "iclamp": "iclamp", "vtlo": "vtlo", "islo": "islo", "vthi": "vthi", "ishi": "ishi", "ts": "ts",
    "ileak": "ileak",
}


def model_card(params, vdd):
    """The .model line of the fitted macromodel."""
    values = {card: params[name] for name, card in MODEL_NAMES.items()}
    values["vin0"] = vdd
    values["vsw"] = fit.VSW
    values["cout"] = params["cout_array"] + params["cout_core"]
    body = "\n".join(f"+ {name}={value:.6g}" for name, value in values.items())
    return f"* LOMITA-RAIL macromodel, fitted at {os.environ.get('SIGNOFF_CORNER', '?')}\n" \
           f".model lomita_rail_fit lomita_rail\n{body}\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    for name, variable in (("header.spice", "SIGNOFF_HEADER"), ("cells.spice", "SIGNOFF_NETLIST")):
        source = Path(os.environ[variable])
        if source.resolve() != (folder / name).resolve():
            (folder / name).write_text(source.read_text())
    (folder / "top.spice").write_text("\n".join(subcircuit(ROOT / "ip" / "lomita_rail.spice", "lomita_rail")) + "\n")
    for name in ("stimulus.spice",):
        (folder / name).write_text((ROOT / "model" / "bench" / name).read_text())

    ut = BOLTZMANN_OVER_Q * (temp + 273.15)
    params, levels = fit_pass(folder, ut)
    params.update(fit_core(folder, levels))
    params.update(fit_boost(folder, levels))
    params["cout_array"] = fit_cout(folder)
    (folder / "model.spice").write_text(model_card(params, vdd))

    simulate("bench/step.sp", folder)
    model = fit.step_figures(*(columns(folder / "step.dat")[k] for k in ("time", "v(vout)", "v(vin)")))
    (folder / "step.dat").rename(folder / "model_step.dat")
    simulate("bench/reference.sp", folder)
    reference = fit.step_figures(*(columns(folder / "step.dat")[k] for k in ("time", "v(vout)", "v(vin)")))
    (folder / "step.dat").rename(folder / "reference_step.dat")
    simulate("bench/ac.sp", folder)
    ac = columns(folder / "ac.dat")
    light = complex_of(ac, "light")
    full = complex_of(ac, "full")
    pm_light, ugf_light = fit.phase_margin(ac["frequency"], light)
    pm_full, ugf_full = fit.phase_margin(ac["frequency"], full)

    figures = {
        "undershoot_err_pct": abs(model["undershoot_mv"] - reference["undershoot_mv"]) / reference["undershoot_mv"] * 100,
        "undershoot_mv": model["undershoot_mv"],
        "undershoot_tr_mv": reference["undershoot_mv"],
        "recovery_ns": model["recovery_ns"],
        "recovery_tr_ns": reference["recovery_ns"],
        "load_reg_mv": model["load_reg_mv"],
        "load_reg_tr_mv": reference["load_reg_mv"],
        "line_reg_mv_per_v": model["line_reg_mv_per_v"],
        "line_reg_tr_mv_per_v": reference["line_reg_mv_per_v"],
        "vout_light_v": model["vout_light_v"],
        "vout_light_tr_v": reference["vout_light_v"],
        "pm_light_deg": pm_light,
        "pm_full_deg": pm_full,
        "ugf_light_hz": ugf_light,
        "ugf_full_hz": ugf_full,
        "psrr_db": fit.at_frequency(ac["frequency"], ac["rejection"], 10e3),
        "pass_dvsg_mv": params["dvsg"] * 1e3,
        "pass_dvsg_fit_err_pct": abs(params["dvsg_fit"] - params["dvsg"]) / params["dvsg"] * 100,
        "fit_gm_light_us": (params["gm0"] + params["gm1"] * LIGHT) * 1e6,
        "fit_rz_kohm": params["rz"] / 1e3,
        "fit_cc_pf": params["cc"] * 1e12,
        "fit_droop_rms_ua": params["rms_ua_droop"],
        "fit_rise_rms_ua": params["rms_ua_rise"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, MeasureError, KeyError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
