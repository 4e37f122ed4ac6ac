# ------------------------------------------------------------------------------
# test_drift_budget.py    vctrl drift budget from the vco bench's curves
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import drift_budget  # noqa: E402
from drift_budget import Curves, DriftError, Row  # noqa: E402

WINDOW = (0.800, 1.025, 1.250)
SLOPE = 1.0e9                           # Hz per V, every band


def middles(step=1.12):
    return [1.8e9 / step ** band for band in range(16)]


def linear(shift=0.0, window=WINDOW, mids=None):
    """Straight bands of SLOPE; the hot copy runs as the cold one does shift volts higher."""
    mids = mids or middles()
    freqs = [[mid + SLOPE * (v + shift - window[1]) for v in window] for mid in mids]
    return Curves(window, freqs)


def printout(curves):
    lines = [f"vwin_lo_v = {curves.window[0]}", f"vmid_v = {curves.window[1]}",
             f"vwin_hi_v = {curves.window[2]}"]
    for band in range(16):
        for point, value in zip(("lo", "mid", "hi"), curves.freqs[band]):
            lines.append(f"f_b{band}_{point}_ghz = {value / 1e9:.9f}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_linear_shift_gives_that_drift():
    cold, hot = linear(), linear(shift=0.165)
    rows = drift_budget.budget(cold, hot, targets=[1.0e9], quantised=False)
    target, band, v_cold, v_hot, low, high, beyond, t_edge = rows[0]
    assert math.isinf(t_edge)
    assert not beyond
    assert band == 5
    assert v_cold == pytest.approx(WINDOW[1] + (1.0e9 - middles()[5]) / SLOPE, abs=1e-9)
    assert v_hot - v_cold == pytest.approx(-0.165, abs=1e-9)
    assert low == pytest.approx(v_hot - WINDOW[0], abs=1e-12)
    assert high == pytest.approx(WINDOW[2] - v_hot, abs=1e-12)


def test_hot_slower_ring_drifts_up():
    rows = drift_budget.budget(linear(), linear(shift=-0.040), targets=[0.9e9, 1.1e9], quantised=False)
    assert [row[3] - row[2] for row in rows] == pytest.approx([0.040, 0.040], abs=1e-9)


def test_margin_uses_the_hot_window():
    hot_window = (0.790, 1.020, 1.260)
    hot = Curves(hot_window, [[mid + SLOPE * (v - WINDOW[1]) for v in hot_window] for mid in middles()])
    rows = drift_budget.budget(linear(), hot, targets=[1.0e9], quantised=False)
    v_hot = rows[0][3]
    assert rows[0][4] == pytest.approx(v_hot - 0.790, abs=1e-12)
    assert rows[0][5] == pytest.approx(1.260 - v_hot, abs=1e-12)


def test_vctrl_beyond_the_edge_is_extrapolated_on_the_end_slope():
    cold, hot = linear(), linear(shift=0.300)
    target = middles()[7] - 0.04 * SLOPE
    rows = drift_budget.budget(cold, hot, targets=[target], quantised=False)
    assert rows[0][1] == 7
    assert rows[0][2] == pytest.approx(0.985, abs=1e-9)
    assert rows[0][4] == pytest.approx(-0.115, abs=1e-9)


def test_target_beyond_a_band_fails():
    with pytest.raises(DriftError, match="beyond band 0"):
        linear().hold(0, 3.0e9)
    with pytest.raises(DriftError, match="beyond band"):
        drift_budget.budget(linear(), linear(), targets=[3.0e9], quantised=False)


def test_hot_target_beyond_the_reach_is_a_marked_bound():
    target = middles()[7] - 0.04 * SLOPE
    hot = Curves(WINDOW, linear().freqs * 0.6)
    rows = drift_budget.budget(linear(), hot, targets=[target], quantised=False)
    assert rows[0][6] is True
    assert rows[0][3] == pytest.approx(WINDOW[2] + 0.225)
    assert rows[0][5] == pytest.approx(-0.225)
    assert "a bound" in drift_budget.describe("margin_hi", 0.225, "ss_1v71", rows[0])


def test_edge_temperature_on_a_slower_hot_curve():
    target = middles()[7] - 0.04 * SLOPE
    hot = Curves(WINDOW, linear().freqs * 0.6)
    rows = drift_budget.budget(linear(), hot, targets=[target], quantised=False)
    assert rows[0].t_edge == pytest.approx(65.19, abs=0.02)


def test_edge_temperature_on_a_faster_hot_curve():
    target = middles()[5] - 0.1 * SLOPE
    hot = Curves(WINDOW, linear().freqs * 1.25)
    assert drift_budget.edge_temperature(linear(), hot, 5, target, rising=False) == pytest.approx(
        -40 + 165 * (target - middles()[5] + 0.225 * SLOPE) / (0.25 * (middles()[5] - 0.225 * SLOPE)), abs=1e-9)
    assert drift_budget.edge_temperature(linear(), hot, 5, target, rising=True) == math.inf


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

def test_search_keeps_the_nearer_band_in_both_orders():
    mids = middles()
    near_base = mids[5] - 0.2 * (mids[5] - mids[6])
    near_next = mids[5] - 0.8 * (mids[5] - mids[6])
    assert drift_budget.search(linear(), near_base) == [5]
    assert drift_budget.search(linear(), near_next) == [6]


def test_search_returns_both_bands_within_two_counts():
    mids = middles()
    halfway = 0.5 * (mids[5] + mids[6]) + 1e6
    assert drift_budget.search(linear(), halfway) == [5]
    assert drift_budget.search(linear(), halfway, resolution=15e6) == [5, 6]


def test_search_at_the_range_ends():
    mids = middles()
    assert drift_budget.search(linear(), mids[0] + 1e6) == [0]
    assert drift_budget.search(linear(), mids[15] - 1e6) == [15]


def test_search_counts_band_0_before_giving_up_band_1():
    mids = middles()
    assert drift_budget.search(linear(), mids[1] + 1e6) == [1]
    assert drift_budget.search(linear(), mids[0] - 1e6) == [0]
    assert drift_budget.search(linear(), 0.5 * (mids[0] + mids[1]) - 1e6) == [1]
    assert drift_budget.search(linear(), 0.5 * (mids[0] + mids[1]) + 1e6) == [0]
    assert drift_budget.search(linear(), 0.5 * (mids[0] + mids[1]), resolution=15e6) == [0, 1]


def test_allowed_fall_to_the_top_edge():
    mid = middles()[5]
    assert drift_budget.allowed_fall(linear(), 5, mid) == pytest.approx(1 - mid / (mid + 0.225 * SLOPE))
    assert drift_budget.allowed_fall(linear(), 5, mid + 0.225 * SLOPE) == pytest.approx(0.0, abs=1e-12)


def test_count_step():
    assert drift_budget.count_step(1.0e9) == pytest.approx(1.0e9 / 64)
    assert drift_budget.count_step(1.16e9) == pytest.approx(1.2e9 / 64)


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

def test_worst_picks_each_margin_in_both_orders():
    low_a = Row(1.0e9, 5, 1.00, 0.84, 0.040, 0.410, False, 30.0)
    high_b = Row(1.1e9, 4, 1.00, 1.23, 0.430, 0.020, False, 90.0)
    for results in ({"a": [low_a], "b": [high_b]}, {"b": [high_b], "a": [low_a]}):
        found = drift_budget.worst(results)
        assert found["margin_lo"][1] == "a" and found["margin_lo"][0] == pytest.approx(-0.040)
        assert found["margin_hi"][1] == "b" and found["margin_hi"][0] == pytest.approx(-0.020)
        assert found["drift"][1] == "b" and found["drift"][0] == pytest.approx(0.23)
        assert found["edge_temp"][1] == "a" and found["edge_temp"][2].t_edge == 30.0


def test_worst_drift_keeps_its_sign_in_the_printout():
    row = Row(1.0e9, 5, 1.00, 0.84, 0.040, 0.410, False, math.inf)
    text = drift_budget.describe("drift", 0.16, "ss_1v71", row)
    assert text.startswith("drift_worst_mv = -160.0")
    assert "band 5" in text and "1.000 GHz" in text


def test_temperature_slope():
    cold = linear()
    hot = Curves(WINDOW, cold.freqs * 0.9)
    assert drift_budget.temperature_slope(cold, hot) == pytest.approx(-0.1 / 0.95 / 165, rel=1e-9)


# ------------------------------------------------------------------------------
# Printouts
# ------------------------------------------------------------------------------

def test_printout_round_trip():
    curves = drift_budget.read_curves(printout(linear()))
    assert curves.window == pytest.approx(WINDOW)
    assert numpy.allclose(curves.freqs, linear().freqs, rtol=1e-8)


def test_missing_figure_fails():
    text = printout(linear()).replace("f_b7_mid_ghz", "f_b7_middle_ghz")
    with pytest.raises(DriftError, match="f_b7_mid_ghz"):
        drift_budget.read_curves(text)


def test_garbled_figure_fails():
    text = printout(linear()).replace("f_b3_hi_ghz = 1", "f_b3_hi_ghz = 1x")
    with pytest.raises(DriftError):
        drift_budget.read_curves(text)


def test_error_line_fails():
    text = printout(linear()) + "error: no oscillation at band 4 vctrl 0.8\n"
    with pytest.raises(DriftError, match="no oscillation"):
        drift_budget.read_curves(text)


def test_folded_band_fails():
    text = printout(linear()).replace("f_b9_lo_ghz = ", "f_b9_lo_ghz = 9")
    with pytest.raises(DriftError, match="does not rise"):
        drift_budget.read_curves(text)


def test_empty_printout_fails():
    with pytest.raises(DriftError):
        drift_budget.read_curves("")


# ------------------------------------------------------------------------------
# Tracking range
# ------------------------------------------------------------------------------

def test_gains_needed_in_each_direction():
    heated, cooled = drift_budget.gains_needed(1.25)
    assert heated == pytest.approx(0.8)
    assert cooled == pytest.approx(1.25)


def test_spare_on_each_side_of_one():
    assert drift_budget.spare(0.9, (0.728, 1.257)) == pytest.approx(0.272 / 0.1 - 1)
    assert drift_budget.spare(1.2, (0.728, 1.257)) == pytest.approx(0.257 / 0.2 - 1)
    assert drift_budget.spare(0.7, (0.728, 1.257)) == pytest.approx(0.272 / 0.3 - 1)
    assert drift_budget.spare(0.7, (0.728, 1.257)) < 0
    assert math.isinf(drift_budget.spare(1.0))


def test_cover_of_a_faster_hot_ring():
    cold = linear()
    found = drift_budget.cover(cold, Curves(WINDOW, cold.freqs * 1.1), [4, 5, 5], (0.728, 1.257))
    assert found.shift_lo == pytest.approx(0.1) and found.shift_hi == pytest.approx(0.1)
    assert found.heated == pytest.approx(0.272 / (1 - 1 / 1.1) - 1)
    assert found.cooled == pytest.approx(0.257 / 0.1 - 1)


def test_cover_of_a_slower_hot_ring_takes_the_worst_band():
    cold = linear()
    freqs = cold.freqs * 0.9
    freqs[6] = cold.freqs[6] * 0.8
    found = drift_budget.cover(cold, Curves(WINDOW, freqs), [5, 6, 7], (0.728, 1.257))
    assert found.shift_lo == pytest.approx(-0.2) and found.shift_hi == pytest.approx(-0.1)
    assert found.heated_band == 6 and found.heated == pytest.approx(0.257 / 0.25 - 1)
    assert found.cooled_band == 6 and found.cooled == pytest.approx(0.272 / 0.2 - 1)
    assert min(found.heated, found.cooled) < drift_budget.SPARE


def test_shift_is_read_at_each_run_own_vmid():
    cold = linear()
    hot_window = (0.790, 1.045, 1.260)
    hot = Curves(hot_window, [[mid + SLOPE * (v - WINDOW[1]) for v in hot_window] for mid in middles()])
    ratio = drift_budget.shifts(cold, hot, [5])[5]
    assert ratio == pytest.approx((middles()[5] + SLOPE * 0.020) / middles()[5])
