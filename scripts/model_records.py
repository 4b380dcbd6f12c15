#!/usr/bin/env python3
"""Long records of the fitted macromodel: regulation curves, PSRR and output impedance
against frequency at each corner of a sign-off run, as an RST table and PNG curves."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit as fit  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
FREQUENCIES = (100.0, 10e3, 100e3, 1e6, 10e6)


class RecordError(RuntimeError):
    pass


def corner_lines(header):
    """The .temp and .param lines of a sign-off header."""
    lines = [line for line in Path(header).read_text().splitlines() if line.startswith((".temp", ".param"))]
    if not any(line.startswith(".temp") for line in lines) or not any("vdd=" in line for line in lines):
        raise RecordError(f"{header} has no .temp or vdd")
    return lines


def simulate(folder, model, header, osdi):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "model.spice").write_text(Path(model).read_text())
    (folder / "corner.spice").write_text("\n".join(corner_lines(header)) + "\n")
    (folder / "records.sp").write_text((ROOT / "model" / "bench" / "records.sp").read_text())
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{Path(osdi).resolve()}'\n")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "records.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "records.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=env).returncode
    text = (folder / "records.log").read_text()
    if status or re.search(r"^\s*error\b|singular matrix|no such command|unknown model", text, re.I | re.M):
        raise RecordError(f"ngspice failed in {folder} (see records.log)")
    return {name: read_wrdata(folder / f"{name}.dat") for name in ("load", "line", "spectra")}


def printed(path):
    """The figures that the model bench printed, from its command.log."""
    if not Path(path).is_file():
        raise RecordError(f"{path} is missing")
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def transistor_rows(values_csv, corner):
    """Phase margins at 10 uA and 1 mA and PSRR of the transistors' benches at a corner."""
    if not Path(values_csv).is_file():
        raise RecordError(f"{values_csv} is missing")
    found = {}
    for line in Path(values_csv).read_text().splitlines()[1:]:
        row, where, value = line.split(",")[:3]
        key = {("phase_margin", f"{corner} iload=1e-05"): "pm_light_tr",
               ("phase_margin", f"{corner} iload=0.001"): "pm_full_tr",
               ("psrr", corner): "psrr_tr"}.get((row, where))
        if key:
            found[key] = float(value)
    if len(found) != 3:
        raise RecordError(f"{values_csv} lacks the phase margins or PSRR at {corner}")
    return found


AGREEMENT = [("Undershoot, 50 uA to 1 mA in 10 ns", "mV", "undershoot_mv", "undershoot_tr_mv", "{:.1f}"),
             ("Recovery to within 2 % after the step", "ns", "recovery_ns", "recovery_tr_ns", "{:.0f}"),
             ("VOUT change, 10 uA to 1 mA", "mV", "load_reg_mv", "load_reg_tr_mv", "{:.3f}"),
             ("Line regulation, VIN 1.8 to 2.4 V, 1 mA", "mV/V", "line_reg_mv_per_v", "line_reg_tr_mv_per_v",
              "{:.4f}"),
             ("Phase margin, 10 uA", "deg", "pm_light_deg", "pm_light_tr", "{:.1f}"),
             ("Phase margin, 1 mA", "deg", "pm_full_deg", "pm_full_tr", "{:.1f}"),
             ("PSRR at 10 kHz, 1 mA", "dB", "psrr_db", "psrr_tr", "{:.1f}")]


