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
    params = tmp_path / "params_fit.svh"
    params.write_text(fit.params_text(fitted()))
    subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "tb_filter_step",
                    str(params), str(ROOT / "model/rnm/loop_filter_rnm.sv"),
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
# Pump compliance and offset
# ------------------------------------------------------------------------------

DISTANCES = [0.5, 0.35, 0.25, 0.18, 0.12, 0.08, 0.05, 0.025, 0.0]


def test_compliance_shape_by_hand():
    # a quarter of the knee above the zero gives 0.25 * 1.75
    assert fit.compliance_shape(0.01 + 0.075, 0.01, 0.3) == pytest.approx(0.4375)
    assert fit.compliance_shape(0.005, 0.01, 0.3) == 0.0
    assert fit.compliance_shape(0.4, 0.01, 0.3) == 1.0


@pytest.mark.parametrize("zero, knee", [(0.0, 0.42), (0.012, 0.21), (-0.004, 0.3)])
def test_compliance_fit_recovers_its_shape(zero, knee):
    nominal = 80e-6
    currents = nominal * fit.compliance_shape(numpy.array(DISTANCES), zero, knee)
    # the codes were measured 0.78 V from the rail, beyond every knee here
    fitted = fit.fit_compliance(DISTANCES, currents, nominal, 0.78)
    assert fitted[0] == pytest.approx(zero, abs=1e-4)
    assert fitted[1] == pytest.approx(knee, rel=1e-3)


def test_compliance_fit_takes_a_nominal_inside_the_knee():
    # nominal taken 0.3 V from the rail, where a knee of 0.4 V leaves 0.9375
    currents = 50e-6 * fit.compliance_shape(numpy.array(DISTANCES), 0.0, 0.4)
    fitted = fit.fit_compliance(DISTANCES, currents, 50e-6 * 0.9375, 0.3)
    assert fitted == pytest.approx((0.0, 0.4), abs=1e-4)


def test_compliance_fit_of_a_linear_fall():
    # a current that falls linearly over 0.2 V fits a knee near 0.3 V
    currents = [80e-6 * min(1.0, d / 0.2) for d in DISTANCES]
    zero, knee = fit.fit_compliance(DISTANCES, currents, 80e-6, 0.78)
    assert abs(zero) < 0.02
    assert 0.22 < knee < 0.38


def test_compliance_fit_refuses_garbled_points():
    good = list(80e-6 * fit.compliance_shape(numpy.array(DISTANCES), 0.0, 0.3))
    rising = good[:]
    rising[2], rising[5] = rising[5], rising[2]
    with pytest.raises(fit.FitError, match="does not fall"):
        fit.fit_compliance(DISTANCES, rising, 80e-6, 0.78)
    stuck = [value + 40e-6 for value in good]
    with pytest.raises(fit.FitError, match="keeps"):
        fit.fit_compliance(DISTANCES, stuck, 80e-6, 0.78)
    with pytest.raises(fit.FitError):
        fit.fit_compliance(DISTANCES[:3], good[:3], 80e-6, 0.78)
    with pytest.raises(fit.FitError):
        fit.fit_compliance(DISTANCES, good[:-1] + [float("nan")], 80e-6, 0.78)
    with pytest.raises(fit.FitError, match="reaches only"):
        fit.fit_compliance(DISTANCES, [0.5 * value for value in good], 80e-6, 0.78)


def test_offsets_are_times_at_the_mean_current():
    # 0.5 fC at 4.9 and 5.1 uA is 100 ps; -0.8 fC at 80 uA is -10 ps
    offsets = fit.pump_offsets([0.5e-15, -0.8e-15], [4.9e-6, 79e-6], [5.1e-6, 81e-6])
    assert offsets == pytest.approx([100e-12, -10e-12])
    with pytest.raises(fit.FitError):
        fit.pump_offsets([0.5e-15], [5e-6, 10e-6], [5e-6, 10e-6])
    with pytest.raises(fit.FitError):
        fit.pump_offsets([float("nan")], [5e-6], [5e-6])


