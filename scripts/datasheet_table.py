#!/usr/bin/env python3
"""The datasheet's table of results: the worst value of each figure at each corner of a sign-off run."""

import argparse
import csv
import math
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
HEADER = ["row", "where", "value", "unit", "netlist"]

# row of values.csv, worst end, corners it is run at, what the datasheet calls it, limit
FIGURES = [
    ("vout_accuracy", "min", CORNERS, "VOUT, VIN 1.8 to 2.4 V, 10 uA to 1 mA, 30 mismatch samples: lowest",
     "1.16 min"),
    ("vout_accuracy", "max", CORNERS, "VOUT, the same: highest", "1.24 max"),
    ("phase_margin", "min", CORNERS, "Phase margin, 10 uA and 1 mA", "45 min"),
    ("undershoot", "max", CORNERS, "Undershoot, 50 uA to 1 mA in 10 ns", "200 max"),
    ("recovery", "max", CORNERS, "Recovery to within 2 % after the step", "1000 max"),
    ("release_peak", "max", CORNERS, "Peak after a release from 1 mA to 50 uA", "1.32 max"),
    ("release_recovery_light", "max", CORNERS, "Recovery after a release from 1 mA to 10 or 50 uA", "1000 max"),
    ("train_drop", "max", CORNERS, "Drop under six 1 mA pulses of 100 ns every 200 ns, from 10 or 50 uA", "200 max"),
    ("train_peak", "max", CORNERS, "Peak under the same pulse train", "1.32 max"),
    ("line_step_rise", "max", CORNERS, "Rise of VOUT, VIN 1.8 to 2.4 V in 1 us, 10 uA and 1 mA", "200 max"),
    ("line_step_fall", "max", CORNERS, "Fall of VOUT, VIN 2.4 to 1.8 V in 1 us, 10 uA and 1 mA", "200 max"),
    ("psrr", "min", CORNERS, "PSRR at 10 kHz, 1 mA", "40 min"),
    ("powerup_settle", "max", CORNERS, "Settling on a 10 us VIN ramp, 10 uA and 1 mA", "20 max"),
    ("powerup_peak", "max", CORNERS, "Peak on a 10 us VIN ramp, 10 uA and 1 mA", "1.32 max"),
    ("powercycle_settle", "max", CORNERS, "Settling on a 10 us VIN ramp after 50 or 500 us at 0 V", "20 max"),
    ("powercycle_peak", "max", CORNERS, "Peak on that ramp, 10 uA and 1 mA", "1.32 max"),
    ("enable_settle", "max", CORNERS, "Settling after the release of pd, 10 uA and 1 mA", "20 max"),
    ("enable_peak", "max", CORNERS, "Peak after the release of pd, 10 uA and 1 mA", "1.32 max"),
    ("ready_by_1v6", "max", CORNERS, "VIN at which the bias is ready, 10 us ramp", "1.6 max"),
    ("quiescent", "max", ("tt",), "Quiescent current at 10 uA load", "120 max"),
    ("powerdown_current", "max", CORNERS, "VIN current with pd high, before the first release", "1 max"),
    ("powerdown_current_after", "max", CORNERS, "VIN current with pd high, after operation", "1 max"),
    ("powerdown_vout", "max", CORNERS, "VOUT with pd high, before the first release, 10 uA", "0.05 max"),
    ("powerdown_vout_after", "max", CORNERS, "VOUT with pd high, after operation, 10 uA", "0.05 max"),
    ("brownout", "min", CORNERS, "VOUT after a 1 ms VIN ramp and after a dip to 1.15 V: lowest", "1.16 min"),
    ("brownout", "max", CORNERS, "VOUT after the same: highest", "1.24 max"),
    ("brownout_peak", "max", CORNERS, "Peak over the brown-out, the 10 us return from 1.15 V included", "1.32 max"),
    ("clamp_trip", "max", CORNERS, "Pass current at which the boost's clamp trips, 30 mismatch samples", "7 max"),
    ("model_undershoot", "max", ("tt",), "Model: undershoot against the transistors' for the same step", "15 max"),
    ("model_phase_margin_light", "min", CORNERS, "Model: phase margin at 10 uA", "45 min"),
    ("model_phase_margin_full", "min", CORNERS, "Model: phase margin at 1 mA", "45 min"),
    ("model_psrr", "min", CORNERS, "Model: PSRR at 10 kHz, 1 mA", "40 min"),
]

