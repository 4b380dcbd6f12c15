"""Tests of the datasheet's curves."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_datasheet  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "plot_datasheet.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
PLOTS = ("loadstep", "loop", "psrr", "powerup", "release", "model_step")


def write(folder, name, columns):
    """A wrdata file as ngspice writes it, with a cells.spice of the extracted core beside it."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [" " + " ".join(columns)]
    lines += [" " + " ".join(f"{v:.9e}" for v in row) for row in zip(*columns.values())]
    (folder / name).write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text("* The cells of the bench\n* ldo_core, extracted by Magic\n")


def transient(stop, step):
    time = np.linspace(0, stop, 201)
    return {"time": time, "v(vout)": np.where(time < step, 1.2, 1.2 - 0.1 * np.exp(-(time - step) / 1e-7))}


def fake_run(tmp_path):
    spec = tmp_path / "run" / "spec"
    frequency = np.logspace(-2, 9, 45)
    for corner in CORNERS:
        write(spec / "loadstep" / corner, "loadstep.dat", transient(64e-6, 60e-6))
        write(spec / "psrr" / corner, "psrr.dat",
              {"frequency": frequency[:41], "rejection_db": 60 - frequency[:41] ** 0.1})
        for load in ("1e-05", "0.001"):
            write(spec / "powerup" / f"{corner}_iload_{load}", "powerup.dat", transient(40e-6, 10e-6))
    for load in ("1e-05", "0.001"):
        write(spec / "loop" / f"tt_iload_{load}", "loop.dat",
              {"frequency": frequency, "gain_db": 60 - 20 * np.log10(1 + frequency),
               "phase_deg": -np.degrees(np.arctan(frequency))})
    for load in ("1e-05", "5e-05"):
        write(spec / "release" / f"tt_ilow_{load}", "release.dat", transient(66e-6, 60e-6))
    for name in ("model_step.dat", "reference_step.dat"):
        write(spec / "model" / "tt", name, dict(transient(100e-6, 50e-6), **{"v(vin)": np.full(201, 2.1)}))
    return tmp_path / "run"


def run(folder, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "-o", str(output)],
                          capture_output=True, text=True)


def test_every_plot_is_written_and_small(tmp_path):
    output = tmp_path / "plots"
    result = run(fake_run(tmp_path), output)
    assert result.returncode == 0, result.stderr
    for name in PLOTS:
        data = (output / f"{name}.png").read_bytes()
        assert data.startswith(b"\x89PNG")
        assert len(data) < 300_000


def test_read_gives_the_columns_written(tmp_path):
    spec = fake_run(tmp_path) / "spec"
    frequency, gain_db, phase_deg = plot_datasheet.read(spec, "loop", "tt_iload_1e-05",
                                                        ["frequency", "gain_db", "phase_deg"], 0.01, 1e9)
    assert len(frequency) == 45
    assert frequency[0] == pytest.approx(0.01)
    assert gain_db[0] == pytest.approx(60 - 20 * np.log10(1.01))
    assert phase_deg[-1] == pytest.approx(-90, abs=1e-6)


def test_missing_file_fails_and_draws_nothing(tmp_path):
    folder = fake_run(tmp_path)
    (folder / "spec" / "psrr" / "ff_hot" / "psrr.dat").unlink()
    output = tmp_path / "plots"
    result = run(folder, output)
    assert result.returncode != 0
    assert "psrr.dat is missing" in result.stderr
    assert not output.exists()


def test_missing_run_fails(tmp_path):
    result = run(tmp_path / "none", tmp_path / "plots")
    assert result.returncode != 0
    assert "spec is missing" in result.stderr


@pytest.mark.parametrize("garble", [
    lambda text: text + " 6.5e-05 1.2x\n",                          # a field that is not a number
    lambda text: text + " 6.5e-05 nan\n",                           # not finite
    lambda text: text.replace("v(vout)", "v(other)"),               # another signal
    lambda text: "\n".join(text.splitlines()[:150]) + "\n",         # cut before the end of the release
    lambda text: "",                                                # empty
])
def test_garbled_file_fails_and_draws_nothing(tmp_path, garble):
    folder = fake_run(tmp_path)
    data = folder / "spec" / "release" / "tt_ilow_5e-05" / "release.dat"
    data.write_text(garble(data.read_text()))
    output = tmp_path / "plots"
    result = run(folder, output)
    assert result.returncode != 0
    assert "release.dat" in result.stderr
    assert not output.exists()


def test_schematic_run_fails(tmp_path):
    # the plots say they come from the extracted core, so a run on the schematic is refused
    folder = fake_run(tmp_path)
    (folder / "spec" / "loadstep" / "tt" / "cells.spice").write_text("* The cells of the bench\n")
    result = run(folder, tmp_path / "plots")
    assert result.returncode != 0
    assert "extracted" in result.stderr


def test_read_window_outside_run_fails(tmp_path):
    spec = fake_run(tmp_path) / "spec"
    with pytest.raises(MeasureError):
        plot_datasheet.read(spec, "loadstep", "tt", ["time", "v(vout)"], 0, 70e-6)


def test_the_model_plot_needs_both_runs_of_the_model_bench(tmp_path):
    folder = fake_run(tmp_path)
    (folder / "spec" / "model" / "tt" / "reference_step.dat").unlink()
    result = run(folder, tmp_path / "plots")
    assert result.returncode == 1
    assert "reference_step.dat is missing" in result.stderr
    assert not (tmp_path / "plots").exists()