def test_values_per_code_follow_the_current():
    currents = [(code + 1) * 5e-6 for code in range(16)]
    values = fit.per_code(0.2, 0.5, currents)
    assert values[0] == pytest.approx(0.2)
    assert values[15] == pytest.approx(0.5)
    assert values[5] == pytest.approx(0.2 + 0.3 * 5 / 15)
    with pytest.raises(fit.FitError):
        fit.per_code(0.2, 0.5, currents[::-1])


def test_pump_current_with_compliance():
    p = fitted()
    middle = p["window"][1]
    assert fit.pump_current(p, 3, middle) == pytest.approx(0.5 * (20e-6 + 20.4e-6))
    # 0.1 V from vdda the up side keeps 0.1 / 0.3 * (2 - 0.1 / 0.3) = 0.556
    assert fit.pump_current(p, 3, 1.7) == pytest.approx(0.5 * (20e-6 * 5 / 9 + 20.4e-6))
    assert fit.pump_current(p, 3, 1.8) == pytest.approx(0.5 * 20.4e-6)


def pump_model_rows(values, work):
    """What tests/cases/tb_pump_model.sv prints for a parameter set: currents by side and vctrl_cp, and charges."""
    params = work / "params_fit.svh"
    params.write_text(fit.params_text(values))
    target = work / "pump.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "tb_pump_model", str(params),
                    str(ROOT / "model/rnm/cp_rnm.sv"), str(ROOT / "tests/cases/tb_pump_model.sv")],
                   check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(target)], check=True, capture_output=True, text=True).stdout
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if words and words[0] in ("up", "dn"):
            rows[(words[0], round(float(words[1]), 4))] = float(words[2])
        elif words and words[0] in ("rest", "comparison"):
            rows[words[0]] = float(words[1])
    return rows


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_pump_model_compliance_and_offset(tmp_path):
    """cp_rnm's current near the rails and the net charge of a comparison, against the fit."""
    p = fitted()
    rows = pump_model_rows(p, tmp_path)
    assert rows["rest"] == pytest.approx(p["leak"])
    # up: 20 uA to 1.5 V, then 0.2 / 0.3 * (2 - 0.2 / 0.3) = 0.889 of it at 1.6 V,
    # 0.556 at 1.7 V and none at or past vdda
    assert rows[("up", 1.0242)] - p["leak"] == pytest.approx(20e-6)
    assert rows[("up", 1.6)] - p["leak"] == pytest.approx(20e-6 * 8 / 9)
    assert rows[("up", 1.7)] - p["leak"] == pytest.approx(20e-6 * 5 / 9)
    assert rows[("up", 1.8)] == pytest.approx(p["leak"])
    assert rows[("up", 1.9)] == pytest.approx(p["leak"])
    # down: 20.4 uA, 0.8 * 1.2 = 0.96 of it at 0.2 V and 0.4 * 1.6 = 0.64 at 0.1 V
    assert rows[("dn", 1.0242)] - p["leak"] == pytest.approx(-20.4e-6)
    assert rows[("dn", 0.2)] - p["leak"] == pytest.approx(-20.4e-6 * 0.96)
    assert rows[("dn", 0.1)] - p["leak"] == pytest.approx(-20.4e-6 * 0.64)
    assert rows[("dn", 0.0)] == pytest.approx(p["leak"])
    # the comparison carries 20 ps at the code's mean current, 0.404 fC
    assert rows["comparison"] == pytest.approx(20e-12 * 20.2e-6, rel=1e-6)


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
    assert fit.gain_code(0.9e9, 1.1e9, 10) == 8


def test_gain_constant_as_the_logic():
    source = (ROOT / "rtl" / "quiltra_seq.sv").read_text()
    assert f"GAIN_CONSTANT  = {fit.GAIN_CONSTANT}" in source


