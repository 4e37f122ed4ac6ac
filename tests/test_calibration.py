# ------------------------------------------------------------------------------
# test_calibration.py    band search and pump code of the loop script
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

VMID = loop.window(1.8)[1]


def oscillator(top=2.0e9, step=0.07, kvf=0.8):
    """Frequency falling by a fixed share per band and rising linearly with vctrl."""
    def frequency(band, vctrl):
        centre = top * (1 - step) ** band
        return centre * (1 + kvf * (vctrl - VMID))
    return frequency


def quiet(message):
    pass


def test_picks_band_nearest_target_and_solves_vctrl():
    frequency = oscillator()
    band, trim, vctrl, kv = loop.calibrate(frequency, quiet)
    centres = [frequency(b, VMID) for b in range(16)]
    nearest = min(range(16), key=lambda b: abs(centres[b] - loop.RATIO * loop.F_REF))
    assert band == nearest
    assert frequency(band, vctrl) == pytest.approx(loop.RATIO * loop.F_REF, rel=1e-6)
    assert kv == pytest.approx(centres[band] * 0.8, rel=1e-6)


def test_nearer_band_wins_on_either_side():
    target = loop.RATIO * loop.F_REF
    for above, below in ((1.01, 0.95), (1.05, 0.99)):
        def frequency(band, vctrl, above=above, below=below):
            share = {5: above, 6: below}.get(band, 1.5 - 0.1 * band)
            return target * share * (1 + 0.8 * (vctrl - VMID))
        band, _, _, _ = loop.calibrate(frequency, quiet)
        assert band == (5 if above - 1 < 1 - below else 6)


def test_pump_code_follows_gain_at_or_below():
    low_gain = loop.calibrate(oscillator(kvf=0.5), quiet)
    high_gain = loop.calibrate(oscillator(kvf=1.0), quiet)
    assert low_gain[1] > high_gain[1]
    for trim, kv in ((low_gain[1], low_gain[3]), (high_gain[1], high_gain[3])):
        icp = 2 * 3.141592653589793 * loop.F_CROSS * loop.RATIO / (loop.R1 * kv)
        assert (trim + 1) * loop.ICP_UNIT <= icp < (trim + 2) * loop.ICP_UNIT


def test_window_is_the_ladder_at_the_supply():
    assert loop.window(1.8) == pytest.approx((0.7992, 1.0242, 1.2492))
    assert loop.window(1.71)[1] == pytest.approx(0.97299)


def test_search_counts_at_the_given_vmid():
    seen = []

    def frequency(band, vctrl):
        seen.append(round(vctrl, 4))
        return oscillator()(band, vctrl)
    loop.calibrate(frequency, quiet, edges=(0.76, 0.973, 1.187))
    assert seen[:4] == [0.973] * 4
    assert {0.76, 1.187} <= set(seen)


def test_unreachable_target_fails():
    with pytest.raises(loop.LoopError):
        loop.calibrate(oscillator(top=0.9e9), quiet)


def test_oscillator_fit_recovers_curve():
    def curve(volts):
        return 1.18e9 + 0.52e9 * (volts - 0.973) + 0.04e9 * (volts - 0.973) ** 2
    points = {v: {"frequency": curve(v), "centre": 1.40, "swing": 0.156} for v in (0.76, 0.973, 1.187)}
    fit = loop.oscillator_fit(points, 2, 0.973)
    assert fit["f0"] == pytest.approx(1.18e9, rel=1e-9)
    assert fit["kv1"] == pytest.approx(0.52e9, rel=1e-6)
    assert fit["kv2"] == pytest.approx(0.04e9, rel=1e-4)
    assert (fit["code0"], fit["cm"], fit["swing"]) == (2, 1.40, 0.156)


def test_oscillator_fit_without_vmid_fails():
    points = {v: {"frequency": 1e9 * v, "centre": 1.4, "swing": 0.15} for v in (0.76, 1.187)}
    with pytest.raises(loop.LoopError):
        loop.oscillator_fit(points, 2, 0.973)


def test_prefetch_leaves_the_search_as_it_was():
    frequency = oscillator()
    cache, rounds = {}, []

    def cached(band, vctrl):
        key = (band, round(vctrl, 4))
        if key not in cache:
            rounds.append([key])
            cache[key] = frequency(band, vctrl)
        return cache[key]

    def prefetch(points):
        keys = [(band, round(vctrl, 4)) for band, vctrl in points]
        if keys[0] in cache:
            return
        batch = {}
        for key, point in zip(keys, points):
            if key not in cache and len(batch) < 2:
                batch[key] = frequency(*point)
        rounds.append(list(batch))
        cache.update(batch)

    plain = loop.calibrate(frequency, quiet)
    assert loop.calibrate(cached, quiet, prefetch=prefetch) == plain
    # Band 7 takes six runs one after another, and four rounds of two at most
    assert plain[0] == 7
    assert len(rounds) == 4 and all(len(batch) <= 2 for batch in rounds)

