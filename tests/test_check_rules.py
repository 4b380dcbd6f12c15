"""Tests of the LU.b and wide-metal spacing check."""

import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import check_rules  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "check_rules.py"

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def draw(path, shapes, cell="ldo_core"):
    """Write a GDS of one cell from (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, left, bottom, right, top_edge in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top_edge))
    layout.write(str(path))
    return path


def tie(left, bottom, right, top):
    """Substrate tie: p+ active, pSD drawn 0.2 um over it."""
    return [(ACTIV, left, bottom, right, top), (PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)]


def nmos(left, bottom, right, top, gates=4):
    """NMOS-like active with gates across it, spread over its first half."""
    shapes = [(ACTIV, left, bottom, right, top)]
    for number in range(gates):
        x = left + 1 + number * 1.5
        shapes.append((GATPOLY, x, bottom - 0.3, x + 0.5, top + 0.3))
    return shapes


def worst_lu_b(path):
    """Worst LU.b distance in um, from the script's functions."""
    layout, cell = check_rules.read_layout(path)
    n_plus, ties = check_rules.n_plus_and_ties(layout, cell)
    distance, _, _ = check_rules.lu_b_worst(n_plus, ties, round(20 / layout.dbu))
    print(f"{path.name}: worst LU.b distance {distance * layout.dbu:.3f} um")
    return distance * layout.dbu


def run(*arguments):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, timeout=60)
    print(result.stdout + result.stderr)
    return result


def passes(result):
    lines = result.stdout.strip().splitlines()
    return result.returncode == 0 and lines[-1] == "RULES PASS"


# LU.b

@pytest.mark.parametrize("far_end, holds", [(19, True), (21, False)])
def test_far_end_of_long_nmos_counts(tmp_path, far_end, holds):
    # tie 1 um before the near end, so only the far end can be too far
    length = far_end - 1
    shapes = nmos(0, 0, length, 2) + tie(-2, 0, -1, 2)
    path = draw(tmp_path / "long.gds", shapes)
    assert worst_lu_b(path) == pytest.approx(far_end, abs=0.01)
    assert check_rules.check(path) is holds


def test_command_fails_on_far_end(tmp_path):
    path = draw(tmp_path / "long.gds", nmos(0, 0, 20, 2) + tie(-2, 0, -1, 2))
    result = run(path)
    assert result.returncode != 0
    assert result.stdout.strip().splitlines()[-1] == "RULES FAIL"
    assert "LU.b: N+ farther than 20 um" in result.stdout


def test_compact_area_between_two_ties_holds(tmp_path):
    shapes = nmos(0, 0, 4, 2, gates=1) + tie(-2, 0, -1, 2) + tie(5, 0, 6, 2)
    path = draw(tmp_path / "compact.gds", shapes)
    assert worst_lu_b(path) == pytest.approx(3.0, abs=0.01)
    assert check_rules.check(path)


def test_farthest_point_inside_the_area(tmp_path):
    # 30 um between ties 1 um past each end: the middle is 16 um from both
    shapes = nmos(0, 0, 30, 2, gates=0) + tie(-2, 0, -1, 2) + tie(31, 0, 32, 2)
    path = draw(tmp_path / "between.gds", shapes)
    assert worst_lu_b(path) == pytest.approx(16.0, abs=0.01)


def test_printed_distance_is_euclidean(tmp_path):
    # far corner (11, 0) to tie corner (-1, 5): 12 across, 5 up, 13 um
    shapes = nmos(0, 0, 11, 4, gates=2) + tie(-2, 5, -1, 6)
    result = run(draw(tmp_path / "corner.gds", shapes))
    match = re.search(r"LU\.b: worst distance ([0-9.]+) um", result.stdout)
    assert match
    assert float(match.group(1)) == pytest.approx(13.0, abs=0.1)
    assert passes(result)


@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_of_two_areas_is_reported(tmp_path, worse_first):
    near = nmos(0, 0, 11, 2) + tie(-2, 0, -1, 2)       # 12 um
    far = nmos(0, 10, 16, 12) + tie(-2, 10, -1, 12)    # 17 um
    shapes = far + near if worse_first else near + far
    path = draw(tmp_path / "two.gds", shapes)
    assert worst_lu_b(path) == pytest.approx(17.0, abs=0.01)


def test_p_plus_in_nwell_is_no_tie(tmp_path):
    # p+ beside the N+ but inside an NWell; the real tie is 25 um away
    shapes = nmos(0, 0, 5, 2, gates=1) + tie(6, 0, 7, 2) + [(NWELL, 5.5, -1, 8, 3)]
    shapes += tie(-26, 0, -25, 2)
    path = draw(tmp_path / "nwell.gds", shapes)
    assert worst_lu_b(path) == pytest.approx(30.0, abs=0.01)
    assert not check_rules.check(path)