def test_gain_code_counts_at_the_rounded_ratio():
    # At N = 11.5 the divider runs at 12 while the logic counts, so 2.30 and
    # 2.73 GHz give counts 490 and 582 over 256 cycles, 92 apart, and the code
    # asks 123532 * 753664 / (92 * 12 * 2^24) = 5.03 steps: code 4. Counts
    # taken at 11.5 itself (512 and 607, 95 apart) would ask 4.87 steps and
    # load code 3.
    assert fit.gain_code(2.30e9, 2.73e9, 11.5) == 4
    assert fit.code_from_counts(490, 582, 12, 753664) == 4
    assert fit.code_from_counts(512, 607, 12, 753664) == 3
    # counts 17 apart ask 27.2 steps, which clips to code 15
    assert fit.code_from_counts(200, 217, 12, 753664) == 15
    # at 10.4375 the rounded ratio is 10: 2.2 and 2.8 GHz count 563 and 716,
    # and 123532 * 684032 / (153 * 10 * 2^24) = 3.29 steps give code 2
    assert fit.gain_code(2.2e9, 2.8e9, 10.4375) == 2
    assert fit.code_from_counts(563, 716, 10, 684032) == 2


def test_code_from_counts_edges():
    assert fit.code_from_counts(300, 300, 10, 655360) is None
    assert fit.code_from_counts(300, 299, 10, 655360) is None
    # a unit above the limit leaves code 0
    assert fit.code_from_counts(0, 4000, 13, 524288) == 0


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_code_from_counts_matches_the_logic(tmp_path):
    """rtl/quiltra_gain.sv against the fit's arithmetic over a spread of counts and ratios."""
    rng = numpy.random.default_rng(7)
    cases = []
    for _ in range(60):
        nint = int(rng.integers(8, 13))
        frac = 0 if nint == 12 else int(rng.integers(0, 65536))
        word, nround = fit.ratio_word(nint, frac)
        low = int(rng.integers(100, 700))
        cases.append((low, low + int(rng.integers(1, 200)), nround, word))
    cases += [(300, 300, 10, 655360), (0, 4000, 13, 524288)]
    text = "\n".join(f"{lo} {hi} {nround} {word}" for lo, hi, nround, word in cases)
    (tmp_path / "cases.txt").write_text(text + "\n")
    target = tmp_path / "gain.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "tb_gain_codes",
                    str(ROOT / "rtl/quiltra_gain.sv"), str(ROOT / "tests/cases/tb_gain_codes.sv")],
                   check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(target), f"+cases={tmp_path / 'cases.txt'}"], check=True,
                            capture_output=True, text=True).stdout
    rows = [line.split() for line in output.splitlines() if line.startswith("code ")]
    assert len(rows) == len(cases)
    for (lo, hi, nround, word), row in zip(cases, rows):
        expected = fit.code_from_counts(lo, hi, nround, word)
        valid, code = int(row[1]), int(row[2])
        if expected is None:
            assert valid == 0
        else:
            assert (valid, code) == (1, expected), (lo, hi, nround, word)


def test_ratio_words():
    assert fit.ratio_word(10, 0x8000) == (10 * 65536 + 0x8000, 11)
    assert fit.ratio_word(10, 0x7FFF) == (10 * 65536 + 0x7FFF, 10)
    assert fit.split_ratio(8.49) == (8, 32113)
    with pytest.raises(fit.FitError):
        fit.ratio_word(16, 0)
    grid = fit.ratio_grid()
    assert len(grid) == 65
    assert grid[0] == (8, 0) and grid[1] == (8, 4096) and grid[-1] == (12, 0)


def test_gain_code_refuses_falling_counts():
    with pytest.raises(fit.FitError):
        fit.gain_code(1.1e9, 0.9e9, 10)


# ------------------------------------------------------------------------------
# Cold-start calibration
# ------------------------------------------------------------------------------

# Bands 50 MHz apart, each 150 MHz either side of vmid at the window edges
LINEAR_BANDS = [(1.46e9 - 50e6 * b, 1.61e9 - 50e6 * b, 1.76e9 - 50e6 * b) for b in range(16)]


def calibration_values(filt):
    p = fitted()
    p.update({"vco": LINEAR_BANDS, "preset_offset": 0.0, "preset_g": 1e-3, "leak": 0.0, "bias_start": 400e-9,
              "filter": filt})
    return p


def test_sequencer_constants_from_the_logic(tmp_path):
    constants = fit.sequencer_constants(ROOT)
    assert constants["SEARCH_WINDOW"] == 64 and constants["GAIN_WINDOW"] == 256
    assert constants["GAIN_CONSTANT"] == fit.GAIN_CONSTANT
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "quiltra_seq.sv").write_text("parameter int SEARCH_WINDOW = 64\n")
    (tmp_path / "rtl" / "quiltra_ctrl.sv").write_text("")
    with pytest.raises(fit.FitError, match="not found"):
        fit.sequencer_constants(tmp_path)
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.sequencer_constants(tmp_path / "nowhere")


