# ------------------------------------------------------------------------------
# test_band_table.py    band table of the band search
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import band_table  # noqa: E402


def log(frequencies, gains):
    return "".join(f"f_b{k}_mid_ghz = {f}\nkvf_b{k}_per_v = {g}\n" for k, (f, g) in enumerate(zip(frequencies, gains)))


FREQUENCIES = [2.0 / (1 + 0.1 * k) for k in range(16)]
GAINS = [0.5 + 0.01 * k for k in range(16)]


def test_periods_and_gains_of_every_band():
    periods, gains = band_table.read_bands("noise line\n" + log(FREQUENCIES, GAINS))
    assert periods[0] == pytest.approx(0.5)
    assert periods[15] == pytest.approx(1.25)
    assert gains[3] == pytest.approx(0.53)


def test_missing_band_fails():
    text = log(FREQUENCIES, GAINS).replace("f_b7_mid_ghz", "f_b7_lo_ghz")
    with pytest.raises(band_table.TableError, match="band 7"):
        band_table.read_bands(text)


def test_bands_out_of_order_fail():
    swapped = list(FREQUENCIES)
    swapped[4], swapped[5] = swapped[5], swapped[4]
    with pytest.raises(band_table.TableError, match="rise"):
        band_table.read_bands(log(swapped, GAINS))


def test_rewrite_keeps_the_search(tmp_path):
    inc = tmp_path / "search.inc"
    inc.write_text(f"head\n{band_table.START}, old\ncompose shape values 1\n\n{band_table.END} and more\ntail\n")
    periods, gains = band_table.read_bands(log(FREQUENCIES, GAINS))
    band_table.rewrite(inc, periods, gains, "a test log")
    text = inc.read_text()
    assert text.startswith("head\n") and text.endswith("and more\ntail\n")
    assert "compose shape  values 0.500 0.550" in text
    assert "values 1\n" not in text
    with pytest.raises(OSError):
        band_table.rewrite(tmp_path / "missing.inc", periods, gains, "x")


def test_garbled_search_file_fails(tmp_path):
    inc = tmp_path / "search.inc"
    inc.write_text("no table here\n")
    assert band_table.main([str(tmp_path / "nolog.txt"), "--inc", str(inc)]) == 1
    logfile = tmp_path / "log.txt"
    logfile.write_text(log(FREQUENCIES, GAINS))
    assert band_table.main([str(logfile), "--inc", str(inc)]) == 1
