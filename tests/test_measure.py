"""Tests of the settling-time measurement."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "measure.py"


def exponential(tau, step_at, before, after, stop=10e-6, points=20001):
    time = [stop * k / (points - 1) for k in range(points)]
    values = [before if t < step_at else after + (before - after) * math.exp(-(t - step_at) / tau)
              for t in time]
    return time, values


def write(path, time, values, name="v(vout)"):
    lines = [f" time {name}"] + [f" {t:.9e} {v:.9e}" for t, v in zip(time, values)]
    path.write_text("\n".join(lines) + "\n")


def test_exponential_settles_at_known_time():
    # 1.0 V falls to 0.8 V with tau 100 ns: within 2 % of 0.8 V after tau*ln(0.2/0.016)
    time, values = exponential(100e-9, 1e-6, 1.0, 0.8)
    expected = 100e-9 * math.log(0.2 / (0.02 * 0.8))
    figure = measure.settle_time(time, values, 1e-6, 9e-6)
    assert figure == pytest.approx(expected, rel=0.01)


def test_doubled_tau_doubles_time():
    time, values = exponential(200e-9, 1e-6, 1.0, 0.8)
    expected = 200e-9 * math.log(0.2 / (0.02 * 0.8))
    assert measure.settle_time(time, values, 1e-6, 9e-6) == pytest.approx(expected, rel=0.01)


def test_rising_and_falling_steps_give_the_same_time():
    # a rise from 0.8 to 1.0 V and a fall from 1.2 to 1.0 V leave the same 2 % band of 1.0 V
    time, rise = exponential(100e-9, 1e-6, 0.8, 1.0)
    _, fall = exponential(100e-9, 1e-6, 1.2, 1.0)
    up = measure.settle_time(time, rise, 1e-6, 9e-6)
    down = measure.settle_time(time, fall, 1e-6, 9e-6)
    assert up == pytest.approx(down, rel=0.01)
    assert up == pytest.approx(100e-9 * math.log(0.2 / 0.02), rel=0.01)


def test_window_start_is_the_reference():
    # the same waveform measured from 0.5 us later reads 0.5 us less
    time, values = exponential(100e-9, 1e-6, 1.0, 0.8)
    early = measure.settle_time(time, values, 1e-6, 9e-6)
    late = measure.settle_time(time, values, 0.5e-6, 9e-6)
    assert late - early == pytest.approx(0.5e-6, rel=0.01)


def test_signal_inside_band_reads_zero():
    time = [k * 1e-9 for k in range(100)]
    values = [1.2 + 0.001 * math.sin(k) for k in range(100)]
    assert measure.settle_time(time, values, 0.0, 99e-9) == 0.0


def test_ringing_that_never_settles_reads_the_whole_window():
    time = [k * 1e-9 for k in range(2001)]
    values = [1.2 + 0.1 * math.sin(2 * math.pi * t / 50e-9) for t in time]
    assert measure.settle_time(time, values, 0.0, 2e-6) == pytest.approx(2e-6)


def test_late_excursion_is_caught():
    # settled, then a glitch at 1.5 us: the time runs to the glitch, not to the first entry
    time, values = exponential(50e-9, 0.0, 1.0, 0.8, stop=3e-6, points=3001)
    values = [v + (0.1 if 1.5e-6 <= t <= 1.51e-6 else 0.0) for t, v in zip(time, values)]
    assert measure.settle_time(time, values, 0.0, 3e-6) == pytest.approx(1.51e-6, abs=2e-9)


def test_window_outside_run_fails():
    time, values = exponential(100e-9, 1e-6, 1.0, 0.8)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, values, 1e-6, 20e-6)


def test_cli_prints_figure_in_ns(tmp_path):
    time, values = exponential(100e-9, 1e-6, 1.0, 0.8)
    data = tmp_path / "run.dat"
    write(data, time, values)
    result = subprocess.run([sys.executable, str(SCRIPT), str(data), "--settle", "recovery_ns:1e-6:9e-6"],
                            capture_output=True, text=True, check=True)
    name, value = result.stdout.strip().split(" = ")
    assert name == "recovery_ns"
    assert float(value) == pytest.approx(1e9 * 100e-9 * math.log(0.2 / 0.016), rel=0.01)


def test_cli_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.dat"),
                             "--settle", "recovery_ns:0:1e-6"], capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_garbled_line_fails(tmp_path):
    time, values = exponential(100e-9, 1e-6, 1.0, 0.8)
    data = tmp_path / "run.dat"
    write(data, time, values)
    with data.open("a") as handle:
        handle.write(" 1.1e-5 nan-ish\n")
    result = subprocess.run([sys.executable, str(SCRIPT), str(data), "--settle", "recovery_ns:1e-6:9e-6"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_missing_column_fails(tmp_path):
    time, values = exponential(100e-9, 1e-6, 1.0, 0.8)
    data = tmp_path / "run.dat"
    write(data, time, values, name="v(other)")
    result = subprocess.run([sys.executable, str(SCRIPT), str(data), "--settle", "recovery_ns:1e-6:9e-6"],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_cli_without_window_fails(tmp_path):
    time, values = exponential(100e-9, 1e-6, 1.0, 0.8)
    data = tmp_path / "run.dat"
    write(data, time, values)
    result = subprocess.run([sys.executable, str(SCRIPT), str(data)], capture_output=True, text=True)
    assert result.returncode != 0