def test_count_choices_by_the_divider_phase():
    # 641.3 oscillator cycles at 10 are 64.13 divider cycles: 63, 64 or 65 edges
    # within the slack, and exactly 640 cycles are 64 edges, or one either way
    assert fit.count_choices(641.3, 10) == [64, 65]
    assert fit.count_choices(640.0, 10) == [63, 64, 65]
    assert fit.count_choices(649.9, 10) == [64, 65, 66]


def test_calibration_by_hand():
    # With C1 at 1 pF the preset settles at once, so every count is at its
    # reference. At 10.0 (1.0 GHz, counting at 10) bands 8 and 12 run fast at
    # vmid (76.8 and 64.6 counts of 64) and 13 and 14 slow (61.4 and 58.2), so
    # band 12 (+0.64 counts) is nearer than 13 (-2.56). Its edges at 0.86 and
    # 1.16 GHz count 220.2 and 297.0 over 256 cycles, 75 to 77 apart, which
    # asks 482.5 / 76 = 6.3 steps: code 5.
    p = calibration_values(dict(DESIGN, c1=1e-12))
    constants = fit.sequencer_constants(ROOT)
    outcomes = fit.calibrations(p, 10, 0, constants)
    assert set(outcomes) == {(12, 5)}
    assert fit.calibrations(p, 10, 0, constants, forced=7).keys() == {(12, 7)}


def test_calibration_at_a_range_end():
    # At 8.0 band 15 still runs fast at vmid (0.86 GHz), so the sequencer
    # checks it at vwin_lo (0.71 GHz, 56.8 counts of 64 at 8, below 64) and
    # counts there first: 227.2 and 323.2 counts, 95 to 97 apart, ask 5.08 to
    # 4.98 steps, code 4 or 3 by the divider's phase
    p = calibration_values(dict(DESIGN, c1=1e-12))
    outcomes = fit.calibrations(p, 8, 0, fit.sequencer_constants(ROOT))
    assert set(outcomes) == {(15, 3), (15, 4)}
    assert any("check band 15" in step for step in outcomes[(15, 4)])


def test_calibration_failure():
    # At 6.5 band 15 is fast even at vwin_lo, so the check fails
    p = calibration_values(dict(DESIGN, c1=1e-12))
    with pytest.raises(fit.FitError, match="check fails"):
        fit.calibrations(p, 6, 0x8000, fit.sequencer_constants(ROOT))


# Band 1 counts 63.2 of 64 at vmid for 12.0, and band 0 starts above 1.2 GHz
TOP_BANDS = [(1.25e9, 1.40e9, 1.55e9)] + [(1.035e9 - 50e6 * b, 1.185e9 - 50e6 * b, 1.335e9 - 50e6 * b)
                                          for b in range(15)]


