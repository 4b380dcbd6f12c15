#!/usr/bin/env python3
"""Transient figures that ngspice's .meas cannot give: settling and recovery times."""

import argparse
import math
import sys


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if len(time) < 2:
        raise MeasureError(f"{path} has fewer than two samples")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return columns


def window(time, values, start, stop):
    """Samples with start <= t <= stop."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run, {time[0]:g} to {time[-1]:g} s")
    pairs = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    if len(pairs) < 3:
        raise MeasureError(f"window {start:g} to {stop:g} s holds fewer than three samples")
    return [t for t, _ in pairs], [v for _, v in pairs]


def settle_time(time, values, start, stop, band=0.02, tail=0.1):
    """Time from start until the signal stays within band (a fraction) of its final value.

    The final value is the mean of the last `tail` share of the window.  A signal
    that still moves by more than a quarter of the band over that tail has not
    settled, and the whole window length is returned as a lower bound.
    """
    times, samples = window(time, values, start, stop)
    tail_start = stop - tail * (stop - start)
    tail_samples = [v for t, v in zip(times, samples) if t >= tail_start]
    final = sum(tail_samples) / len(tail_samples)
    limit = band * abs(final)
    if limit <= 0:
        raise MeasureError("final value is zero, so a relative band has no meaning")
    if max(tail_samples) - min(tail_samples) > limit / 4:
        return stop - start
    last_outside = None
    for t, v in zip(times, samples):
        if abs(v - final) > limit:
            last_outside = t
    if last_outside is None:
        return 0.0
    index = times.index(last_outside)
    # interpolate the crossing back into the band
    t0, v0 = times[index], samples[index]
    t1, v1 = times[index + 1], samples[index + 1]
    edge = final + math.copysign(limit, v0 - final)
    if v1 == v0:
        return t1 - start
    return t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - start


def parse_window(text):
    try:
        name, start, stop = text.split(":")
        return name, float(start), float(stop)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"expected NAME:START:STOP, got {text!r}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file, time first, then the signal")
    parser.add_argument("--signal", default="v(vout)")
    parser.add_argument("--band", type=float, default=0.02)
    parser.add_argument("--scale", type=float, default=1e9, help="unit of the printed time (1e9: ns)")
    parser.add_argument("--settle", type=parse_window, action="append", default=[],
                        metavar="NAME:START:STOP")
    args = parser.parse_args(argv)
    try:
        columns = read_wrdata(args.data)
        if args.signal not in columns:
            raise MeasureError(f"{args.data} has no column {args.signal}")
        time = next(iter(columns.values()))
        if not args.settle:
            raise MeasureError("nothing to measure: give --settle")
        for name, start, stop in args.settle:
            figure = settle_time(time, columns[args.signal], start, stop, args.band) * args.scale
            print(f"{name} = {figure:.6g}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
