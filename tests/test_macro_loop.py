"""Tests of the macro's loop break: the netlist copy with the divider's head on its own port."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import macro_loop  # noqa: E402

NETLIST = """* lomita_rail, extracted
.subckt lomita_rail vin vout vref pd vss
X1 upper_1 vout vss rhigh l=43u w=2u b=0
X2 vout fb cap_cmim l=26u w=26u
X3 vout vss cap_cmim l=52u w=52u
X4 fb upper_1 vss rhigh l=43u w=2u b=0
X8 lower_1 vss vss rhigh l=43u w=2u b=0
X5 vout gate vin vin sg13_hv_pmos w=2.5u l=0.5u
X6 droop_source vout cap_cmim l=26u w=26u
X7 gate vout cap_cmim l=41u w=41u
Cw0 fb vout 1e-15
.ends lomita_rail
"""


def broken_body(text):
    lines = text.splitlines()
    start = lines.index(next(line for line in lines if line.startswith(".subckt lomita_rail_broken")))
    return lines[start:lines.index(".ends lomita_rail_broken")]


def test_divider_head_moves_to_sense_and_nothing_else():
    text = macro_loop.break_loop(NETLIST)
    body = broken_body(text)
    assert body[0] == ".subckt lomita_rail_broken vin vout vref pd vss sense"
    assert "X1 upper_1 sense vss rhigh l=43u w=2u b=0" in body
    assert "X2 sense fb cap_cmim l=26u w=26u" in body
    # the array, the pass device, the lower divider and the wiring capacitance stay on vout
    assert "X3 vout vss cap_cmim l=52u w=52u" in body
    assert "X4 fb upper_1 vss rhigh l=43u w=2u b=0" in body
    # the array's units stay on vout though the divider's foot is on vss
    assert "X8 lower_1 vss vss rhigh l=43u w=2u b=0" in body
    assert "X5 vout gate vin vin sg13_hv_pmos w=2.5u l=0.5u" in body
    # a coupling capacitor of Cff's size and the Miller capacitor stay on vout
    assert "X6 droop_source vout cap_cmim l=26u w=26u" in body
    assert "X7 gate vout cap_cmim l=41u w=41u" in body
    assert "Cw0 fb vout 1e-15" in body
    # the original subcircuit is kept as it was
    assert text.startswith(NETLIST)


def test_cff_found_with_its_terminals_in_either_order():
    text = NETLIST.replace("X2 vout fb cap_cmim", "X2 fb vout cap_cmim")
    assert "X2 fb sense cap_cmim l=26u w=26u" in broken_body(macro_loop.break_loop(text))


def test_cff_found_on_an_unnamed_divider_net():
    # the extraction names internal nets by place: fb is found as a net of the divider
    text = NETLIST.replace(" fb ", " net_119_88 ")
    body = broken_body(macro_loop.break_loop(text))
    assert "X2 sense net_119_88 cap_cmim l=26u w=26u" in body
    assert "X6 droop_source vout cap_cmim l=26u w=26u" in body


@pytest.mark.parametrize("change", [
    ("X4 fb upper_1 vss rhigh", "X4 fb vout vss rhigh"),      # two resistors on vout
    ("X1 upper_1 vout vss rhigh", "X1 upper_1 head vss rhigh"),  # none on vout
    ("X2 vout fb cap_cmim", "X2 vout fbx cap_cmim"),           # no Cff
    ("X3 vout vss cap_cmim", "X3 vout fb cap_cmim"),           # two between fb and vout
    ("X6 droop_source vout", "X6 upper_1 vout"),               # two from vout to the divider
    (".subckt lomita_rail vin vout vref pd vss", ".subckt lomita_rail vin vref pd vss"),  # no vout port
    (".subckt lomita_rail vin", ".subckt other vin"),          # no macro
    (".ends lomita_rail\n", ""),                               # cut short
])
def test_netlist_that_does_not_hold_one_head_fails(change):
    with pytest.raises(macro_loop.LoopError):
        macro_loop.break_loop(NETLIST.replace(*change))


def test_echoed_reads_the_last_figure():
    assert macro_loop.echoed("pm_deg = 61.5\nother = 2\npm_deg = 58.25\n", "pm_deg") == 58.25


@pytest.mark.parametrize("log", ["", "pm_degree = 58\n", "pm_deg = nan?x\n", "pm_deg = nan\n"])
def test_echoed_missing_or_garbled_fails(log):
    with pytest.raises(macro_loop.LoopError):
        macro_loop.echoed(log, "pm_deg")


def test_command_without_its_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_ILOAD"):
        monkeypatch.delenv(name, raising=False)
    assert macro_loop.main() == 1
    assert "macro_loop" in capsys.readouterr().err


@pytest.mark.parametrize("vout", [1.2, 1.16, 1.24])
def test_operating_point_in_regulation_passes(vout):
    macro_loop.check_operating_point(vout)


@pytest.mark.parametrize("vout", [0.0, 1.159, 1.241, 2.4])
def test_operating_point_away_from_regulation_fails(vout):
    with pytest.raises(macro_loop.LoopError):
        macro_loop.check_operating_point(vout)