def test_calibration_counts_band_0_before_giving_up_band_1():
    # Band 1 falls short by a count at vmid, so no band is kept; band 0 then
    # counts 74.7 at vmid, and band 1 (-1 or -2 counts) is the nearer
    p = calibration_values(dict(DESIGN, c1=1e-12))
    p["vco"] = TOP_BANDS
    outcomes = fit.calibrations(p, 12, 0, fit.sequencer_constants(ROOT))
    assert {band for band, _ in outcomes} == {1}
    assert all("band 0 count 74" in steps or "band 0 count 75" in steps for steps in outcomes.values())


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_calibration_as_the_model_runs_it(tmp_path):
    """The logic's own cold start around the model loads one of the mirror's outcomes.

    The design filter leaves the preset settling during the counts, which
    the mirror follows.
    """
    sys.path.insert(0, str(ROOT / "model"))
    import rnm_sim
    p = calibration_values(DESIGN)
    params = tmp_path / "params_fit.svh"
    params.write_text(fit.params_text(p))
    vvp = rnm_sim.build(tmp_path, params, "quiltra_model_tb", [rnm_sim.RNM / "quiltra_model_tb.sv"], True)
    constants = fit.sequencer_constants(ROOT)
    for nint, frac in ((10, 0), (8, 0), (9, 0x4CCD)):
        lines, _ = rnm_sim.run(vvp, [f"+nint={nint}", f"+frac={frac}", "+lock_timeout_us=22"],
                               tmp_path / f"run_{nint}_{frac}.log")
        fields = [line.split() for line in lines if line.startswith("acquire ")][0]
        loaded = (int(fields[3]), int(fields[5]))
        assert loaded in fit.calibrations(p, nint, frac, constants), (nint, frac, loaded)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_calibration_at_the_top_as_the_model_runs_it(tmp_path):
    """The logic counts band 0 too, and loads band 1, which reaches 12.0, where band 0 cannot."""
    sys.path.insert(0, str(ROOT / "model"))
    import rnm_sim
    p = calibration_values(DESIGN)
    p["vco"] = TOP_BANDS
    params = tmp_path / "params_fit.svh"
    params.write_text(fit.params_text(p))
    vvp = rnm_sim.build(tmp_path, params, "quiltra_model_tb", [rnm_sim.RNM / "quiltra_model_tb.sv"], True)
    lines, _ = rnm_sim.run(vvp, ["+nint=12", "+frac=0", "+lock_timeout_us=22"], tmp_path / "run_12.log")
    fields = [line.split() for line in lines if line.startswith("acquire ")][0]
    loaded = (int(fields[3]), int(fields[5]))
    assert loaded[0] == 1
    assert loaded in fit.calibrations(p, 12, 0, fit.sequencer_constants(ROOT))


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
            "vco": [(0.8e9, 0.95e9, 1.08e9)] * 16, "window": [share * 1.8 for share in fit.WIN_SHARES],
            "reset_width": 250e-12, "miss_edges": 4,
            "i_up": [(c + 1) * 5e-6 for c in range(16)], "i_dn": [(c + 1) * 5.1e-6 for c in range(16)],
            "cp_offset": [20e-12] * 16, "cp_up_zero": [1.8] * 16, "cp_up_knee": [0.3] * 16,
            "cp_dn_zero": [0.0] * 16, "cp_dn_knee": [0.25] * 16,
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


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_parameter_file_without_the_pump_fit(tmp_path):
    """Without offset and compliance the pump keeps its current to the rails and the pulses' own charge."""
    values = fitted()
    for key in fit.PUMP_KEYS:
        del values[key]
    assert "not fitted" in fit.params_text(values)
    rows = pump_model_rows(values, tmp_path)
    assert rows[("up", 1.7)] == pytest.approx(20e-6 - 2e-12)
    assert rows[("dn", 0.1)] == pytest.approx(-20.4e-6 - 2e-12)
    # 20 and 20.4 uA for 250 ps
    assert rows["comparison"] == pytest.approx(-0.4e-6 * 250e-12, rel=1e-6)
    partial = fitted()
    del partial["cp_offset"]
    with pytest.raises(KeyError):
        fit.params_text(partial)


def test_parameter_file_needs_every_value():
    values = fitted()
    del values["preset_g"]
    with pytest.raises(KeyError):
        fit.params_text(values)


# ------------------------------------------------------------------------------
# Temperature and tracking
# ------------------------------------------------------------------------------

def temperature_points(temp=25.0):
    """Band curves at the fit and both ends: 10 % faster at -40 C and 20 % slower at 125 C than at 25 C."""
    p = fitted()
    p["temp"] = temp
    p["vco"] = [(0.8e9, 1.0e9, 1.2e9)] * 16
    p["vco_cold"] = [(0.88e9, 1.1e9, 1.32e9)] * 16
    p["vco_hot"] = [(0.64e9, 0.8e9, 0.96e9)] * 16
    return p


def test_curve_at_each_side_of_the_fit():
    p = temperature_points()
    assert fit.curve_at(p, 3, -40.0) == pytest.approx((0.88e9, 1.1e9, 1.32e9))
    assert fit.curve_at(p, 3, 125.0) == pytest.approx((0.64e9, 0.8e9, 0.96e9))
    assert fit.curve_at(p, 3, 25.0) == pytest.approx((0.8e9, 1.0e9, 1.2e9))
    # halfway to either end, half the shift
    assert fit.curve_at(p, 3, -7.5)[1] == pytest.approx(1.05e9)
    assert fit.curve_at(p, 3, 75.0)[1] == pytest.approx(0.9e9)


