"""Tests of the datasheet's results table."""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_table  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "datasheet_table.py"
HEADER = "row,where,value,unit,netlist"


def full_run(tmp_path, extra=()):
    """A values.csv with 1.0 and 2.0 for every listed figure at every corner, 3.0 for each
    figure of comparison, then extra lines."""
    lines = [HEADER]
    for row in dict.fromkeys(figure[0] for figure in datasheet_table.FIGURES):
        for corner in datasheet_table.CORNERS:
            lines += [f"{row},{corner},1.0,V,schematic", f"{row},{corner} iload=1e-05,2.0,V,schematic"]
    for row, _, _ in datasheet_table.COMPARE:
        lines += [f"{row},{corner},3.0,mV,schematic" for corner in datasheet_table.CORNERS]
    lines += list(extra)
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True)
    path = spec / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(values, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(values), "-o", str(output)],
                          capture_output=True, text=True)


def cells(text, name):
    """Unit, limit and the three corners' cells of the table line named name."""
    lines = text.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.removeprefix("     - ") for line in lines[start + 1:start + 6]]


def test_worst_picks_min_and_max_in_either_order(tmp_path):
    # unequal values in both orders at two corners: a swapped min and max fails
    path = tmp_path / "values.csv"
    path.write_text("\n".join([HEADER, "psrr,tt,45.5,dB,schematic", "psrr,tt iload=1e-05,41.0,dB,schematic",
                               "psrr,tt,47.0,dB,schematic", "psrr,ss_cold,44.0,dB,schematic",
                               "psrr,ss_cold,39.0,dB,schematic"]) + "\n")
    values, units = datasheet_table.read_values(path)
    assert datasheet_table.worst(values, "psrr", "min", ("tt", "ss_cold")) == {"tt": 41.0, "ss_cold": 39.0}
    assert datasheet_table.worst(values, "psrr", "max", ("tt", "ss_cold")) == {"tt": 47.0, "ss_cold": 44.0}
    assert units == {"psrr": "dB"}


def test_known_values_reach_the_table(tmp_path):
    values = full_run(tmp_path)
    text = values.read_text()
    text = text.replace("undershoot,tt,1.0,", "undershoot,tt,118.6,").replace(
        "undershoot,ff_hot iload=1e-05,2.0,", "undershoot,ff_hot iload=1e-05,132.56,")
    text = text.replace("phase_margin,ss_cold,1.0,", "phase_margin,ss_cold,60.3,").replace(
        "phase_margin,ss_cold iload=1e-05,2.0,", "phase_margin,ss_cold iload=1e-05,58.2,")
    values.write_text(text)
    output = tmp_path / "results.rst"
    result = run(values, output)
    assert result.returncode == 0, result.stderr
    table = output.read_text()
    assert cells(table, "Undershoot, 50 uA to 1 mA in 10 ns") == ["V", "200 max", "119", "2.00", "133"]
    assert cells(table, "Phase margin, 10 uA and 1 mA") == ["V", "45 min", "1.00", "58.2", "1.00"]
    assert cells(table, "VOUT, VIN 1.8 to 2.4 V, 10 uA to 1 mA, 30 mismatch samples: lowest")[2:] == ["1.00"] * 3
    assert cells(table, "VOUT, the same: highest")[2:] == ["2.00"] * 3
    assert cells(table, "Quiescent current at 10 uA load")[2:] == ["2.00", "no row there", "no row there"]


@pytest.mark.parametrize("value, text", [(58.285, "58.3"), (1.2001, "1.20"), (0.000198658, "0.000199"),
                                         (1234.0, "1230"), (-96.55, "-96.5"), (182.4, "182"), (0.0, "0")])
def test_three_significant_figures(value, text):
    assert datasheet_table.three(value) == text


def test_comparison_table_puts_each_corner_in_its_column(tmp_path):
    # unequal values at the three corners: a swapped column fails
    values = full_run(tmp_path)
    text = values.read_text()
    text = text.replace("dropout,tt,3.0,", "dropout,tt,182.4,").replace(
        "dropout,ss_cold,3.0,", "dropout,ss_cold,335.2,").replace("dropout,ff_hot,3.0,", "dropout,ff_hot,96.55,")
    values.write_text(text)
    output = tmp_path / "results.rst"
    result = run(values, output)
    assert result.returncode == 0, result.stderr
    lines = output.read_text().splitlines()
    start = lines.index("     - Typical (tt)")
    assert lines[start:start + 4] == ["     - Typical (tt)", "     - ss_cold", "     - ff_hot", "     - Limit"]
    row = lines.index("   * - Dropout at 1 mA: VIN - VOUT where VOUT is 2 % low")
    assert [line.removeprefix("     - ") for line in lines[row + 1:row + 6]] == ["mV", "182", "335", "96.5", "600 max"]


def test_comparison_figure_with_two_values_fails(tmp_path):
    output = tmp_path / "results.rst"
    result = run(full_run(tmp_path, ["output_noise,tt iload=1e-05,30.0,mV,schematic"]), output)
    assert result.returncode != 0
    assert "output_noise" in result.stderr
    assert not output.exists()


def test_first_line_names_the_run(tmp_path):
    output = tmp_path / "results.rst"
    result = run(full_run(tmp_path), output)
    assert result.returncode == 0, result.stderr
    first = output.read_text().splitlines()[0]
    assert first.startswith(".. Generated by scripts/datasheet_table.py")
    assert str(tmp_path / "run") in first


def test_missing_figure_fails(tmp_path):
    values = full_run(tmp_path)
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("recovery,")) + "\n")
    output = tmp_path / "results.rst"
    result = run(values, output)
    assert result.returncode != 0
    assert "recovery" in result.stderr
    assert not output.exists()


def test_missing_corner_fails(tmp_path):
    values = full_run(tmp_path)
    values.write_text("\n".join(line for line in values.read_text().splitlines()
                                if not line.startswith("psrr,ff_hot")) + "\n")
    result = run(values, tmp_path / "results.rst")
    assert result.returncode != 0
    assert "ff_hot" in result.stderr


def test_missing_file_fails(tmp_path):
    output = tmp_path / "results.rst"
    result = run(tmp_path / "none.csv", output)
    assert result.returncode != 0
    assert not output.exists()


@pytest.mark.parametrize("line", ["psrr,tt,45.x,V,schematic", "psrr,tt,nan,V,schematic", "psrr,tt,45.5,V",
                                  "psrr,,45.5,V,schematic", "psrr,tt,45.5,mV,schematic"])
def test_garbled_line_fails(tmp_path, line):
    output = tmp_path / "results.rst"
    result = run(full_run(tmp_path, [line]), output)
    assert result.returncode != 0
    assert not output.exists()


def test_wrong_header_fails(tmp_path):
    values = full_run(tmp_path)
    values.write_text(values.read_text().replace(HEADER, "row,value,where,unit,netlist"))
    result = run(values, tmp_path / "results.rst")
    assert result.returncode != 0


def test_empty_file_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("")
    result = run(values, tmp_path / "results.rst")
    assert result.returncode != 0
