# ------------------------------------------------------------------------------
# test_cml_noise.py    noise-to-jitter model of the CML stages
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import cml_noise  # noqa: E402
from cml_noise import (NoiseFitMissing, crossing_time, fit_noise, ground_bounce_jitter,  # noqa: E402
                       jitter_rms, jitter_variance, read_spectrum, stage_noise)

# Buffer of Section IV-B, Table II
R_BUFFER = 1e3
C_BUFFER = 30e-15
I_BUFFER = 315e-6

# Divider of Section IV-A, Table I, with the coefficients of eqs. 28 and 31
R_DIVIDER = 1.25e3
C_DIVIDER = 34.5e-15
I_DIVIDER = 315e-6
FALLING = (2.6e-15, 4.1e-23)
RISING  = (1.9e-15, 1.4e-23)

FREQ = numpy.logspace(3, 10, 36)


# ------------------------------------------------------------------------------
# Reference cases
# ------------------------------------------------------------------------------

def test_crossing_time_of_the_buffer():
    assert crossing_time(R_BUFFER, C_BUFFER) == pytest.approx(20.8e-12, abs=0.05e-12)


def test_ground_bounce_of_the_buffer():
    bounce = ground_bounce_jitter(R_BUFFER, C_BUFFER, gmo=3e-3, vn=5e-3, current=I_BUFFER)
    assert bounce == pytest.approx(714e-15, abs=1e-15)


def test_ground_bounce_sign_of_the_pulse_does_not_matter():
    up = ground_bounce_jitter(R_BUFFER, C_BUFFER, 3e-3, 5e-3, I_BUFFER)
    down = ground_bounce_jitter(R_BUFFER, C_BUFFER, 3e-3, -5e-3, I_BUFFER)
    assert up == down


def test_thermal_noise_alone_gives_ktc_over_i_squared():
    temperature = 300.0
    k_w = 4 * cml_noise.BOLTZMANN * temperature / R_BUFFER
    expected = cml_noise.BOLTZMANN * temperature * C_BUFFER / I_BUFFER ** 2
    variance = jitter_variance(R_BUFFER, C_BUFFER, I_BUFFER, 0.0, k_w, f_low=0.0, f_high=math.inf)
    assert variance == pytest.approx(expected, rel=1e-12)
    assert variance == pytest.approx(cml_noise.thermal_variance(C_BUFFER, I_BUFFER, temperature - 273.15),
                                     rel=1e-12)


@pytest.mark.parametrize("k_f, k_w", [(None, 1e-23), (1e-15, None), (math.nan, 1e-23), (1e-15, math.nan)])
def test_missing_fit_fails(k_f, k_w):
    with pytest.raises(NoiseFitMissing):
        jitter_variance(R_BUFFER, C_BUFFER, I_BUFFER, k_f, k_w)
    with pytest.raises(NoiseFitMissing):
        stage_noise("slave", "prescaler", R_BUFFER, C_BUFFER, I_BUFFER, k_f, k_w,
                    edge_rate_hz=2e9, gmo=3e-3, vn_bounce=5e-3)


# ------------------------------------------------------------------------------
# Worked divider values
# ------------------------------------------------------------------------------

def test_divider_falling_output():
    assert jitter_rms(R_DIVIDER, C_DIVIDER, I_DIVIDER, *FALLING) == pytest.approx(73.6e-15, rel=0.005)


def test_divider_rising_output_and_total():
    falling = jitter_rms(R_DIVIDER, C_DIVIDER, I_DIVIDER, *FALLING)
    rising = jitter_rms(R_DIVIDER, C_DIVIDER, I_DIVIDER, *RISING)
    assert rising == pytest.approx(43e-15, rel=0.01)
    assert math.hypot(falling, rising) == pytest.approx(88e-15, rel=0.01)


def test_divider_white_noise_alone():
    white = math.hypot(jitter_rms(R_DIVIDER, C_DIVIDER, I_DIVIDER, 0.0, FALLING[1]),
                       jitter_rms(R_DIVIDER, C_DIVIDER, I_DIVIDER, 0.0, RISING[1]))
    assert white == pytest.approx(78e-15, rel=0.02)