def agreement_table(rows):
    """RST list-table of the model's figures beside the transistors' at each corner."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Unit"]
    lines += [f"     - {corner}: model / transistors" for corner in rows]
    for label, unit, model, transistors, form in AGREEMENT:
        lines += [f"   * - {label}", f"     - {unit}"]
        lines += [f"     - {form.format(rows[c][model])} / {form.format(rows[c][transistors])}" for c in rows]
    return "\n".join(lines) + "\n"


def figures(data):
    """Regulation and spectra figures of one corner."""
    load, line, spectra = data["load"], data["line"], data["spectra"]
    first = list(load)[0]
    current, vout = np.asarray(load[first]), np.asarray(load["v(vout2)"])
    vin, vline = np.asarray(line[list(line)[0]]), np.asarray(line["v(vout2)"])
    frequency = np.asarray(spectra["frequency"])
    out = {
        "load_mv": (vout[0] - vout[-1]) * 1e3,
        "load_ohm": -float(np.polyfit(current, vout, 1)[0]),
        "line_mv_per_v": (vline[-1] - vline[0]) / (vin[-1] - vin[0]) * 1e3,
    }
    for f in FREQUENCIES:
        out[f"psrr_light_{f:g}"] = fit.at_frequency(frequency, spectra["psrr_light"], f)
        out[f"psrr_full_{f:g}"] = fit.at_frequency(frequency, spectra["psrr_full"], f)
        out[f"zout_{f:g}"] = fit.at_frequency(frequency, spectra["zout"], f)
    return out


def table(rows, run, agreement=""):
    """RST text: the agreement table, then the records at each corner."""
    header = f".. Generated by scripts/model_records.py from the model fits of the sign-off run in {run}; do not edit.\n\n"
    if agreement:
        header += "Model against transistors\n" + "~" * 25 + "\n\n" + agreement + "\nRecords of the model\n" + "~" * 20 + "\n\n"
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Record", "     - Unit"]
    lines += [f"     - {corner}" for corner in rows]
    entries = [("VOUT change, 10 uA to 1 mA", "mV", "load_mv", "{:.3f}"),
               ("Output resistance, slope over 10 uA to 1 mA", "Ohm", "load_ohm", "{:.3f}"),
               ("Line regulation, VIN 1.8 to 2.4 V, 1 mA", "mV/V", "line_mv_per_v", "{:.3f}")]
    for f in FREQUENCIES:
        entries.append((f"PSRR at {f:g} Hz, 10 uA", "dB", f"psrr_light_{f:g}", "{:.1f}"))
        entries.append((f"PSRR at {f:g} Hz, 1 mA", "dB", f"psrr_full_{f:g}", "{:.1f}"))
    for f in FREQUENCIES:
        entries.append((f"Output impedance at {f:g} Hz, 1 mA", "Ohm", f"zout_{f:g}", "{:.3g}"))
    for label, unit, key, form in entries:
        lines += [f"   * - {label}", f"     - {unit}"] + [f"     - {form.format(rows[c][key])}" for c in rows]
    return header + "\n".join(lines) + "\n"


def plot(spectra, out):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for number, (corner, data) in enumerate(spectra.items()):
        f = np.asarray(data["frequency"])
        colour = f"C{number}"
        top.semilogx(f, data["psrr_full"], color=colour, label=f"{corner}, 1 mA")
        top.semilogx(f, data["psrr_light"], "--", color=colour, label=f"{corner}, 10 uA")
        bottom.loglog(f, data["zout"], color=colour, label=corner)
    top.set_ylabel("PSRR (dB)")
    top.legend(fontsize=7, ncol=2)
    top.grid(True, which="both", alpha=0.3)
    bottom.set_ylabel("Output impedance, 1 mA (Ohm)")
    bottom.set_xlabel("Frequency (Hz)")
    bottom.grid(True, which="both", alpha=0.3)
    top.set_title("Macromodel fitted at each corner: PSRR and output impedance", fontsize=10)
    bottom.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a whole sign-off run of signoff/lomita_rail.toml")
    parser.add_argument("--osdi", default="build/model/lomita_rail.osdi")
    parser.add_argument("--work", default="build/records")
    parser.add_argument("--table", default="doc/model_records.rst")
    parser.add_argument("--plot", default="doc/plots/model_spectra.png")
    args = parser.parse_args(argv)
    rows, spectra, compared = {}, {}, {}
    try:
        for corner in CORNERS:
            fitted = Path(args.run) / "spec" / "model" / corner
            for name in ("model.spice", "header.spice"):
                if not (fitted / name).is_file():
                    raise RecordError(f"{fitted / name} is missing")
            compared[corner] = dict(printed(fitted / "command.log"),
                                    **transistor_rows(Path(args.run) / "spec" / "values.csv", corner))
            missing = {key for _, _, model, transistors, _ in AGREEMENT for key in (model, transistors)
                       } - set(compared[corner])
            if missing:
                raise RecordError(f"{fitted / 'command.log'} lacks {' '.join(sorted(missing))}")
            data = simulate(Path(args.work) / corner, fitted / "model.spice", fitted / "header.spice", args.osdi)
            rows[corner] = figures(data)
            spectra[corner] = data["spectra"]
    except (RecordError, MeasureError, fit.FitError, OSError) as error:
        print(f"model records failed: {error}", file=sys.stderr)
        return 1
    Path(args.table).write_text(table(rows, args.run, agreement_table(compared)))
    plot(spectra, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
