# ------------------------------------------------------------------------------
# cml_noise.py    noise-to-jitter model of the CML stages
# ------------------------------------------------------------------------------
"""Linear time-varying noise-to-jitter model of current-mode logic.

The equations are those of "Jitter Analysis of Nonautonomous MOS Current-Mode
Logic Circuits" (Aleksic, Nedovic, Current, Oklobdzija, IEEE Transactions on
Circuits and Systems I, 2008). A stage steers its tail current I into a load
R with capacitance C on each output, and the output-referred noise current of
one output has the single-sided spectrum K_F/f + K_W.
"""

import math
from dataclasses import dataclass

import numpy
from scipy import optimize

import measure

BOLTZMANN = 1.380649e-23                # J/K

# Noise bandwidth of one switching window, Section IV-A
# The system function of eq. 18 is negligible well above 1/(2 pi RC), and
# the lower limit only has to be above zero for the flicker term.
F_LOW  = 1.0                            # Hz
F_HIGH = 100e9                          # Hz


class NoiseFitMissing(Exception):
    """A stage without a usable K_F, K_W fit."""


@dataclass
class StageNoise:
    name: str
    block: str                          # "prescaler" or "output"
    r: float                            # ohm, load of one output
    c: float                            # F, total capacitance of one output
    current: float                      # A, tail current
    k_f: float                          # A^2, flicker coefficient
    k_w: float                          # A^2/Hz, white coefficient
    sigma_s: float                      # s rms, one switching edge
    edge_rate_hz: float                 # switching edges per second at the stated clock
    gmo: float                          # A/V, supply to differential output
    bounce_s: float                     # s, worst-case ground-bounce jitter


# ------------------------------------------------------------------------------
# Closed forms
# ------------------------------------------------------------------------------

def _positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float, numpy.floating, numpy.integer)) and math.isfinite(value)
                and value > 0):
            raise ValueError(f"{name} must be a positive finite number, not {value!r}")


def crossing_time(r, c):
    """Nominal crossing time tx = RC ln2 (Section II, eq. 2)."""
    _positive(r=r, c=c)
    return r * c * math.log(2)


def _coefficient(name, value):
    if value is None:
        raise NoiseFitMissing(f"{name} has no fit")
    value = float(value)
    if math.isnan(value):
        raise NoiseFitMissing(f"{name} is nan")
    if math.isinf(value) or value < 0:
        raise ValueError(f"{name} must be finite and not negative, not {value}")
    return value


def jitter_variance(r, c, current, k_f, k_w, f_low=F_LOW, f_high=F_HIGH):
    """Jitter variance of one crossing, s^2 (Section III-B, eq. 26).

    The spectrum K_F/f + K_W of eq. 25 is integrated through the system
    function of eq. 18 from f_low to f_high. f_low may be 0 and f_high
    infinite where the flicker term is zero, which with K_W = 4kT/R gives
    kTC/I^2 (eq. 15).
    """
    _positive(r=r, c=c, current=current)
    k_f = _coefficient("k_f", k_f)
    k_w = _coefficient("k_w", k_w)
    if not (0 <= f_low < f_high):
        raise ValueError(f"band {f_low} to {f_high} Hz is empty")
    tau = 2 * math.pi * r * c

    # flicker term
    # ln of f/sqrt(1 + (2 pi RC f)^2), which tends to -ln(2 pi RC) at infinity
    def log_term(f):
        return -math.log(tau) if math.isinf(f) else math.log(f) - 0.5 * math.log1p((tau * f) ** 2)

    flicker = 0.0
    if k_f > 0:
        if f_low <= 0:
            raise ValueError("a flicker term needs a lower band limit above 0 Hz")
        flicker = k_f * (log_term(f_high) - log_term(f_low))

    # white term
    white = k_w / tau * (math.atan(tau * f_high) - math.atan(tau * f_low))

    return (r * c / current) ** 2 * (flicker + white)


def jitter_rms(r, c, current, k_f, k_w, f_low=F_LOW, f_high=F_HIGH):
    """rms jitter of one crossing, s (eq. 27)."""
    return math.sqrt(jitter_variance(r, c, current, k_f, k_w, f_low, f_high))


def ground_bounce_jitter(r, c, gmo, vn, current):
    """Worst-case jitter of one supply pulse of Vn lasting tx, s (Section IV-B, eq. 36)."""
    _positive(r=r, c=c, current=current)
    if not (math.isfinite(gmo) and math.isfinite(vn)):
        raise ValueError(f"gmo {gmo} and vn {vn} must be finite")
    return r * c * abs(gmo * vn) / (2 * current)


def thermal_variance(c, current, temperature_c=27.0):
    """kTC/I^2 of the load resistors alone (eq. 15)."""
    _positive(c=c, current=current)
    return BOLTZMANN * (temperature_c + 273.15) * c / current ** 2


# ------------------------------------------------------------------------------
# Spectrum fit
# ------------------------------------------------------------------------------

def fit_noise(freq, psd):
    """Least-squares K_F, K_W of K_F/f + K_W to a single-sided spectrum in A^2/Hz.

    The residual is taken relative to each point, so every decade counts
    alike, and both coefficients are kept at or above zero.
    """
    try:
        freq = numpy.asarray(freq, dtype=float).ravel()
        psd = numpy.asarray(psd, dtype=float).ravel()
    except (TypeError, ValueError) as error:
        raise NoiseFitMissing(f"spectrum is not numeric: {error}") from None
    if freq.size == 0 or psd.size == 0:
        raise NoiseFitMissing("spectrum is empty")
    if freq.size != psd.size:
        raise NoiseFitMissing(f"{freq.size} frequencies against {psd.size} densities")
    if not (numpy.all(numpy.isfinite(freq)) and numpy.all(numpy.isfinite(psd))):
        raise NoiseFitMissing("spectrum holds nan or inf")
    if numpy.any(freq <= 0) or numpy.any(psd <= 0):
        raise NoiseFitMissing("spectrum holds a frequency or density at or below zero")
    if numpy.unique(freq).size < 2:
        raise NoiseFitMissing("spectrum needs at least two frequencies")

    design = numpy.column_stack([1 / (freq * psd), 1 / psd])
    (k_f, k_w), _ = optimize.nnls(design, numpy.ones_like(psd))
    if k_f == 0 and k_w == 0:
        raise NoiseFitMissing("fit gave no noise")
    return float(k_f), float(k_w)


def read_spectrum(path):
    """Frequency and density of an ngspice wrdata file of one .noise vector.

    A missing, empty or garbled file raises NoiseFitMissing.
    """
    try:
        columns = measure.read_columns(path, ["density"])
    except measure.MeasureError as error:
        raise NoiseFitMissing(f"no spectrum: {error}") from None
    return columns["time"], columns["density"]


# ------------------------------------------------------------------------------
# Stage figures
# ------------------------------------------------------------------------------

def stage_noise(name, block, r, c, current, k_f, k_w, edge_rate_hz, gmo, vn_bounce,
                f_low=F_LOW, f_high=F_HIGH):
    """StageNoise with its edge jitter and bounce bound filled in."""
    if block not in ("prescaler", "output"):
        raise ValueError(f"block {block!r} is neither prescaler nor output")
    _positive(edge_rate_hz=edge_rate_hz)
    sigma = jitter_rms(r, c, current, k_f, k_w, f_low, f_high)
    bounce = ground_bounce_jitter(r, c, gmo, vn_bounce, current)
    return StageNoise(name, block, r, c, current, float(k_f), float(k_w), sigma, edge_rate_hz, gmo, bounce)
