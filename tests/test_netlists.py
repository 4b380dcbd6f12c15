"""Structural rules of the regulator's hand-written netlists."""

import re
import sys
from pathlib import Path

import pytest

IP = Path(__file__).resolve().parents[1] / "ip"
FILES = sorted(IP.glob("*.spice"))
OWN = {path.stem for path in FILES}


def instances(path):
    """Yield (line number, line, comment above or beside) for every X instance."""
    comment = False
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line:
            comment = False
            continue
        if line.startswith("*"):
            comment = True
            continue
        if line.upper().startswith("X"):
            yield number, line, comment or ";" in line
            continue
        comment = False


def test_every_block_is_found():
    assert {"lomita_rail", "ldo_core", "ldo_ota", "ldo_boost", "ldo_pass", "ldo_miller",
            "ldo_divider", "ldo_bias", "ldo_cout"} <= OWN


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_one_block_a_file(path):
    text = path.read_text()
    assert text.splitlines()[0].strip() == f"* {path.stem}"
    names = re.findall(r"^\.subckt\s+(\S+)", text, flags=re.MULTILINE | re.IGNORECASE)
    assert names == [path.stem]
    assert len(re.findall(r"^\.ends", text, flags=re.MULTILINE | re.IGNORECASE)) == 1


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_thick_oxide_only(path):
    for number, line, _ in instances(path):
        kinds = re.findall(r"\bsg13_\w+", line)
        for kind in kinds:
            assert kind in ("sg13_hv_nmos", "sg13_hv_pmos"), f"{path.name}:{number}: {kind}"


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_no_multiplier_on_own_subcircuits(path):
    for number, line, _ in instances(path):
        fields = line.split(";")[0].split()
        cell = next((field for field in reversed(fields) if "=" not in field), "")
        if cell in OWN:
            assert not any(field.lower().startswith("m=") for field in fields), f"{path.name}:{number}"


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_every_device_has_a_reason(path):
    for number, line, commented in instances(path):
        assert commented, f"{path.name}:{number}: no comment beside or above {line.split()[0]}"


@pytest.mark.parametrize("path", FILES, ids=lambda path: path.name)
def test_resistor_bodies_sit_on_vss(path):
    for number, line, _ in instances(path):
        fields = line.split(";")[0].split()
        if len(fields) > 4 and fields[4] in ("rhigh", "rppd"):
            assert fields[3] == "vss", f"{path.name}:{number}: substrate pin {fields[3]}"


def test_rules_catch_a_thin_oxide_device(tmp_path):
    # the same reader applied to a deliberately wrong netlist must see the thin device
    bad = tmp_path / "ldo_bad.spice"
    bad.write_text("* ldo_bad\n.subckt ldo_bad a b\n* input\nXM1 a b a a sg13_lv_nmos w=1u l=1u\n.ends ldo_bad\n")
    kinds = [kind for _, line, _ in instances(bad) for kind in re.findall(r"\bsg13_\w+", line)]
    assert kinds == ["sg13_lv_nmos"]


def test_rules_catch_a_device_without_a_reason(tmp_path):
    bad = tmp_path / "ldo_bad.spice"
    bad.write_text("* ldo_bad\n.subckt ldo_bad a b\n\nXM1 a b a a sg13_hv_nmos w=1u l=1u\n.ends ldo_bad\n")
    assert [commented for _, _, commented in instances(bad)] == [False]


def test_output_array_matches_its_generator():
    sys.path.insert(0, str(IP))
    import ldo_cout  # noqa: E402

    assert (IP / "ldo_cout.spice").read_text() == ldo_cout.netlist()
