#!/usr/bin/env python3
"""Fit of the LOMITA-RAIL macromodel's parameters to block simulations."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import settle_time  # noqa: E402


class FitError(ValueError):
    pass


def _need(condition, message):
    if not condition:
        raise FitError(message)


def lm(residual, p0, lo, hi, iterations=60):
    """Bounded Levenberg-Marquardt on positive parameters, stepped in their logarithms."""
    x = np.log(np.asarray(p0, float))
    xlo, xhi = np.log(np.asarray(lo, float)), np.log(np.asarray(hi, float))
    _need(np.all(xlo < xhi) and np.all(x >= xlo) and np.all(x <= xhi), "start outside its bounds")
    r = residual(np.exp(x))
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jac = np.empty((r.size, x.size))
        for k in range(x.size):
            dx = np.zeros_like(x)
            dx[k] = 1e-4
            jac[:, k] = (residual(np.exp(np.clip(x + dx, xlo, xhi))) - r) / 1e-4
        grad = jac.T @ r
        normal = jac.T @ jac
        improved = False
        while damping < 1e8:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -grad)
            trial = np.clip(x + step, xlo, xhi)
            r_trial = residual(np.exp(trial))
            cost_trial = float(r_trial @ r_trial)
            if cost_trial < cost:
                improved = abs(cost - cost_trial) > 1e-9 * cost
                x, r, cost = trial, r_trial, cost_trial
                damping = max(damping / 3, 1e-7)
                break
            damping *= 4
        if not improved:
            break
    return np.exp(x), cost


# Pass device

def ekv(vsg, ispass, vtpass, npass, ut):
    """Saturation current of the EKV expression, I = Is ln^2(1 + exp((Vsg - Vt) / (2 n UT)))."""
    return ispass * np.log1p(np.exp((np.asarray(vsg) - vtpass) / (2 * npass * ut))) ** 2


def fit_ekv(vsg, current, ut, low=20e-6, high=2e-3):
    """Is, Vt and n of the EKV expression fitted to Id(Vsg) between low and high, in log current."""
    vsg, current = np.asarray(vsg, float), np.asarray(current, float)
    keep = (current >= low) & (current <= high)
    _need(keep.sum() >= 8, f"the sweep has {keep.sum()} points between {low} and {high} A")
    _need(np.all(np.diff(vsg[keep]) > 0), "Vsg does not rise through the sweep")
    v, i = vsg[keep], current[keep]
    best = None
    for vt in np.linspace(v[0] - 0.3, v[0] + 0.1, 41):
        def residual(p):
            return np.log(ekv(v, p[0], vt, p[1], ut)) - np.log(i)
        p, cost = lm(residual, [1e-3, 1.5], [1e-7, 0.8], [1.0, 4.0], iterations=40)
        if best is None or cost < best[0]:
            best = (cost, p[0], vt, p[1])
    _, ispass, vt0, npass = best

    def residual3(p):
        return np.log(ekv(v, p[0], p[1] - 1.0, p[2], ut)) - np.log(i)
    p, cost = lm(residual3, [ispass, vt0 + 1.0, npass], [1e-7, 0.2 + 1.0, 0.8], [1.0, 1.2 + 1.0, 4.0])
    error = float(np.max(np.abs(residual3(p))))
    return {"ispass": p[0], "vtpass": p[1] - 1.0, "npass": p[2], "error": error}


def ekv_vsg(current, ispass, vtpass, npass, ut):
    """Vsg that carries current in saturation, the inverse of ekv."""
    return vtpass + 2 * npass * ut * np.log(np.expm1(np.sqrt(np.asarray(current, float) / ispass)))


def fit_lambda(vsg, current_a, current_b, vsd_a, vsd_b, low=20e-6, high=2e-3):
    """Relative change of the pass current per volt of Vsd, from two sweeps at the same Vsg points."""
    current_a, current_b = np.asarray(current_a, float), np.asarray(current_b, float)
    _need(vsd_b != vsd_a, "the two sweeps have the same Vsd")
    keep = (current_a >= low) & (current_a <= high) & (current_b > 0)
    _need(keep.sum() >= 8, "too few points for lambda")
    ratio = current_b[keep] / current_a[keep] - 1.0
    return float(np.median(ratio) / (vsd_b - vsd_a))


def fit_knee(current, values):
    """a, b and knee of values = a + b I / (I + knee) through the first and last of three points
    of rising I, the knee chosen to come nearest the middle one."""
    current, values = np.asarray(current, float), np.asarray(values, float)
    _need(current.size == 3 and np.all(np.diff(current) > 0), "three points of rising current are needed")
    best = None
    for knee in np.geomspace(current[0] / 100, current[-1] * 100, 2001):
        shape = current / (current + knee)
        b = (values[2] - values[0]) / (shape[2] - shape[0])
        a = values[0] - b * shape[0]
        miss = abs(a + b * shape[1] - values[1])
        if best is None or miss < best[0]:
            best = (miss, a, b, knee)
    _need(best[0] < 0.1 * np.max(np.abs(values)), "no knee passes within 10% of the three points")
    return best[1], best[2], best[3]


# Core, small signal

def pole_of(frequency, response):
    """Frequency of one real pole fitted to the phase of a response normalised to its first point."""
    frequency, response = np.asarray(frequency, float), np.asarray(response, complex)
    phase = -np.angle(response / response[0])
    keep = (phase > math.radians(5)) & (phase < math.radians(60))
    _need(keep.sum() >= 2, "the response has no phase lag between 5 and 60 degrees")
    poles = frequency[keep] / np.tan(phase[keep])
    return float(np.median(poles))


def fit_gate_admittance(frequency, admittance):
    """gout, Cg, Cc and Rz of Y = gout + jwCg + jwCc / (1 + jwCcRz), from the gate's admittance."""
    f, y = np.asarray(frequency, float), np.asarray(admittance, complex)
    w = 2 * np.pi * f
    gout = float(y[0].real)
    low = float(y[0].imag / w[0])
    high = float(y[-1].imag / w[-1])
    rz0 = 1.0 / max(float(y[-1].real) - gout, 1e-9)
    _need(low > high > 0, "the gate's capacitance does not fall with frequency")

    def model(p):
        cg, cc, rz = p
        return gout + 1j * w * cg + 1j * w * cc / (1 + 1j * w * cc * rz)

    def residual(p):
        d = (model(p) - y) / np.abs(y)
        return np.concatenate([d.real, d.imag])
    p, _ = lm(residual, [high, low - high, rz0], [high / 10, (low - high) / 10, rz0 / 10],
              [high * 10, (low - high) * 10, rz0 * 10])
    return {"gout": gout, "cg": p[0], "cc": p[1], "rz": p[2]}