def test_flicker_needs_a_lower_limit():
    with pytest.raises(ValueError):
        jitter_variance(R_DIVIDER, C_DIVIDER, I_DIVIDER, *FALLING, f_low=0.0)


def test_stage_fills_jitter_and_bounce():
    stage = stage_noise("slave", "prescaler", R_DIVIDER, C_DIVIDER, I_DIVIDER, *FALLING,
                        edge_rate_hz=2e9, gmo=3e-3, vn_bounce=5e-3)
    assert stage.sigma_s == pytest.approx(73.6e-15, rel=0.005)
    assert stage.bounce_s == pytest.approx(R_DIVIDER * C_DIVIDER * 3e-3 * 5e-3 / (2 * I_DIVIDER))
    with pytest.raises(ValueError):
        stage_noise("slave", "divider", R_DIVIDER, C_DIVIDER, I_DIVIDER, *FALLING,
                    edge_rate_hz=2e9, gmo=3e-3, vn_bounce=5e-3)


# ------------------------------------------------------------------------------
# Spectrum fit
# ------------------------------------------------------------------------------

def test_fit_recovers_both_terms():
    k_f, k_w = fit_noise(FREQ, FALLING[0] / FREQ + FALLING[1])
    assert k_f == pytest.approx(FALLING[0], rel=1e-6)
    assert k_w == pytest.approx(FALLING[1], rel=1e-6)


def test_fit_keeps_the_terms_apart():
    k_f, k_w = fit_noise(FREQ, 3e-15 / FREQ)
    assert k_f == pytest.approx(3e-15, rel=1e-6)
    assert k_w < 1e-6 * 3e-15 / FREQ[-1]
    k_f, k_w = fit_noise(FREQ, numpy.full_like(FREQ, 5e-23))
    assert k_w == pytest.approx(5e-23, rel=1e-6)
    assert k_f < 1e-6 * 5e-23 * FREQ[0]


def test_fit_of_a_scattered_spectrum():
    scatter = numpy.random.default_rng(7).normal(0.0, 0.05, FREQ.size)
    k_f, k_w = fit_noise(FREQ, (FALLING[0] / FREQ + FALLING[1]) * numpy.exp(scatter))
    assert k_f == pytest.approx(FALLING[0], rel=0.15)
    assert k_w == pytest.approx(FALLING[1], rel=0.15)


@pytest.mark.parametrize("freq, psd", [
    ([], []),
    (FREQ, FREQ[:-1]),
    (FREQ, numpy.where(FREQ > 1e6, math.nan, 1e-22)),
    (FREQ, -numpy.ones_like(FREQ)),
    ([1e6, 1e6], [1e-22, 1e-22]),
    (["a", "b"], [1e-22, 1e-22]),
])
def test_fit_of_a_bad_spectrum_fails(freq, psd):
    with pytest.raises(NoiseFitMissing):
        fit_noise(freq, psd)


# ------------------------------------------------------------------------------
# ngspice spectrum files
# ------------------------------------------------------------------------------

def test_spectrum_file_is_read(tmp_path):
    path = tmp_path / "slave.noise"
    path.write_text("".join(f" {f:.6e}  {FALLING[0] / f + FALLING[1]:.6e}\n" for f in FREQ))
    k_f, k_w = fit_noise(*read_spectrum(path))
    assert k_f == pytest.approx(FALLING[0], rel=1e-4)
    assert k_w == pytest.approx(FALLING[1], rel=1e-4)


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    " 1.0e3  2.0e-20\n Error: no such vector onoise_spectrum\n",
    " 1.0e3  2.0e-20\n 1.0e4\n",
    " 1.0e3  2.0e-20  1.0e3\n",
    " 1.0e3  nan\n 1.0e4  nan\n",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "slave.noise"
    path.write_text(text)
    with pytest.raises(NoiseFitMissing):
        fit_noise(*read_spectrum(path))


def test_absent_spectrum_fails(tmp_path):
    with pytest.raises(NoiseFitMissing):
        read_spectrum(tmp_path / "absent.noise")