def test_curve_at_beyond_a_fit_at_an_end():
    """A fit at 125 C takes the cold side's slope on both sides."""
    p = temperature_points(125.0)
    p["vco"], p["vco_hot"] = p["vco_hot"], p["vco_hot"]
    # 0.8 GHz at 125 C and 1.1 GHz at -40 C: -1.818 MHz per C
    assert fit.curve_at(p, 0, 150.0)[1] == pytest.approx(0.8e9 - 25 * 0.3e9 / 165)
    assert fit.curve_at(p, 0, 42.5)[1] == pytest.approx(0.95e9)


def test_temperature_slope_known_answer():
    p = temperature_points()
    # (0.8 - 1.1) / 1.0 over 165 C
    assert fit.temperature_slope(p) == pytest.approx(-0.3 / 165)
    del p["vco_hot"]
    with pytest.raises(fit.FitError):
        fit.temperature_slope(p)


def test_tracking_constant_known_answer():
    """Points on a line through 1 GHz at vmid with Kv/f of 1 per V give Kt = 2 pi 5 kHz / 0.8 per V."""
    p = fitted()
    vmid = p["window"][1]
    p["vco"] = [tuple(1e9 * (1 + (v - vmid)) for v in p["window"])] * 16
    assert fit.tracking_constant(p) == pytest.approx(2 * math.pi * 5e3 / 0.8, rel=1e-6)
    design = fit.design_tracking(1.8, vmid)
    assert fit.tracking_gain(vmid, vmid, design) == 1.0
    assert fit.tracking_gain(vmid + 0.1, vmid, design) == pytest.approx(1.08)
    # held below the lowest point, 0.3 V under vmid
    assert fit.tracking_gain(0.35, vmid, design) == pytest.approx(0.76)
    assert fit.tracking_gain(1.45, vmid, design) == pytest.approx(1.30)


# A ring whose frequency at vmid follows g = 1 + 0.6 x + 0.5 x^2 with x = trk - vmid
def curved(trk, vmid=0.569 * 1.8):
    x = trk - vmid
    return 1 + 0.6 * x + 0.5 * x * x


def test_tracking_fit_known_answer():
    vmid = 0.569 * 1.8
    levels = fit.tracking_levels(1.8, vmid)
    assert levels == pytest.approx([vmid - 0.3, vmid - 0.1, vmid, vmid + 0.1, 1.45])
    curve = fit.fit_tracking(levels, [0.9e9 * curved(trk) for trk in levels])
    # (1.065 - 0.945) / 0.2 V, with no share of the square term
    assert curve["gain"] == pytest.approx(0.6, rel=1e-9)
    assert curve["g"] == pytest.approx([curved(trk) for trk in levels], rel=1e-12)
    assert curve["g"][2] == 1.0
    assert curve["g"][0] == pytest.approx(1 - 0.6 * 0.3 + 0.5 * 0.3 ** 2, rel=1e-9)
    assert curve["g"][4] == pytest.approx(1 + 0.6 * 0.4258 + 0.5 * 0.4258 ** 2, rel=1e-4)
    assert fit.tracking_works(curve)

    # a ring whose frequency falls with trk gives the opposite slope and does not track
    falling = fit.fit_tracking(levels, [0.9e9 * curved(2 * vmid - trk) for trk in levels])
    assert falling["gain"] == pytest.approx(-0.6, rel=1e-9)
    assert not fit.tracking_works(falling)

    # a ring that ignores trk
    flat = fit.fit_tracking(levels, [0.83e9] * 5)
    assert flat["gain"] == 0.0 and flat["g"] == [1.0] * 5
    assert not fit.tracking_works(flat)