# Boost

def softplus(x, w):
    return w * np.logaddexp(0.0, x / w)


def boost_response(time, vout, fb, p, side, slow=None, dt=0.25e-9):
    """Gate current of one detector (droop: sink, rise: source) and of the slow path, for
    each row of vout(time). The common-gate source follows vout through c and is pulled
    back by ib exp(dv / nut). Common-gate current above the dead zone idz first swings
    the detector's drain by vsw on cdd, then flows into the diode; the diode current is
    mirrored k times, limited to imax, and lags through two mirrors, by tb each. The slow
    path's comparators lag in two stages, by ts each."""
    time = np.asarray(time, float)
    grid = np.arange(time[0], time[-1], dt)
    v = np.array([np.interp(grid, time, row) for row in np.atleast_2d(vout)])
    f = np.array([np.interp(grid, time, row) for row in np.atleast_2d(fb)])
    sign = -1.0 if side == "droop" else 1.0
    slope = np.gradient(v, dt, axis=1)
    node = np.zeros(v.shape[0])
    drain = np.zeros(v.shape[0])
    out = np.zeros(v.shape[0])
    mirror = np.zeros(v.shape[0])
    slow_mid = np.zeros(v.shape[0])
    slow_out = np.zeros(v.shape[0])
    result = np.empty_like(v)
    rate = p["ib"] / p["c"]
    decay = math.exp(-dt / p["tb"])
    for n in range(grid.size):
        e = np.exp(np.clip(sign * node / p["nut"], -50, 50))
        func = slope[:, n] - sign * rate * (e - 1.0)
        jac = -rate * e / p["nut"]
        node = node + dt * func / (1.0 - dt * jac)
        icg = p["ib"] * np.exp(np.clip(sign * node / p["nut"], -50, 50))
        excess = icg - p["idz"]
        diode = np.maximum(excess, 0.0) * swing(drain, VSW)
        charge = np.where(excess > 0, excess - diode, excess * np.tanh(drain / 0.05))
        drain = np.maximum(drain + dt * charge / p["cdd"], 0.0)
        target = p["imax"] * np.tanh(p["k"] * diode / p["imax"])
        mirror = target + (mirror - target) * decay
        out = mirror + (out - mirror) * decay
        total = out if side == "droop" else -out
        if slow is not None:
            level = (slow["islo"] * _step(slow["vref"] - f[:, n] - slow["vtlo"], 2e-3)
                     - slow["ishi"] * _step(f[:, n] - slow["vref"] - slow["vthi"], 2e-3))
            slow_decay = math.exp(-dt / slow["ts"])
            slow_mid = level + (slow_mid - level) * slow_decay
            slow_out = slow_mid + (slow_out - slow_mid) * slow_decay
            total = total + slow_out
        result[:, n] = total
    return grid, result


VSW = 0.5   # swing of a detector's drain before its diode conducts, V


def swing(drain, vsw):
    """Share of the excess current that the diode takes once the drain has swung by vsw."""
    return _step(drain - vsw, 0.05)


def _step(x, w):
    return 0.5 * (1.0 + np.tanh(x / w))


