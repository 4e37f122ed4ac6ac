# ------------------------------------------------------------------------------
# test_pump_figures.py    known-answer tests of the pump bench figures
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump_figures  # noqa: E402
from pump_figures import RawError  # noqa: E402


def raw_lines(spe_ps=(2.0, 5.0, 17.0), errors=0):
    """A raw file whose static errors are spe_ps at lo, mid and hi."""
    slope = 0.03e-15 / 1e-12
    lines = ["format 1", "vdd 1.8", "ref lo 0.8", "ref mid 1.025", "ref hi 1.25",
             "leak 1 -3e-12", "leak 2 4e-12", "leak 3 -1.2e-10",
             "dummy 1 -0.0017", "dummy 3 -0.0068", "uncleared 0"]
    for level, spe in zip((1, 2, 3), spe_ps):
        for lag in ("-20e-12", "20e-12"):
            skew = float(lag) * 0.99
            lines.append(f"charge {level} {lag} {slope * (skew - spe * 1e-12):.6E}")
            lines.append(f"skew {level} {lag} {skew:.6E}")
            lines.append(f"dnwidth {level} {lag} 2.7E-10")
    lines += ["miss_peak 0.8 0.0047", "current up 2.55E-05", "miss_peak 1.2 0.0047",
              "ref_third 2.51E-08", "miss_rise 3.97E-08", "current dn -2.53E-05",
              "settle_first 1e-06", "settle_step 8e-06", "settle_codes 1 3",
              f"errors {errors}"]
    return lines


def settle_table(tau=0.8e-6, offset=-0.004):
    """Preset steps mid to lo to hi, first-order, every node alike."""
    time = numpy.arange(0.0, 17e-6 + 5e-9, 10e-9)
    levels = numpy.full(time.size, 1.025 + offset)
    for start, before, after in ((1e-6, 1.025, 0.8), (9e-6, 0.8, 1.25)):
        after_step = time >= start
        levels[after_step] = after + offset + (before - after) * numpy.exp(-(time[after_step] - start) / tau)
    return numpy.column_stack([time, levels, time, levels, time, levels])


def write_case(folder, lines=None, table=None):
    (folder / "pump_raw.txt").write_text("\n".join(lines or raw_lines()) + "\n")
    numpy.savetxt(folder / "preset_settle.txt", settle_table() if table is None else table)


# ------------------------------------------------------------------------------
# Static phase error
# ------------------------------------------------------------------------------

def test_zero_charge_skew_known_line():
    # -0.8 fC at -20 ps and +0.4 fC at +20 ps cross zero at +6.67 ps
    found = pump_figures.zero_charge_skew(-20e-12, -0.8e-15, 20e-12, 0.4e-15)
    assert found == pytest.approx(20e-12 / 3, abs=1e-15)


def test_zero_charge_skew_sign_follows_charge():
    found = pump_figures.zero_charge_skew(-20e-12, -0.4e-15, 20e-12, 0.8e-15)
    assert found == pytest.approx(-20e-12 / 3, abs=1e-15)


def test_zero_charge_skew_needs_a_slope():
    with pytest.raises(RawError):
        pump_figures.zero_charge_skew(-20e-12, 1e-16, 20e-12, 1e-16)


@pytest.mark.parametrize("order", [(3.0, -7.0, 5.0), (-7.0, 3.0, 5.0), (5.0, 3.0, -7.0)])
def test_worst_keeps_sign_in_any_order(order):
    assert pump_figures.worst(list(order)) == -7.0


def test_worst_of_nothing_fails():
    with pytest.raises(RawError):
        pump_figures.worst([])