# The figures by which users compare regulators, each at its one nominal point a corner:
# row of values.csv, what the datasheet calls it, limit
COMPARE = [
    ("line_regulation", "Line regulation, VIN 1.8 to 2.4 V, 1 mA", "3.3 max"),
    ("load_regulation", "Load regulation, 10 uA to 1 mA, VIN at the corner's", "2 max"),
    ("dropout", "Dropout at 1 mA: VIN - VOUT where VOUT is 2 % low", "600 max"),
    ("output_noise", "Output noise, 10 Hz to 100 kHz, 1 mA", "40 max"),
]


class TableError(ValueError):
    pass


def read_values(path):
    """Values of values.csv as {row: {corner: [value, ...]}} and units as {row: unit}."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from error
    if not lines or lines[0] != HEADER:
        raise TableError(f"{path}: first line is not {','.join(HEADER)}")
    values, units = {}, {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER) or not fields[1].strip():
            raise TableError(f"{path}:{number}: expected {len(HEADER)} fields with a place")
        row, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from error
        if not math.isfinite(value):
            raise TableError(f"{path}:{number}: value is not finite")
        if units.setdefault(row, unit) != unit:
            raise TableError(f"{path}:{number}: unit {unit}, earlier rows of {row} have {units[row]}")
        values.setdefault(row, {}).setdefault(where.split()[0], []).append(value)
    return values, units


def worst(values, row, end, corners):
    """The least (end min) or greatest (end max) value of row at each corner."""
    if row not in values:
        raise TableError(f"figure {row} is not in the run")
    pick = {"min": min, "max": max}[end]
    result = {}
    for corner in corners:
        if corner not in values[row]:
            raise TableError(f"figure {row} has no value at {corner}")
        result[corner] = pick(values[row][corner])
    return result


def three(value):
    """A value to three significant figures, trailing zeros kept (1.20, 58.3, 0.000199, 1230)."""
    if value == 0:
        return "0"
    digits = 2 - math.floor(math.log10(abs(value)))
    return f"{round(value, digits):.{max(digits, 0)}f}"


def single(values, row, corner):
    """The one value of row at corner; a row with more than one there is not a nominal figure."""
    found = worst(values, row, "max", (corner,))
    if len(values[row][corner]) != 1:
        raise TableError(f"figure {row} has {len(values[row][corner])} values at {corner}, expected one")
    return found[corner]


def table(run, values, units):
    lines = [f".. Generated by scripts/datasheet_table.py from the sign-off run in {run}; do not edit.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Figure",
             "     - Unit",
             "     - Limit"]
    lines += [f"     - {corner}" for corner in CORNERS]
    for row, end, corners, name, limit in FIGURES:
        found = worst(values, row, end, corners)
        lines += [f"   * - {name}", f"     - {units[row]}", f"     - {limit}"]
        lines += [f"     - {three(found[corner])}" if corner in found else "     - no row there" for corner in CORNERS]
    lines += ["",
              ".. list-table::",
              "   :header-rows: 1",
              "",
              "   * - Figure",
              "     - Unit",
              "     - Typical (tt)",
              "     - ss_cold",
              "     - ff_hot",
              "     - Limit"]
    for row, name, limit in COMPARE:
        found = [three(single(values, row, corner)) for corner in CORNERS]
        lines += [f"   * - {name}", f"     - {units[row]}"] + [f"     - {cell}" for cell in found]
        lines += [f"     - {limit}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="RUN/spec/values.csv of a whole sign-off run")
    parser.add_argument("-o", "--output", required=True, help="RST file to write")
    args = parser.parse_args(argv)
    try:
        values, units = read_values(args.values)
        text = table(Path(args.values).parent.parent, values, units)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"wrote {args.output}, {len(FIGURES) + len(COMPARE)} figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())
