"""Tests of the LEF writer on a small cell with known ports and obstructions."""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "write_lef.py"

METAL1, METAL2, METAL3, TOPMETAL1 = 8, 10, 30, 126
DRAWING, PIN, TEXT = 0, 2, 25


def box(cell, layer, datatype, left, bottom, right, top):
    cell.shapes(cell.layout().layer(layer, datatype)).insert(db.DBox(left, bottom, right, top))


def label(cell, layer, net, x, y):
    cell.shapes(cell.layout().layer(layer, TEXT)).insert(db.DText(net, db.DTrans(db.DVector(x, y))))


def draw(path, ports=True, labels=True, stray_label=False):
    """A block 40 x 20 um whose lower left corner lies at (-10, 5) um.

    vss: Metal1 bar along the bottom, its pin at the left end.
    vdd: TopMetal1 bar along the top, all of it a pin.
    sig: Metal2 line up the middle, its pin at its foot.
    Metal3: an L of two boxes in a child cell, all obstruction.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")
    child = layout.create_cell("part")
    box(top, METAL1, DRAWING, -10, 5, 30, 7)
    box(top, TOPMETAL1, DRAWING, 0, 20, 20, 25)
    box(top, METAL2, DRAWING, 5, 10, 6, 18)
    box(child, METAL3, DRAWING, 0, 0, 2, 4)
    box(child, METAL3, DRAWING, 0, 0, 6, 1)
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(10.0, 8.0)))
    if ports:
        box(top, METAL1, PIN, -10, 5, -8, 7)
        box(top, TOPMETAL1, PIN, 0, 20, 20, 25)
        box(top, METAL2, PIN, 5, 10, 6, 11)
    if labels:
        label(top, METAL1, "vss", -9, 6)
        label(top, TOPMETAL1, "vdd", 10, 22.5)
        label(top, METAL2, "sig", 5.5, 10.5)
    if stray_label:
        label(top, METAL3, "loose", 11, 9)
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, check=False)


def parse(text):
    """SIZE; per pin its DIRECTION, USE and {layer: rects}; OBS as {layer: rects}. Rects in um."""
    size = re.search(r"^\s*SIZE (\S+) BY (\S+) ;", text, re.M)
    assert size, "no SIZE"
    pins, obs = {}, {}
    rects, layer = None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            pin = pins.setdefault(words[1], {"rects": {}})
            rects = pin["rects"]
        elif words[0] == "OBS":
            pin, rects = None, obs
        elif words[0] in ("DIRECTION", "USE"):
            pin[words[0]] = words[1]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            rects.setdefault(layer, []).append(tuple(float(w) for w in words[1:5]))
        elif words[0] == "POLYGON":
            raise AssertionError(f"unexpected POLYGON: {line}")
    return (float(size.group(1)), float(size.group(2))), pins, obs


def area(rects):
    """Merged region of rects in um, on a 1 nm grid."""
    region = db.Region()
    for left, bottom, right, top in rects:
        region.insert(db.Box(round(left * 1000), round(bottom * 1000), round(right * 1000), round(top * 1000)))
    return region.merged()


def same(rects, expected):
    return (area(rects) ^ area(expected)).is_empty()


@pytest.fixture
def lef(tmp_path):
    gds = draw(tmp_path / "blk.gds")
    output = tmp_path / "lef" / "blk.lef"
    result = run(gds, "--cell", "blk", "--output", output, "--power", "vdd", "--ground", "vss")
    assert result.returncode == 0, result.stderr
    return output.read_text()


def test_header_and_size(lef):
    assert lef.startswith("VERSION 5.8 ;")
    assert re.search(r"^\s*CLASS BLOCK ;", lef, re.M)
    assert re.search(r"^\s*ORIGIN 0 0 ;", lef, re.M)
    # the GDS origin lies 10 um right of and 5 um below the macro's corner
    assert re.search(r"^\s*FOREIGN blk 10 -5 ;", lef, re.M)
    size, _, _ = parse(lef)
    assert size == (40.0, 20.0)


def test_pins_moved_to_the_origin(lef):
    _, pins, _ = parse(lef)
    assert sorted(pins) == ["sig", "vdd", "vss"]
    assert pins["vss"]["rects"] == {"Metal1": [(0.0, 0.0, 2.0, 2.0)]}
    assert pins["vdd"]["rects"] == {"TopMetal1": [(10.0, 15.0, 30.0, 20.0)]}
    assert pins["sig"]["rects"] == {"Metal2": [(15.0, 5.0, 16.0, 6.0)]}


def test_use_and_direction(lef):
    _, pins, _ = parse(lef)
    assert {net: pin["USE"] for net, pin in pins.items()} == {"vss": "GROUND", "vdd": "POWER", "sig": "SIGNAL"}
    assert {pin["DIRECTION"] for pin in pins.values()} == {"INOUT"}


@pytest.mark.parametrize("option, direction", [("--input", "INPUT"), ("--output-pin", "OUTPUT")])
def test_direction_of_a_named_pin(tmp_path, option, direction):
    gds = draw(tmp_path / "blk.gds")
    output = tmp_path / "blk.lef"
    result = run(gds, "--cell", "blk", "--output", output, option, "sig")
    assert result.returncode == 0, result.stderr
    _, pins, _ = parse(output.read_text())
    assert {net: pin["DIRECTION"] for net, pin in pins.items()} == {"sig": direction, "vdd": "INOUT", "vss": "INOUT"}


@pytest.mark.parametrize("extra", [["--input", "nosuch"], ["--input", "sig", "--output-pin", "sig"]])
def test_direction_of_a_missing_or_doubly_named_pin_fails(tmp_path, extra):
    gds = draw(tmp_path / "blk.gds")
    output = tmp_path / "blk.lef"
    result = run(gds, "--cell", "blk", "--output", output, *extra)
    assert result.returncode != 0
    assert not output.exists()


def test_obstructions_hold_the_rest_of_the_metal(lef):
    _, _, obs = parse(lef)
    assert sorted(obs) == ["Metal1", "Metal2", "Metal3"]
    assert same(obs["Metal1"], [(2, 0, 40, 2)])
    assert same(obs["Metal2"], [(15, 6, 16, 13)])
    # the child's L, flattened at (20, 3) after the shift
    assert same(obs["Metal3"], [(20, 3, 22, 7), (20, 3, 26, 4)])


def test_default_output_path(tmp_path):
    gds = draw(tmp_path / "blk.gds")
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), "--cell", "blk"],
                            capture_output=True, text=True, cwd=tmp_path, check=False)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build" / "lef" / "blk.lef").is_file()


@pytest.mark.parametrize("case, says", [
    ("missing file", "no such file"),
    ("not a GDS", "not a GDS file"),
    ("truncated GDS", "cannot read"),
    ("missing cell", "no cell other"),
    ("label without pin shape", "lies in no pin shape"),
    ("no labels", "no labelled port"),
    ("power net without port", "names vcc"),
])
def test_bad_input_fails(tmp_path, case, says):
    gds = tmp_path / "blk.gds"
    cell = "blk"
    extra = []
    if case == "missing file":
        pass
    elif case == "not a GDS":
        gds.write_text("MACRO blk\n")
    elif case == "truncated GDS":
        whole = draw(tmp_path / "whole.gds").read_bytes()
        gds.write_bytes(whole[:len(whole) // 2])
    elif case == "missing cell":
        draw(gds)
        cell = "other"
    elif case == "label without pin shape":
        draw(gds, stray_label=True)
    elif case == "no labels":
        draw(gds, ports=False, labels=False)
    elif case == "power net without port":
        draw(gds)
        extra = ["--power", "vcc"]
    output = tmp_path / "out.lef"
    result = run(gds, "--cell", cell, "-o", output, *extra)
    assert result.returncode != 0
    assert says in result.stderr
    assert not output.exists()