def test_tracking_fit_needs_every_point():
    vmid = 0.569 * 1.8
    levels = fit.tracking_levels(1.8, vmid)
    freqs = [0.9e9 * curved(trk) for trk in levels]
    with pytest.raises(fit.FitError, match="five"):
        fit.fit_tracking(levels[:4], freqs[:4])
    with pytest.raises(fit.FitError, match="five"):
        fit.fit_tracking(levels, freqs[:4])
    for bad in (float("nan"), 0.0, -1e9, float("inf")):
        with pytest.raises(fit.FitError):
            fit.fit_tracking(levels, freqs[:3] + [bad] + freqs[4:])
    with pytest.raises(fit.FitError, match="rise"):
        fit.fit_tracking(list(reversed(levels)), freqs)
    with pytest.raises(fit.FitError, match="either side"):
        fit.fit_tracking([0.35, vmid - 0.2, vmid, vmid + 0.2, 1.45], freqs)


def test_tracking_gain_holds_at_the_measured_ends():
    vmid = 0.569 * 1.8
    levels = fit.tracking_levels(1.8, vmid)
    curve = fit.fit_tracking(levels, [0.9e9 * curved(trk) for trk in levels])
    g_low, g_below, _, g_above, g_high = curve["g"]
    for trk, g in zip(levels, curve["g"]):
        assert fit.tracking_gain(trk, vmid, curve) == pytest.approx(g, rel=1e-12)
    for trk in (0.0, 0.35, vmid - 0.3001):
        assert fit.tracking_gain(trk, vmid, curve) == g_low
    for trk in (1.4501, 1.6, 1.8):
        assert fit.tracking_gain(trk, vmid, curve) == g_high
    # straight between the points
    assert fit.tracking_gain(vmid + 0.05, vmid, curve) == pytest.approx(0.5 * (1 + g_above))
    assert fit.tracking_gain(vmid - 0.05, vmid, curve) == pytest.approx(0.5 * (1 + g_below))
    middle = 0.5 * (vmid + 0.1 + 1.45)
    assert fit.tracking_gain(middle, vmid, curve) == pytest.approx(0.5 * (g_above + g_high))
    middle = 0.5 * (vmid - 0.1 + vmid - 0.3)
    assert fit.tracking_gain(middle, vmid, curve) == pytest.approx(0.5 * (g_below + g_low))


def test_tracking_constant_at_the_measured_slope():
    """Kt follows the measured slope, and a flat curve keeps the design's."""
    p = fitted()
    vmid = p["window"][1]
    p["vco"] = [tuple(1e9 * (1 + (v - vmid)) for v in p["window"])] * 16
    levels = fit.tracking_levels(1.8, vmid)
    p["trk"] = fit.fit_tracking(levels, [0.9e9 * curved(trk) for trk in levels])
    assert fit.tracking_constant(p) == pytest.approx(2 * math.pi * 5e3 / 0.6, rel=1e-6)
    text = fit.params_text(p)
    assert "TRK_GAIN      = 0.6;" in text
    assert f"TRK_G_HIGH    = {p['trk']['g'][4]:.9g};" in text
    p["trk"] = fit.fit_tracking(levels, [0.83e9] * 5)
    assert fit.tracking_constant(p) == pytest.approx(2 * math.pi * 5e3 / 0.8, rel=1e-6)
    text = fit.params_text(p)
    assert "TRK_GAIN      = 0;" in text and "TRK_G_LOW     = 1;" in text and "TRK_G_HIGH    = 1;" in text
    del p["trk"]
    text = fit.params_text(p)
    assert "TRK_GAIN      = 0.8;" in text and "TRK_G_LOW     = 0.76;" in text and "TRK_G_HIGH    = 1.3;" in text


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_model_tracking_gain_follows_the_fit(tmp_path):
    """The package's trk_gain against fit.tracking_gain over trk's range and past it, on a measured curve."""
    p = fitted()
    vmid = p["window"][1]
    levels = fit.tracking_levels(1.8, vmid)
    p["trk"] = fit.fit_tracking(levels, [0.9e9 * curved(trk) for trk in levels])
    params = tmp_path / "params_fit.svh"
    params.write_text(fit.params_text(p))
    target = tmp_path / "gain.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "tb_trk_gain", str(params),
                    str(ROOT / "tests/cases/tb_trk_gain.sv")], check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(target)], check=True, capture_output=True, text=True).stdout
    rows = [tuple(float(word) for word in line.split()[1:]) for line in output.splitlines()
            if line.startswith("gain ")]
    assert len(rows) == 181
    for trk, gain in rows:
        assert gain == pytest.approx(fit.tracking_gain(trk, vmid, p["trk"]), abs=1e-9), trk
    assert rows[0][1] == pytest.approx(p["trk"]["g"][0], abs=1e-9)
    assert rows[-1][1] == pytest.approx(p["trk"]["g"][4], abs=1e-9)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