@pytest.mark.parametrize("spe", [(2.0, 5.0, 17.0), (17.0, 5.0, 2.0), (2.0, -30.0, 17.0)])
def test_static_error_is_worst_of_three_levels(tmp_path, spe):
    write_case(tmp_path, raw_lines(spe))
    values = pump_figures.read_raw(tmp_path / "pump_raw.txt")
    settle = pump_figures.read_settle(tmp_path / "preset_settle.txt")
    result = pump_figures.figures(values, settle)
    assert result["static_phase_error_ps"] == pytest.approx(max(spe, key=abs), abs=0.05)
    assert result["static_phase_error_hi_ps"] == pytest.approx(spe[2], abs=0.05)


# ------------------------------------------------------------------------------
# Preset settling
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_settle_time_of_first_order_step(direction):
    tau = 0.8e-6
    time = numpy.arange(0.0, 12e-6, 5e-9)
    voltage = 1.0 + direction * 0.45 * (1 - numpy.exp(-numpy.clip(time - 1e-6, 0, None) / tau))
    settled, final = pump_figures.settle_time(time, voltage, 1e-6, 12e-6 - 5e-9)
    assert settled == pytest.approx(tau * math.log(100), rel=0.01)
    assert final == pytest.approx(1.0 + direction * 0.45, abs=1e-4)


def test_unsettled_step_fails():
    time = numpy.arange(0.0, 3e-6, 5e-9)
    voltage = numpy.where(time < 1e-6, 1.0, 1.0 + (time - 1e-6) * 1e5)
    with pytest.raises(RawError):
        pump_figures.settle_time(time, voltage, 1e-6, time[-1])


def test_step_outside_run_fails():
    time = numpy.arange(0.0, 3e-6, 5e-9)
    with pytest.raises(RawError):
        pump_figures.settle_time(time, numpy.ones(time.size), 2e-6, 5e-6)


def test_preset_figures_of_known_steps(tmp_path):
    write_case(tmp_path)
    values = pump_figures.read_raw(tmp_path / "pump_raw.txt")
    result = pump_figures.preset_figures(values, *pump_figures.read_settle(tmp_path / "preset_settle.txt"))
    assert result["preset_settle_ns"] == pytest.approx(800 * math.log(100), rel=0.01)
    assert result["preset_offset_mv"] == pytest.approx(-4.0, abs=0.05)


# ------------------------------------------------------------------------------
# Whole figure set and bad input
# ------------------------------------------------------------------------------

def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump_figures.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["preset_leak_na"]) == pytest.approx(0.12, rel=1e-3)
    assert float(printed["icp_ua"]) == pytest.approx(25.4, rel=1e-3)
    assert float(printed["miss_lost_ns"]) == pytest.approx(4.6, abs=1e-3)
    assert float(printed["miss_normal"]) == 0
    assert float(printed["dummy_error_hi_mv"]) == pytest.approx(-6.8, rel=1e-3)


def test_missing_raw_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pump_figures.main() == 1
    assert "missing" in capsys.readouterr().out


def test_garbled_value_fails(tmp_path):
    write_case(tmp_path, raw_lines()[:5] + ["leak 1 abc"] + raw_lines()[6:])
    with pytest.raises(RawError):
        pump_figures.read_raw(tmp_path / "pump_raw.txt")


def test_deck_errors_fail(tmp_path):
    write_case(tmp_path, raw_lines(errors=1))
    with pytest.raises(RawError):
        pump_figures.read_raw(tmp_path / "pump_raw.txt")


def test_unfinished_deck_fails(tmp_path):
    write_case(tmp_path, raw_lines()[:-1])
    with pytest.raises(RawError):
        pump_figures.read_raw(tmp_path / "pump_raw.txt")


def test_missing_level_fails(tmp_path):
    write_case(tmp_path, [line for line in raw_lines() if not line.startswith("charge 3 20e-12")])
    values = pump_figures.read_raw(tmp_path / "pump_raw.txt")
    with pytest.raises(RawError):
        pump_figures.static_errors(values)


def test_settle_file_with_wrong_columns_fails(tmp_path):
    write_case(tmp_path, table=settle_table()[:, :4])
    with pytest.raises(RawError):
        pump_figures.read_settle(tmp_path / "preset_settle.txt")
