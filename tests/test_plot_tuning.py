# ------------------------------------------------------------------------------
# test_plot_tuning.py    reading of vco bench logs for the tuning plot
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import plot_tuning  # noqa: E402


def write_log(path, bands=16, skip=None, window=True):
    lines = ["vwin_lo_v = 0.7592", "vmid_v = 0.97299", "vwin_hi_v = 1.1867"] if window else []
    for band in range(bands):
        for point, share in (("lo", 0.9), ("mid", 1.0), ("hi", 1.1)):
            if (band, point) != skip:
                lines.append(f"f_b{band}_{point}_ghz = {2.0 * 0.93 ** band * share:.5f}")
    path.write_text("\n".join(lines) + "\n")


def test_reads_every_band_in_voltage_order(tmp_path):
    log = tmp_path / "run.log"
    write_log(log)
    curves = plot_tuning.read_curves(log)
    assert len(curves) == 16
    assert [volts for volts, _ in curves[3]] == [0.7592, 0.97299, 1.1867]
    assert curves[0][2][1] == pytest.approx(2.2)


def test_missing_window_fails(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, window=False)
    with pytest.raises(ValueError):
        plot_tuning.read_curves(log)


def test_missing_point_fails(tmp_path):
    log = tmp_path / "run.log"
    write_log(log, skip=(7, "mid"))
    with pytest.raises(ValueError):
        plot_tuning.read_curves(log)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        plot_tuning.read_curves(tmp_path / "absent.log")


def test_plot_is_written(tmp_path):
    log = tmp_path / "run.log"
    write_log(log)
    assert plot_tuning.main([str(tmp_path / "tuning.png"), f"tt={log}"]) == 0
    assert (tmp_path / "tuning.png").stat().st_size > 1000