@pytest.mark.parametrize("measured", [False, True])
def test_track_model_rates_limits_and_gain(tmp_path, measured):
    """track_rnm's integration, slew, hold droop, limits and centring, and vco_rnm's gain and temperature.

    The design's tracking curve, or a measured one whose slope of 0.6 per V
    sets Kt and whose ends hold the gain at trk's limits.
    """
    p = temperature_points()
    vmid = p["window"][1]
    p["vco"] = [tuple(1e9 * (1 + (v - vmid)) for v in p["window"])] * 16
    p["vco_cold"] = [tuple(1.1 * f for f in p["vco"][0])] * 16
    p["vco_hot"] = [tuple(0.8 * f for f in p["vco"][0])] * 16
    if measured:
        levels = fit.tracking_levels(1.8, vmid)
        p["trk"] = fit.fit_tracking(levels, [0.9e9 * curved(trk) for trk in levels])
    curve = fit.tracking_curve(p)
    params = tmp_path / "params_fit.svh"
    params.write_text(fit.params_text(p))
    target = tmp_path / "track.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "tb_track_model", str(params),
                    str(ROOT / "model/rnm/track_rnm.sv"), str(ROOT / "model/rnm/vco_rnm.sv"),
                    str(ROOT / "tests/cases/tb_track_model.sv")], check=True, capture_output=True)
    output = subprocess.run(["vvp", "-n", str(target)], check=True, capture_output=True, text=True).stdout
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if words and words[0] == "freq":
            rows[(words[0], words[1])] = float(words[2])
        elif len(words) == 4:
            rows[words[0]] = (float(words[2]), float(words[3]))
    kt = 2 * math.pi * 5e3 / (0.6 if measured else 0.8)
    droop = fit.TRK_DROOP * 10e-6
    assert rows["centred"][0] == pytest.approx(vmid)
    # 10 mV for 10 us at Kt, below the slew
    assert rows["small"][0] == pytest.approx(vmid + kt * 0.01 * 10e-6 + droop, rel=1e-4)
    # 0.2 V would ask 7.85 kV/s, so trk slews at 3 kV/s
    assert rows["slew"][0] - rows["small"][0] == pytest.approx(fit.TRK_SLEW * 10e-6 + droop, rel=1e-4)
    assert rows["held"][0] - rows["slew"][0] == pytest.approx(droop, rel=1e-3)
    assert abs(droop) < 1e-3
    for name in ("small", "slew", "held"):
        assert rows[name][1] == pytest.approx(fit.tracking_gain(rows[name][0], vmid, curve), rel=1e-9)
    assert rows["top"] == pytest.approx((1.8 - fit.TRK_MARGIN, curve["g"][4]))
    assert rows["bottom"] == pytest.approx((fit.TRK_MARGIN, curve["g"][0]))
    assert rows["top"][1] == pytest.approx(1 + 0.6 * 0.4258 + 0.5 * 0.4258 ** 2 if measured else 1.30, rel=1e-3)
    assert rows["bottom"][1] == pytest.approx(1 - 0.6 * 0.3 + 0.5 * 0.3 ** 2 if measured else 0.76, rel=1e-3)
    assert rows["again"] == pytest.approx((vmid, 1.0))
    assert rows["recentred"] == pytest.approx((vmid, 1.0))
    assert rows[("freq", "1")] == pytest.approx(1e9, rel=1e-9)
    assert rows[("freq", "1.2")] == pytest.approx(1.2e9, rel=1e-9)
    assert rows[("freq", "cold")] == pytest.approx(1.1e9, rel=1e-9)
    assert rows[("freq", "hot")] == pytest.approx(0.8e9, rel=1e-9)
    assert rows[("freq", "halfway")] == pytest.approx(0.9e9, rel=1e-9)