def fit_detector(time, vout, fb, gate_current, side, c, stops, slow=None):
    """Detector parameters fitted to the gate current of several ramps (rows) that start at
    rest at time 0; row n counts up to stops[n]. c is the coupling capacitance. The dead
    zone is held above the bias: idz = ib (1 + above)."""
    names = ["ib", "nut", "above", "cdd", "k", "imax", "tb"]
    p0 = [0.5e-6, 0.045, 0.5, 0.08e-12, 24.0, 150e-6, 3e-9]
    lo = [0.1e-6, 0.025, 0.05, 0.01e-12, 5.0, 20e-6, 0.2e-9]
    hi = [2.5e-6, 0.1, 5.0, 1e-12, 100.0, 500e-6, 30e-9]
    measured = np.atleast_2d(gate_current)
    time = np.asarray(time, float)
    _need(len(stops) == measured.shape[0], "one stop time a row is needed")

    def parameters(values):
        p = dict(zip(names, values), c=c)
        p["idz"] = p["ib"] * (1 + p.pop("above"))
        return p

    def residual(values):
        grid, model = boost_response(time, vout, fb, parameters(values), side, slow)
        data = np.array([np.interp(grid, time, row) for row in measured])
        counted = grid[None, :] <= np.asarray(stops, float)[:, None]
        return ((model - data) * 1e6)[counted]
    values, cost = lm(residual, p0, lo, hi, iterations=40)
    fitted = parameters(values)
    fitted["rms_ua"] = math.sqrt(cost / residual(values).size)
    return fitted


def fit_slow_lag(time, vout, fb, gate_current, detector, slow):
    """Lag of the slow path that best fits the whole of the rows, the droop detector given."""
    measured = np.atleast_2d(gate_current)
    best = None
    for lag in np.geomspace(10e-9, 1e-6, 41):
        grid, model = boost_response(time, vout, fb, detector, "droop", dict(slow, ts=lag))
        data = np.array([np.interp(grid, time, row) for row in measured])
        cost = float(np.sum((model - data) ** 2))
        if best is None or cost < best[0]:
            best = (cost, lag)
    _need(10e-9 < best[1] < 1e-6, "the slow path's lag lies at an end of its range")
    return float(best[1])


# Figures of the step deck and of the AC deck

def _mean(time, values, start, stop):
    time, values = np.asarray(time, float), np.asarray(values, float)
    _need(time[0] <= start < stop <= time[-1], f"window {start:g} to {stop:g} s is outside the run")
    keep = (time >= start) & (time <= stop)
    _need(keep.sum() >= 2, f"window {start:g} to {stop:g} s holds fewer than two samples")
    return float(np.mean(values[keep]))


def step_figures(time, vout, vin):
    """Figures of the model stimulus: 10 uA until 40 us, 50 uA until the step to 1 mA at 50 us
    (recovery: until VOUT stays within 2% of its level at 58 us), VIN at 1.8 V from 70 to 75 us
    and at 2.4 V from 95 us."""
    time, vout = np.asarray(time, float), np.asarray(vout, float)
    light = _mean(time, vout, 39e-6, 39.9e-6)
    before = _mean(time, vout, 49.5e-6, 49.99e-6)
    keep = (time >= 50e-6) & (time <= 52e-6)
    _need(keep.sum() >= 3, "the step window holds too few samples")
    full = _mean(time, vout, 59e-6, 59.9e-6)
    low, high = _mean(time, vout, 74e-6, 74.9e-6), _mean(time, vout, 99e-6, 99.9e-6)
    vin_low, vin_high = _mean(time, vin, 74e-6, 74.9e-6), _mean(time, vin, 99e-6, 99.9e-6)
    _need(vin_high - vin_low > 0.3, "VIN does not rise between the two line levels")
    return {
        "vout_light_v": light,
        "vout_full_v": full,
        "undershoot_mv": (before - float(np.min(vout[keep]))) * 1e3,
        "recovery_ns": settle_time(list(time), list(vout), 50e-6, 58e-6) * 1e9,
        "load_reg_mv": (light - full) * 1e3,
        "line_reg_mv_per_v": (high - low) / (vin_high - vin_low) * 1e3,
    }


def phase_margin(frequency, loop):
    """Phase margin (deg) and unity-gain frequency of a loop gain that is positive at DC."""
    frequency, loop = np.asarray(frequency, float), np.asarray(loop, complex)
    _need(abs(loop[0]) > 1 and loop[0].real > 0, "the loop gain is not above one and positive at its first point")
    gain = np.abs(loop)
    below = np.nonzero(gain < 1)[0]
    _need(below.size > 0, "the loop gain never falls below one")
    k = below[0]
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = math.log(gain[k - 1]), math.log(gain[k])
    ugf = math.exp(x0 + (0 - y0) * (x1 - x0) / (y1 - y0))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    at_ugf = float(np.interp(math.log(ugf), np.log(frequency), phase))
    return 180.0 + at_ugf, ugf


def at_frequency(frequency, values, target):
    frequency = np.asarray(frequency, float)
    _need(frequency[0] <= target <= frequency[-1], f"{target:g} Hz is outside the sweep")
    return float(np.interp(math.log(target), np.log(frequency), np.asarray(values, float)))
