# ------------------------------------------------------------------------------
# test_fit.py    known-answer tests of the model fit and loop figures
# ------------------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

DESIGN = {"r1": 6e3, "c1": 120e-12, "c2": 3e-12, "r3": 8e3, "c3": 0.8e-12}

# R1 C1 of 1 us and nothing else, so Z = R1 + 1/(s C1)
ZERO_ONLY = {"r1": 10e3, "c1": 100e-12, "c2": 1e-20, "r3": 1e-6, "c3": 1e-20}


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

def textbook_loop():
    """Gain set so that the crossover is at 2e6 rad/s, where omega R1 C1 = 2.

    |Z| = R1 sqrt(1 + 1/4) there, so Icp Kv / N = 2e6 / (R1 sqrt(1.25)).
    """
    icp, ratio = 100e-6, 10
    kv = 2e6 * ratio / (icp * ZERO_ONLY["r1"] * math.sqrt(1.25))
    return icp, kv, ratio


def test_margin_of_textbook_loop():
    icp, kv, ratio = textbook_loop()
    margin, crossing = fit.phase_margin(ZERO_ONLY, icp, kv, ratio, delay=0.0)
    assert crossing == pytest.approx(2e6 / (2 * math.pi), rel=1e-4)
    assert margin == pytest.approx(math.degrees(math.atan(2)), abs=0.01)


def test_sampling_delay_takes_omega_t():
    icp, kv, ratio = textbook_loop()
    margin, _ = fit.phase_margin(ZERO_ONLY, icp, kv, ratio, delay=5e-9)
    assert margin == pytest.approx(math.degrees(math.atan(2)) - math.degrees(2e6 * 5e-9), abs=0.01)


def test_design_filter_gives_sixty_degrees():
    margin, crossing = fit.phase_margin(DESIGN, 37e-6, 0.6e9, 10)
    assert margin == pytest.approx(60.3, abs=0.3)
    assert crossing == pytest.approx(1.98e6, rel=0.01)


def test_margin_refuses_zero_gain():
    with pytest.raises(fit.FitError):
        fit.phase_margin(DESIGN, 0.0, 0.6e9, 10)
    with pytest.raises(fit.FitError):
        fit.phase_margin(DESIGN, 37e-6, -0.6e9, 10)


def test_least_margin_in_both_orders():
    cases = [("a", 55.0, 1e6), ("b", 48.0, 2e6)]
    assert fit.worst_margin(cases)[0] == "b"
    assert fit.worst_margin(reversed(cases))[0] == "b"
    with pytest.raises(fit.FitError):
        fit.worst_margin([])


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

def test_filter_ramp_matches_hand_solution():
    current, v0, t = 10e-6, 1.0, 50e-6
    nodes = fit.filter_step(DESIGN, [v0] * 3, current, 0.0, 0.0, [t])[0]
    total = DESIGN["c1"] + DESIGN["c2"] + DESIGN["c3"]
    slope = current / total
    across_r1 = DESIGN["r1"] * DESIGN["c1"] * slope
    across_r3 = DESIGN["r3"] * DESIGN["c3"] * slope
    v1 = v0 + (current * t - DESIGN["c2"] * across_r1 - DESIGN["c3"] * (across_r1 - across_r3)) / total
    assert nodes[0] == pytest.approx(v1, abs=1e-9)
    assert nodes[1] == pytest.approx(v1 + across_r1, abs=1e-9)
    assert nodes[2] == pytest.approx(v1 + across_r1 - across_r3, abs=1e-9)


def test_filter_impedance_at_low_frequency_is_the_capacitors():
    z = fit.filter_impedance(DESIGN, 1e3)
    total = DESIGN["c1"] + DESIGN["c2"] + DESIGN["c3"]
    assert abs(z) == pytest.approx(1 / (2 * math.pi * 1e3 * total), rel=1e-3)
    assert math.degrees(numpy.angle(z)) == pytest.approx(-90, abs=1)


def test_filter_refuses_missing_value():
    with pytest.raises(fit.FitError):
        fit.filter_matrix(6e3, 0.0, 3e-12, 8e3, 0.8e-12)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_filter_matches_exponential(tmp_path):
    """The model's modal solution against the augmented matrix exponential."""
    target = tmp_path / "filter.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "tb_filter_step",
                    str(ROOT / "model/rnm/params_design.svh"), str(ROOT / "model/rnm/loop_filter_rnm.sv"),
                    str(ROOT / "tests/cases/tb_filter_step.sv")], check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(target)], check=True, capture_output=True, text=True).stdout
    rows = [line.split() for line in output.splitlines() if line.startswith(("step", "preset"))]
    assert len(rows) == 11
    steps = [row for row in rows if row[0] == "step"]
    times = [float(row[1]) - 1e-9 for row in steps]
    expected = fit.filter_step(DESIGN, [1.0] * 3, 10e-6, 0.0, 0.0, times)
    for row, nodes in zip(steps, expected):
        assert float(row[2]) == pytest.approx(nodes[1], abs=1e-7)
        assert float(row[3]) == pytest.approx(nodes[2], abs=1e-7)
        assert float(row[4]) == pytest.approx(nodes[0], abs=1e-7)
    start = [float(value) for value in steps[-1][4:1:-1]]
    presets = [row for row in rows if row[0] == "preset"]
    times = [float(row[1]) - float(steps[-1][1]) for row in presets]
    expected = fit.filter_step(DESIGN, [start[0], start[2], start[1]], 0.0, 1e-3, 0.8, times)
    for row, nodes in zip(presets, expected):
        assert float(row[3]) == pytest.approx(nodes[2], abs=1e-6)