def test_n_plus_in_nwell_is_not_held(tmp_path):
    # an NWell tap far from any tie is no N+ area of LU.b
    shapes = [(ACTIV, 0, 0, 2, 2), (NWELL, -1, -1, 3, 3)] + tie(-40, 0, -39, 2)
    assert check_rules.check(draw(tmp_path / "ntap.gds", shapes))


def test_n_plus_without_tie_fails(tmp_path):
    assert not check_rules.check(draw(tmp_path / "untied.gds", nmos(0, 0, 3, 2, gates=1)))


# wide-metal spacing

def pair(layer, width, run, space, second_width=None):
    """Two lines side by side, the first at x = 0."""
    second_width = width if second_width is None else second_width
    return [(layer, 0, 0, width, run), (layer, width + space, 0, width + space + second_width, run)]


@pytest.mark.parametrize("layer, width, run, space, holds", [
    (METAL1, 1.0, 5.0, 0.22, True),
    (METAL1, 1.0, 5.0, 0.20, False),
    (METAL2, 1.0, 5.0, 0.24, True),
    (METAL2, 1.0, 5.0, 0.23, False),
    (METAL3, 12.0, 12.0, 0.60, True),
    (METAL3, 12.0, 12.0, 0.30, False),
    (METAL1, 1.0, 0.8, 0.20, True),        # run under 1 um
    (TOPMETAL2, 5.5, 60.0, 5.0, True),
    (TOPMETAL2, 5.5, 60.0, 4.9, False),
])
def test_two_wide_lines(tmp_path, layer, width, run, space, holds):
    path = draw(tmp_path / "pair.gds", pair(layer, width, run, space))
    assert check_rules.check(path) is holds


@pytest.mark.parametrize("wide_left", [True, False])
@pytest.mark.parametrize("wide_first", [True, False])
def test_wide_beside_narrow(tmp_path, wide_left, wide_first):
    widths = (1.0, 0.2) if wide_left else (0.2, 1.0)
    left, right = pair(METAL1, widths[0], 5.0, 0.20, widths[1])
    wide, narrow = (left, right) if wide_left else (right, left)
    shapes = [wide, narrow] if wide_first else [narrow, wide]
    assert not check_rules.check(draw(tmp_path / "mixed.gds", shapes))


def test_two_narrow_lines_are_not_held(tmp_path):
    assert check_rules.check(draw(tmp_path / "narrow.gds", pair(METAL1, 0.3, 5.0, 0.20)))


def test_notch_of_one_polygon(tmp_path):
    # a U of two 1 um arms 0.20 um apart on a common foot
    shapes = [(METAL1, 0, 0, 2.2, 1), (METAL1, 0, 0, 1, 6), (METAL1, 1.2, 0, 2.2, 6)]
    path = draw(tmp_path / "notch.gds", shapes)
    assert not check_rules.check(path)


@pytest.mark.parametrize("worse_first", [True, False])
def test_narrowest_of_two_spaces_is_reported(tmp_path, worse_first):
    worse = pair(METAL1, 1.0, 5.0, 0.20)
    better = [(layer, left, bottom + 10, right, top + 10)
              for layer, left, bottom, right, top in pair(METAL1, 1.0, 5.0, 0.21)]
    shapes = worse + better if worse_first else better + worse
    result = run(draw(tmp_path / "two.gds", shapes))
    match = re.search(r"Metal1 M1\.e .*: narrowest ([0-9.]+) um", result.stdout)
    assert match
    assert float(match.group(1)) == pytest.approx(0.20, abs=0.001)
    assert not passes(result)


def test_clean_layout_passes(tmp_path):
    shapes = nmos(0, 0, 10, 2) + tie(-2, 0, -1, 2) + pair(METAL1, 1.0, 5.0, 0.25)
    result = run(draw(tmp_path / "clean.gds", shapes), "--cell", "ldo_core")
    assert passes(result)


# unreadable input

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "RULES PASS" not in result.stdout


@pytest.mark.parametrize("header", [b"", b"\x00\x06\x00\x02"])
def test_garbled_file_fails(tmp_path, header):
    path = tmp_path / "garbled.gds"
    path.write_bytes(header + random.Random(7).randbytes(4096))
    result = run(path)
    assert result.returncode != 0
    assert "RULES PASS" not in result.stdout


def test_missing_cell_fails(tmp_path):
    path = draw(tmp_path / "other.gds", pair(METAL1, 1.0, 5.0, 0.25), cell="other")
    result = run(path, "--cell", "ldo_core")
    assert result.returncode != 0
    assert "RULES PASS" not in result.stdout


def test_empty_layout_fails(tmp_path):
    result = run(draw(tmp_path / "empty.gds", []))
    assert result.returncode != 0
    assert "RULES PASS" not in result.stdout
