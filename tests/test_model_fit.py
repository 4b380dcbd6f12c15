"""Tests of the model fit: each fit recovers the parameters of a signal made from known ones."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import model_fit as fit  # noqa: E402

UT = 0.025865


def test_ekv_recovers_its_parameters():
    vsg = np.linspace(0.45, 1.15, 141)
    current = fit.ekv(vsg, 8e-5, 0.58, 1.34, UT)
    found = fit.fit_ekv(vsg, current, UT)
    assert found["ispass"] == pytest.approx(8e-5, rel=0.02)
    assert found["vtpass"] == pytest.approx(0.58, abs=0.003)
    assert found["npass"] == pytest.approx(1.34, rel=0.01)
    assert found["error"] < 0.005


def test_ekv_needs_a_rising_sweep_and_enough_points():
    vsg = np.linspace(0.45, 1.15, 141)
    current = fit.ekv(vsg, 8e-5, 0.58, 1.34, UT)
    with pytest.raises(fit.FitError):
        fit.fit_ekv(vsg[::-1], current[::-1], UT)
    with pytest.raises(fit.FitError):
        fit.fit_ekv(vsg, current * 1e-3, UT)


def test_lambda_has_its_size_and_sign():
    vsg = np.linspace(0.45, 1.15, 141)
    current = fit.ekv(vsg, 8e-5, 0.58, 1.34, UT)
    assert fit.fit_lambda(vsg, current, current * 1.015, 0.9, 1.2) == pytest.approx(0.05, rel=1e-6)
    assert fit.fit_lambda(vsg, current * 1.015, current, 1.2, 0.9) == pytest.approx(0.05 / 1.015, rel=1e-6)
    assert fit.fit_lambda(vsg, current, current * 0.985, 0.9, 1.2) == pytest.approx(-0.05, rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.fit_lambda(vsg, current, current, 0.9, 0.9)


def test_knee_passes_through_three_points():
    current = np.array([6e-6, 140e-6, 1.2e-3])
    values = 1.8e-6 + 3.7e-6 * current / (current + 5e-5)
    a, b, knee = fit.fit_knee(current, values)
    assert a == pytest.approx(1.8e-6, rel=0.02)
    assert b == pytest.approx(3.7e-6, rel=0.02)
    assert knee == pytest.approx(5e-5, rel=0.02)
    with pytest.raises(fit.FitError):
        fit.fit_knee(current[::-1], values[::-1])


def test_pole_of_a_single_pole():
    f = np.geomspace(10, 3e8, 75)
    response = 3.6e-5 / (1 + 1j * f / 10e6)
    assert fit.pole_of(f, response) == pytest.approx(10e6, rel=0.01)
    with pytest.raises(fit.FitError):
        fit.pole_of(f, np.full(f.size, 3.6e-5 + 0j))


def test_gate_admittance_gives_back_cc_rz_and_cg():
    f = np.geomspace(10, 3e8, 75)
    w = 2 * np.pi * f
    y = 2.3e-8 + 1j * w * 0.64e-12 + 1j * w * 10.2e-12 / (1 + 1j * w * 10.2e-12 * 3.9e3)
    found = fit.fit_gate_admittance(f, y)
    assert found["gout"] == pytest.approx(2.3e-8, rel=0.01)
    assert found["cg"] == pytest.approx(0.64e-12, rel=0.02)
    assert found["cc"] == pytest.approx(10.2e-12, rel=0.02)
    assert found["rz"] == pytest.approx(3.9e3, rel=0.02)


DETECTOR = {"ib": 0.5e-6, "nut": 0.045, "idz": 0.75e-6, "cdd": 0.08e-12, "k": 24.0, "imax": 150e-6,
            "tb": 2e-9, "c": 1e-12}


def ramp(slope, length=400e-9, start=20e-9):
    time = np.arange(0, length, 0.5e-9)
    vout = 1.2 + slope * np.clip(time - start, 0, None)
    return time, vout, 0.6 + 0 * vout


def test_droop_detector_sinks_only_on_a_fall_above_its_dead_zone():
    # 1 mV/ns on 1 pF is 1 uA: 0.75 uA above the common gate's 0.5 uA, 0.25 uA above the dead zone
    time, vout, fb = ramp(-1e6)
    _, current = fit.boost_response(time, vout, fb, DETECTOR, "droop")
    assert current[0, -1] == pytest.approx(24 * 0.75e-6, rel=0.05)
    time, vout, fb = ramp(-0.2e6)
    _, current = fit.boost_response(time, vout, fb, DETECTOR, "droop")
    assert abs(current[0, -1]) < 0.01e-6
    time, vout, fb = ramp(+1e6)
    _, current = fit.boost_response(time, vout, fb, DETECTOR, "droop")
    assert abs(current).max() < 0.01e-6


def test_rise_detector_sources_on_a_rise():
    time, vout, fb = ramp(+1e6)
    _, current = fit.boost_response(time, vout, fb, DETECTOR, "rise")
    assert current[0, -1] == pytest.approx(-24 * 0.75e-6, rel=0.05)


def test_detector_waits_for_its_drain_to_swing():
    # At 1 mV/ns the common gate's source first falls nut ln 3 = 49 mV (about 50 ns) until it
    # carries 1.5 uA; the drain then needs cdd x 0.5 V = 40 fC at 0.75 uA, 53 ns more.
    time, vout, fb = ramp(-1e6)
    grid, current = fit.boost_response(time, vout, fb, DETECTOR, "droop")
    onset = grid[np.argmax(current[0] > 0.5 * 24 * 0.75e-6)] - 20e-9
    assert 100e-9 < onset < 150e-9
    slower = dict(DETECTOR, cdd=2 * DETECTOR["cdd"])
    grid, current = fit.boost_response(time, vout, fb, slower, "droop")
    assert grid[np.argmax(current[0] > 0.5 * 24 * 0.75e-6)] - 20e-9 > onset + 40e-9


def test_detector_fit_recovers_a_known_detector():
    time = np.arange(0, 150e-9, 0.5e-9)
    slopes = [-2e6, -4e6, -8e6]
    vout = np.array([1.2 + s * np.clip(time, 0, 150e-3 / -s) for s in slopes])
    fb = 0.3 + 0 * vout + 0.3
    grid, current = fit.boost_response(time, vout, fb, DETECTOR, "droop")
    current = np.array([np.interp(time, grid, row) for row in current])
    found = fit.fit_detector(time, vout, fb, current, "droop", 1e-12, [149e-9] * 3)
    assert found["rms_ua"] < 0.5
    assert found["k"] * (found["ib"] + 4e-6 - found["idz"]) == pytest.approx(24 * 3.75e-6, rel=0.1)


def step_waveform(dip=0.1, light=1.2005, full=1.2, low=1.1995, high=1.2004):
    time = np.arange(0, 100e-6, 5e-9)
    vout = np.full(time.size, light)
    vout[time >= 45e-6] = light - 0.0002
    vout[(time >= 50e-6) & (time < 50.1e-6)] = light - 0.0002 - dip
    vout[time >= 50.1e-6] = full
    vout[(time >= 70e-6) & (time < 75e-6)] = low
    vout[time >= 95e-6] = high
    vin = np.full(time.size, 2.1)
    vin[(time >= 70e-6) & (time < 75e-6)] = 1.8
    vin[time >= 95e-6] = 2.4
    return time, vout, vin


def test_step_figures_of_a_known_waveform():
    figures = fit.step_figures(*step_waveform())
    assert figures["undershoot_mv"] == pytest.approx(100.0, abs=0.01)
    # VOUT is 1.1003 V until 50.1 us, then at its final 1.2 V: back inside 2% after 100 ns
    assert figures["recovery_ns"] == pytest.approx(100.0, abs=6)
    assert figures["load_reg_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["line_reg_mv_per_v"] == pytest.approx(0.9 / 0.6, rel=1e-6)
    # a rail that rises with VIN and one that falls give opposite signs
    assert fit.step_figures(*step_waveform(low=1.2004, high=1.1995))["line_reg_mv_per_v"] < 0


def test_step_figures_fail_on_a_short_run():
    time, vout, vin = step_waveform()
    keep = time < 80e-6
    with pytest.raises(fit.FitError):
        fit.step_figures(time[keep], vout[keep], vin[keep])


def test_phase_margin_of_a_two_pole_loop():
    f = np.geomspace(0.01, 1e9, 441)
    s = 1j * f
    loop = 1e4 / ((1 + s / 10.0) * (1 + s / 1e6))
    pm, ugf = fit.phase_margin(f, loop)
    # |L| = 1 where 1e3 / (f / 10) ... solved exactly below
    f1 = np.geomspace(1e4, 1e7, 200001)
    gain = 1e4 / np.abs((1 + 1j * f1 / 10.0) * (1 + 1j * f1 / 1e6))
    exact = f1[np.argmin(abs(gain - 1))]
    expected = 180 - math.degrees(math.atan(exact / 10.0) + math.atan(exact / 1e6))
    assert ugf == pytest.approx(exact, rel=0.01)
    assert pm == pytest.approx(expected, abs=0.3)
    with pytest.raises(fit.FitError):
        fit.phase_margin(f, -loop)
    with pytest.raises(fit.FitError):
        fit.phase_margin(f, 1e4 + 0 * loop)


def test_at_frequency_reads_between_points_and_fails_outside():
    f = np.array([1e3, 1e4, 1e5])
    assert fit.at_frequency(f, [40.0, 45.0, 50.0], 1e4) == 45.0
    assert fit.at_frequency(f, [40.0, 45.0, 50.0], math.sqrt(1e3 * 1e4)) == pytest.approx(42.5)
    with pytest.raises(fit.FitError):
        fit.at_frequency(f, [40.0, 45.0, 50.0], 1e6)


def test_model_card_names_only_parameters_of_the_model():
    text = (ROOT / "model" / "lomita_rail.va").read_text()
    declared = set(re.findall(r"parameter real (\w+)", text))
    params = {name: 1.0 for name in model_bench.MODEL_NAMES}
    params.update(cout_array=1e-10, cout_core=1e-13)
    card = model_bench.model_card(params, 2.1)
    named = set(re.findall(r"^\+ (\w+)=", card, re.M))
    assert named <= declared
    # every parameter that the fit does not set is named on purpose
    assert declared - named == {"vpd", "gpd"}


def test_subcircuit_and_mim_area_read_a_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other droop_source vout\nXC1 droop_source vout cap_cmim w=5u l=5u\n.ends\n"
                       ".subckt ldo_boost droop_source rise_source vout vin\n"
                       "XC1 droop_source vout cap_cmim w=26u l=26u\nXC2 rise_source vout cap_cmim w=32u l=32u\n"
                       "XCL line_source vin cap_cmim w=26u l=26u\n.ends\n")
    lines = model_bench.subcircuit(netlist, "ldo_boost")
    assert model_bench.mim_area(lines, "droop_source") == pytest.approx(676)
    assert model_bench.mim_area(lines, "rise_source") == pytest.approx(1024)
    with pytest.raises(model_bench.BenchError):
        model_bench.subcircuit(netlist, "ldo_core")
    with pytest.raises(model_bench.BenchError):
        model_bench.mim_area(lines, "line_source")


def test_mim_area_finds_extracted_units_by_their_nets(tmp_path):
    # an extracted block names devices by number, may turn a plate's terminals round and may
    # split one capacitor into units: the area is summed over them
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ldo_boost vout droop_source rise_source\n"
                       "X77 droop_source vout cap_cmim l=26u w=26u\n"
                       "X597 vout rise_source cap_cmim l=32u w=16u\nX598 rise_source vout cap_cmim l=32u w=16u\n"
                       "Cw1 droop_source vout 1e-15\n.ends\n")
    lines = model_bench.subcircuit(netlist, "ldo_boost")
    assert model_bench.mim_area(lines, "droop_source") == pytest.approx(676)
    assert model_bench.mim_area(lines, "rise_source") == pytest.approx(1024)


def test_echoed_values_and_failed_logs():
    assert model_bench.echoed("op_fb = 0.6\nop_fb = 0.61\n", "op_fb") == 0.61
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed("op_fbx = 0.6\n", "op_fb")
    for line in ("Error: no such vector", "doAnalyses: TRAN:  Timestep too small",
                 "Error: Transient op failed, timestep too small"):
        assert model_bench._FAILED.search(line)
    assert not model_bench._FAILED.search("Note: Transient op finished successfully")


def read_case():
    rows = [line.split(",") for line in (ROOT / "tests" / "cases" / "pass_sweep_tt.csv").read_text().splitlines()
            if line and not line.startswith(("#", "vsg"))]
    return np.array([float(v) for v, _ in rows]), np.array([float(i) for _, i in rows])


def test_ekv_vsg_inverts_ekv():
    assert fit.ekv_vsg(fit.ekv(0.8, 8e-5, 0.58, 1.34, UT), 8e-5, 0.58, 1.34, UT) == pytest.approx(0.8, abs=1e-9)


def test_fitted_law_meets_the_transistors_vsg_step_within_5_percent():
    # The pass device's Vsg from 55 uA to 1 mA at tt, extracted core: the law that the model uses
    # must give it within 5%.
    vsg, current = read_case()
    found = fit.fit_ekv(vsg, current, UT)
    law = {k: found[k] for k in ("ispass", "vtpass", "npass")}
    step = np.interp(1e-3, current, vsg) - np.interp(55e-6, current, vsg)
    fitted = fit.ekv_vsg(1e-3, ut=UT, **law) - fit.ekv_vsg(55e-6, ut=UT, **law)
    assert 0.15 < step < 0.35
    assert fitted == pytest.approx(step, rel=0.05)
    # a law with twice the slope factor misses by far more than 5%
    wide = dict(law, npass=2 * law["npass"])
    assert abs(fit.ekv_vsg(1e-3, ut=UT, **wide) - fit.ekv_vsg(55e-6, ut=UT, **wide) - step) / step > 0.05
