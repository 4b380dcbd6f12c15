#!/usr/bin/env python3
"""The datasheet's curves, drawn from the bench folders of a whole sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure import MeasureError, read_wrdata  # noqa: E402

CORNERS = {"tt": "tt (2.1 V, 27 C)", "ss_cold": "ss_cold (ss, 1.8 V, -40 C)",
           "ff_hot": "ff_hot (ff, 2.4 V, 105 C)"}
SOURCE = "Transistor level with the extracted core (ldo_core)"
LOADS = {"1e-05": "10 uA", "5e-05": "50 uA", "0.001": "1 mA"}


def read(spec, bench, folder, names, start, stop):
    """Columns of one wrdata file, checked to hold names and to span start to stop."""
    path = spec / bench / folder / f"{bench}.dat"
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    cells = path.parent / "cells.spice"
    if not cells.is_file() or "ldo_core, extracted" not in cells.read_text():
        raise MeasureError(f"{cells} does not hold the extracted core")
    columns = read_wrdata(path)
    if list(columns) != names:
        raise MeasureError(f"{path}: columns {' '.join(columns)}, expected {' '.join(names)}")
    scale = columns[names[0]]
    if not scale[0] <= start < stop <= scale[-1]:
        raise MeasureError(f"{path}: runs {scale[0]:g} to {scale[-1]:g}, needs {start:g} to {stop:g}")
    return [np.array(columns[name]) for name in names]


def finish(figure, panels, note=SOURCE):
    """Grid on each panel, a legend on the first, the footnote, and the layout."""
    for axes in panels:
        axes.grid(True, alpha=0.3)
    panels[0].legend(fontsize=8)
    figure.text(0.01, 0.01, note, fontsize=8, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return figure


def transient(title, curves, xlabel):
    """One panel of VOUT against time in us; curves are (time in us, vout, line style)."""
    figure, axes = plt.subplots(figsize=(6, 4))
    for time, vout, style in curves:
        axes.plot(time, vout, linewidth=1, **style)
    axes.set(title=title, xlabel=xlabel, ylabel="VOUT (V)")
    return finish(figure, [axes])


def load_step(spec):
    curves = []
    for corner, label in CORNERS.items():
        time, vout = read(spec, "loadstep", corner, ["time", "v(vout)"], 59.5e-6, 64e-6)
        keep = time >= 59.5e-6
        curves.append(((time[keep] - 60e-6) * 1e6, vout[keep], {"label": label}))
    return transient("Load step 50 uA to 1 mA at 0 us, back at 2 us, 10 ns edges", curves,
                     "Time from the step (us)")


def power_up(spec):
    curves = []
    for color, (corner, label) in enumerate(CORNERS.items()):
        for load, line in (("1e-05", "-"), ("0.001", "--")):
            time, vout = read(spec, "powerup", f"{corner}_iload_{load}", ["time", "v(vout)"], 0, 40e-6)
            curves.append((time * 1e6, vout, {"label": f"{label}, {LOADS[load]}", "color": f"C{color}",
                                              "linestyle": line}))
    return transient("Power-up on a 10 us VIN ramp from 0 V, pd low", curves,
                     "Time from the start of the ramp (us)")


def release(spec):
    curves = []
    for load in ("1e-05", "5e-05"):
        time, vout = read(spec, "release", f"tt_ilow_{load}", ["time", "v(vout)"], 59.5e-6, 66e-6)
        keep = time >= 59.5e-6
        curves.append(((time[keep] - 60e-6) * 1e6, vout[keep], {"label": f"1 mA to {LOADS[load]}"}))
    return transient(f"Release of a 1 mA load at 0 us, 10 ns edge, {CORNERS['tt']}", curves,
                     "Time from the release (us)")


def loop(spec):
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    for load in ("1e-05", "0.001"):
        frequency, gain_db, phase_deg = read(spec, "loop", f"tt_iload_{load}",
                                             ["frequency", "gain_db", "phase_deg"], 0.01, 1e9)
        gain_axes.semilogx(frequency, gain_db, label=LOADS[load], linewidth=1)
        phase_axes.semilogx(frequency, phase_deg, label=LOADS[load], linewidth=1)
    gain_axes.axhline(0, color="0.5", linewidth=0.5)
    phase_axes.axhline(-180, color="0.5", linewidth=0.5)
    gain_axes.set(title=f"Loop gain, {CORNERS['tt']}", ylabel="Gain (dB)")
    phase_axes.set(xlabel="Frequency (Hz)", ylabel="Phase (deg)")
    return finish(figure, [gain_axes, phase_axes])


def psrr(spec):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, label in CORNERS.items():
        frequency, rejection_db = read(spec, "psrr", corner, ["frequency", "rejection_db"], 0.01, 1e8)
        axes.semilogx(frequency, rejection_db, label=label, linewidth=1)
    axes.set(title="Supply rejection at 1 mA", xlabel="Frequency (Hz)", ylabel="PSRR (dB)")
    return finish(figure, [axes])


def model_step(spec):
    """The model bench's two runs at tt: the macromodel and the transistors under one stimulus."""
    folder = spec / "model" / "tt"
    cells = folder / "cells.spice"
    if not cells.is_file() or "ldo_core, extracted" not in cells.read_text():
        raise MeasureError(f"{cells} does not hold the extracted core")
    figure, axes = plt.subplots(figsize=(6, 4))
    for name, label in (("reference_step", "transistors, extracted core"), ("model_step", "macromodel fitted at tt")):
        path = folder / f"{name}.dat"
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        columns = read_wrdata(path)
        if list(columns) != ["time", "v(vout)", "v(vin)"]:
            raise MeasureError(f"{path}: columns {' '.join(columns)}, expected time v(vout) v(vin)")
        time, vout = np.array(columns["time"]), np.array(columns["v(vout)"])
        if not time[0] <= 49.5e-6 < 52e-6 <= time[-1]:
            raise MeasureError(f"{path}: runs {time[0]:g} to {time[-1]:g}, needs 4.95e-05 to 5.2e-05")
        keep = (time >= 49.5e-6) & (time <= 52e-6)
        axes.plot((time[keep] - 50e-6) * 1e6, vout[keep], linewidth=1, label=label)
    axes.set(title=f"Load step 50 uA to 1 mA at 0 us, 10 ns edge, {CORNERS['tt']}", xlabel="Time from the step (us)",
             ylabel="VOUT (V)")
    return finish(figure, [axes], "Model bench of the sign-off run: the macromodel against the transistors")


PLOTS = {"loadstep": load_step, "loop": loop, "psrr": psrr, "powerup": power_up, "release": release,
         "model_step": model_step}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a whole sign-off run, holding spec/")
    parser.add_argument("-o", "--output", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)
    spec = Path(args.run) / "spec"
    try:
        if not spec.is_dir():
            raise MeasureError(f"{spec} is missing")
        # every file is read before any PNG is written
        figures = {name: draw(spec) for name, draw in PLOTS.items()}
    except MeasureError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        path = output / f"{name}.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        print(f"wrote {path}, {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
