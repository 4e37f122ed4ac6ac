# ------------------------------------------------------------------------------
# test_step_comparison.py    model agreement on a known loop
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import fit  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402

# Loop of the whole transistor run at tt: band 3, code 4, Kv from calibration
FILTER = {"r1": 6e3, "c1": 120e-12, "c2": 3e-12, "r3": 8e3, "c3": 0.8e-12}
KV     = 931.6e6
ICP    = 25e-6
RATIO  = 11.9375


def phase_response(icp, cycles, step=-1e-9, slices=400):
    """Detector error per reference cycle after a phase step, linear charge-pump loop.

    Each cycle the pump drives icp for as long as the error lasts, the
    filter is solved exactly, and the oscillator's extra phase moves the next
    divider edge.
    """
    a, b = fit.filter_matrix(**FILTER)
    dt = 1 / loop.F_REF / slices
    augmented = numpy.zeros((4, 4))
    augmented[:3, :3] = a
    augmented[:3, 3] = b
    transition = fit.expm(augmented * dt)
    state = numpy.zeros(3)
    error = step
    errors = []
    for _ in range(cycles):
        errors.append(error)
        extra = 0.0
        for k in range(slices):
            current = -icp * numpy.sign(error) if k * dt < abs(error) else 0.0
            state = transition[:3, :3] @ state + transition[:3, 3] * current
            extra += KV * state[2] * dt
        error += extra / (RATIO * loop.F_REF)
    return numpy.array(errors)


@pytest.fixture(scope="module")
def responses():
    return {gain: phase_response(gain * ICP, loop.RESPONSE_CYCLES) for gain in (1.0, 1.5)}


def test_loop_corrects_towards_zero(responses):
    base = responses[1.0]
    assert base[0] == pytest.approx(-1e-9)
    assert measure.sign_errors(base[:loop.SHORT_CYCLES], -1e-9) == 0
    assert abs(base[20]) < 0.2e-9


def test_equal_loops_agree(responses):
    assert measure.model_error(responses[1.0], responses[1.0], -1e-9) == 0.0


def test_gain_one_and_a_half_fails_over_fifty_cycles(responses):
    share = measure.model_error(responses[1.5], responses[1.0], -1e-9)
    assert share > 0.20
    assert measure.model_error(responses[1.0], responses[1.5], -1e-9) == pytest.approx(share)


def test_gain_one_and_a_half_fails_the_correction_over_ten_cycles(responses):
    first = slice(0, loop.SHORT_CYCLES)
    assert loop.correction_error(responses[1.5][first], responses[1.0][first]) > 0.20
    assert loop.correction_error(responses[1.0][first], responses[1.5][first]) > 0.20
    assert loop.correction_error(responses[1.0][first], responses[1.0][first]) == 0.0