# ------------------------------------------------------------------------------
# Preset
# ------------------------------------------------------------------------------

def test_preset_conductance_round_trip():
    settle = fit.settling_time(DESIGN, 50e-6, 0.8, 1.25)
    assert fit.fit_preset_conductance(DESIGN, 0.8, 1.25, settle) == pytest.approx(50e-6, rel=0.02)


def test_stronger_buffer_settles_sooner():
    assert fit.settling_time(DESIGN, 1e-3, 0.8, 1.25) < fit.settling_time(DESIGN, 1e-5, 0.8, 1.25)


def test_preset_refuses_bad_time():
    with pytest.raises(fit.FitError):
        fit.fit_preset_conductance(DESIGN, 0.8, 1.25, -1e-6)


# ------------------------------------------------------------------------------
# Oscillator curve and calibration
# ------------------------------------------------------------------------------

VOLTS = (0.8, 1.025, 1.25)
FREQS = (0.8e9, 0.95e9, 1.08e9)


def test_curve_passes_its_points_and_inverts():
    for v, f in zip(VOLTS, FREQS):
        assert fit.curve(VOLTS, FREQS, v) == pytest.approx(f)
    v = fit.lock_voltage(VOLTS, FREQS, 1.0e9)
    assert fit.curve(VOLTS, FREQS, v) == pytest.approx(1.0e9, rel=1e-9)
    assert 1.025 < v < 1.25


def test_curve_is_continuous_past_the_window():
    assert fit.curve(VOLTS, FREQS, 1.25 + 1e-9) == pytest.approx(FREQS[2], rel=1e-8)
    assert fit.curve_slope(VOLTS, FREQS, 1.3) == pytest.approx(fit.curve_slope(VOLTS, FREQS, 1.2499), rel=0.01)


def test_lock_voltage_outside_the_band_is_none():
    assert fit.lock_voltage(VOLTS, FREQS, 1.2e9) is None


def test_curve_refuses_unordered_points():
    with pytest.raises(fit.FitError):
        fit.curve((1.25, 1.025, 0.8), FREQS, 1.0)


def test_gain_code_by_hand():
    # counts 230 and 281 over 256 cycles at N = 10 give 442.7 MHz/V over 0.45 V,
    # which asks 47.3 uA; the code at or below is 8 (45 uA)
    assert fit.gain_code(0.9e9, 1.1e9, 10, 1.8) == 8


def test_gain_code_refuses_falling_counts():
    with pytest.raises(fit.FitError):
        fit.gain_code(1.1e9, 0.9e9, 10, 1.8)


# ------------------------------------------------------------------------------
# Windows and worst values
# ------------------------------------------------------------------------------

def test_window_frequencies_of_known_edges():
    edges = numpy.arange(0, 1e-6, 1e-9)
    frequencies = fit.window_frequencies(edges, 100e-9, 0.0, 1e-6 - 1e-9)
    assert len(frequencies) == 9
    assert numpy.allclose(frequencies, 1e9)


def test_window_without_edges_fails():
    edges = numpy.concatenate([numpy.arange(0, 100e-9, 1e-9), numpy.arange(300e-9, 500e-9, 1e-9)])
    with pytest.raises(fit.FitError):
        fit.window_frequencies(edges, 100e-9, 0.0, 400e-9)


def test_drift_keeps_sign_of_the_largest():
    assert fit.worst_drift_pct([0.99e9, 1.005e9], 1e9) == pytest.approx(-1.0)
    assert fit.worst_drift_pct([1.005e9, 0.99e9], 1e9) == pytest.approx(-1.0)
    assert fit.worst_drift_pct([1.02e9, 0.99e9], 1e9) == pytest.approx(2.0)


def test_worst_in_both_orders_and_missing():
    assert fit.worst([3.0, 7.0]) == 7.0
    assert fit.worst([7.0, 3.0]) == 7.0
    with pytest.raises(fit.FitError):
        fit.worst([3.0, None])
    with pytest.raises(fit.FitError):
        fit.worst([])


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def fitted():
    return {"corner": "tt", "vdd": 1.8, "temp": 25.0, "bias_start": 433e-9, "vco_tc": -1e-3,
            "vco": [(0.8e9, 0.95e9, 1.08e9)] * 16, "reset_width": 250e-12, "miss_edges": 4,
            "i_up": [(c + 1) * 5e-6 for c in range(16)], "i_dn": [(c + 1) * 5.1e-6 for c in range(16)],
            "leak": -2e-12, "leak_double": 12.0, "preset_g": 1e-3, "preset_offset": -4e-3,
            "filter": DESIGN, "div_fmax": 3.0e9}


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_parameter_file_compiles_with_the_model(tmp_path):
    params = tmp_path / "params_fit.svh"
    params.write_text(fit.params_text(fitted()))
    sources = [params] + sorted((ROOT / "model/rnm").glob("*_rnm.sv"))
    sources = [s for s in sources if s.name != "quiltra_top_rnm.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-s", "quiltra_core_rnm", "-o", str(tmp_path / "core.vvp")]
                            + [str(s) for s in sources], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "cp_i_dn = 5.100000e-06" in params.read_text()


def test_parameter_file_needs_every_value():
    values = fitted()
    del values["preset_g"]
    with pytest.raises(KeyError):
        fit.params_text(values)
