# ------------------------------------------------------------------------------
# test_calibration.py    band search and pump code of the loop script
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop  # noqa: E402


def oscillator(top=2.0e9, step=0.07, kvf=0.8):
    """Frequency falling by a fixed share per band and rising linearly with vctrl."""
    def frequency(band, vctrl):
        centre = top * (1 - step) ** band
        return centre * (1 + kvf * (vctrl - loop.VMID))
    return frequency


def quiet(message):
    pass


def test_picks_band_nearest_target_and_solves_vctrl():
    frequency = oscillator()
    band, trim, vctrl, kv = loop.calibrate(frequency, quiet)
    centres = [frequency(b, loop.VMID) for b in range(16)]
    nearest = min(range(16), key=lambda b: abs(centres[b] - loop.RATIO * loop.F_REF))
    assert band == nearest
    assert frequency(band, vctrl) == pytest.approx(loop.RATIO * loop.F_REF, rel=1e-6)
    assert kv == pytest.approx(centres[band] * 0.8, rel=1e-6)


def test_nearer_band_wins_on_either_side():
    target = loop.RATIO * loop.F_REF
    for above, below in ((1.01, 0.95), (1.05, 0.99)):
        def frequency(band, vctrl, above=above, below=below):
            share = {5: above, 6: below}.get(band, 1.5 - 0.1 * band)
            return target * share * (1 + 0.8 * (vctrl - loop.VMID))
        band, _, _, _ = loop.calibrate(frequency, quiet)
        assert band == (5 if above - 1 < 1 - below else 6)


def test_pump_code_follows_gain():
    low_gain = loop.calibrate(oscillator(kvf=0.5), quiet)
    high_gain = loop.calibrate(oscillator(kvf=1.0), quiet)
    assert low_gain[1] > high_gain[1]
    kv = low_gain[3]
    icp = 2 * 3.141592653589793 * loop.F_CROSS * loop.RATIO / (loop.R1 * kv)
    assert (low_gain[1] + 1) * loop.ICP_UNIT == pytest.approx(icp, abs=loop.ICP_UNIT / 2)


def test_unreachable_target_fails():
    with pytest.raises(loop.LoopError):
        loop.calibrate(oscillator(top=0.9e9), quiet)
