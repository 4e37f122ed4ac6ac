# ------------------------------------------------------------------------------
# fit.py    model parameters from block measurements, loop figures
# ------------------------------------------------------------------------------
"""Fit of the real-number model and the loop figures computed from it.

Every function here is plain arithmetic on measured values, so that the
figures can be checked by hand. Units are SI (volts, amperes, hertz, seconds)
unless a name says otherwise.
"""

import math
import re
from pathlib import Path

import numpy
from scipy.optimize import least_squares

F_REF       = 100e6
RATIOS      = (8, 10, 12)
RATIO_STEP  = 1 / 16                    # grid of the ratios the margin covers
RATIO_RANGE = (8.0, 12.0)
WIN_SHARES  = (0.444, 0.569, 0.694)     # vwin_lo, vmid, vwin_hi of vdda
F_CROSS     = 2.0e6                     # design crossover
R1_DESIGN   = 6.0e3                     # value the calibration assumes
ICP_UNIT    = 5.0e-6
GAIN_CYCLES = 256                       # reference cycles counted at each edge
WIN_DESIGN  = 0.45                      # window the calibration assumes, 0.25 of 1.8 V
GAIN_CONSTANT = math.floor(2 * math.pi * F_CROSS * GAIN_CYCLES * WIN_DESIGN
                           / (R1_DESIGN * F_REF * ICP_UNIT) * 256)
PULSE_MIN   = 0.40
TEMP_ENDS   = (-40.0, 125.0)            # degC, the die's range

# Tracking path
# TRK_GAIN and TRK_G_RANGE are the design's, used where no curve was measured.
TRK_UNITY   = 5.0e3                     # Hz, unity gain of the tracking loop
TRK_GAIN    = 0.8                       # per V, dg/dtrk at vmid
TRK_G_RANGE = (0.75, 1.30)              # g at the ends of trk's range
TRK_STEP    = 0.1                       # V, the curve's points either side of vmid
TRK_LEAST   = 0.1                       # per V, slope below which tracking has no effect
TRK_MARGIN  = 0.35                      # V, trk's distance from either rail
TRK_LOW_SPAN = 0.3                      # V, lowest point below vmid, where the ring still runs
TRK_SLEW    = 3.0e3                     # V/s, largest rate of trk
TRK_DROOP   = -50.0                     # V/s while held, 0.5 mV in 10 us
TRK_STEP_NS = 20.0                      # update step of the model


class FitError(Exception):
    """A fit or figure that cannot be made from the values it was given."""


# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------

def filter_matrix(r1, c1, c2, r3, c3, g=0.0):
    """A and b of dx/dt = A x + b u for the nodes (C1, vctrl_cp, vctrl)."""
    for name, value in (("r1", r1), ("c1", c1), ("c2", c2), ("r3", r3), ("c3", c3)):
        if not value > 0:
            raise FitError(f"filter {name} = {value} is not positive")
    a = numpy.array([
        [-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
        [1 / (r1 * c2), -(1 / r1 + 1 / r3 + g) / c2, 1 / (r3 * c2)],
        [0.0, 1 / (r3 * c3), -1 / (r3 * c3)],
    ])
    b = numpy.array([0.0, 1 / c2, 0.0])
    return a, b


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    matrix = numpy.asarray(matrix, dtype=float)
    norm = numpy.max(numpy.sum(numpy.abs(matrix), axis=1))
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = numpy.eye(matrix.shape[0])
    term = numpy.eye(matrix.shape[0])
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def filter_step(filt, x0, current, g, v_source, times):
    """Node voltages at each time of a drive held from t = 0.

    filt holds r1, c1, c2, r3, c3. The drive is current into vctrl_cp plus a
    conductance g to v_source. Solved with the augmented matrix exponential,
    independently of the model's modal solution.
    """
    a, b = filter_matrix(filt["r1"], filt["c1"], filt["c2"], filt["r3"], filt["c3"], g)
    augmented = numpy.zeros((4, 4))
    augmented[:3, :3] = a
    augmented[:3, 3] = b * (current + g * v_source)
    start = numpy.append(numpy.asarray(x0, dtype=float), 1.0)
    return numpy.array([(expm(augmented * t) @ start)[:3] for t in times])


def filter_impedance(filt, frequency):
    """vctrl over the current into vctrl_cp, at frequency in hertz."""
    s = 2j * numpy.pi * numpy.asarray(frequency, dtype=float)
    y_zero = 1 / (filt["r1"] + 1 / (s * filt["c1"]))
    y_pole = 1 / (filt["r3"] + 1 / (s * filt["c3"]))
    z_node = 1 / (s * filt["c2"] + y_zero + y_pole)
    return z_node / (1 + s * filt["r3"] * filt["c3"])


def settling_time(filt, g, v_from, v_to, share=0.01, stop=100e-6, points=4000):
    """Time after which vctrl stays within share of the step from v_from to v_to."""
    times = numpy.linspace(0, stop, points)
    nodes = filter_step(filt, [v_from] * 3, 0.0, g, v_to, times)
    error = numpy.abs(nodes[:, 2] - v_to)
    outside = numpy.nonzero(error > share * abs(v_to - v_from))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == points - 1:
        raise FitError(f"vctrl has not settled within {stop * 1e6:.0f} us")
    return float(times[outside[-1] + 1])


def fit_preset_conductance(filt, v_from, v_to, measured):
    """Buffer conductance whose linear settling on the filter takes the measured time."""
    if not measured > 0:
        raise FitError(f"preset settling time {measured} is not positive")
    low, high = 1e-7, 1.0
    if settling_time(filt, high, v_from, v_to) > measured:
        raise FitError(f"preset settles in {measured * 1e9:.1f} ns, faster than any buffer on this filter")
    for _ in range(40):
        middle = math.sqrt(low * high)
        stop = max(100e-6, 20 * measured)
        if settling_time(filt, middle, v_from, v_to, stop=stop) > measured:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# ------------------------------------------------------------------------------
# Pump compliance and offset
# ------------------------------------------------------------------------------

def compliance_shape(distance, zero, knee):
    """Share of the full current at a distance from the rail: 0 at zero, rising as x (2 - x) to 1 at zero + knee."""
    x = (numpy.asarray(distance, dtype=float) - zero) / knee
    return numpy.where(x <= 0, 0.0, numpy.where(x >= 1, 1.0, x * (2 - x)))


def fit_compliance(distances, currents, nominal, distance_nominal):
    """Zero and knee, in volts from the rail, of a pump current that falls towards the rail.

    currents are measured at distances from the rail that the current
    approaches, and nominal at distance_nominal, where the per-code currents
    are taken. The fit is of currents / nominal to
    compliance_shape(d) / compliance_shape(distance_nominal) by least
    squares. The current must fall monotonically towards the rail and reach
    a tenth of nominal.
    """
    distances = numpy.asarray(distances, dtype=float)
    currents = numpy.asarray(currents, dtype=float)
    if distances.size < 4 or distances.shape != currents.shape or not nominal > 0:
        raise FitError(f"compliance needs four or more points and a positive current, got {distances.size}")
    if not numpy.all(numpy.isfinite(currents)):
        raise FitError("a compliance current is not finite")
    order = numpy.argsort(distances)
    distances, currents = distances[order], currents[order]
    shares = currents / nominal
    if numpy.any(numpy.diff(shares) < -0.02):
        raise FitError(f"the pump current does not fall towards the rail: {numpy.round(shares, 3).tolist()}")
    if shares[0] > 0.1:
        raise FitError(f"the pump current keeps {shares[0]:.2f} of its value {distances[0]:.3f} V from the rail")
    if shares[-1] < 0.9:
        raise FitError(f"the pump current reaches only {shares[-1]:.2f} of its value in the points given")

    # Starting point from the slope near the rail, where the shape is 2x
    rising = numpy.nonzero(shares > 0.05)[0]
    first = rising[0]
    slope = (shares[first + 1] - shares[first]) / (distances[first + 1] - distances[first]) if first + 1 < shares.size \
        else 1.0
    slope = max(slope, 0.5)
    zero_guess = distances[first] - shares[first] / slope
    knee_guess = min(max(2 / slope, 0.02), 1.5)

    def residual(values):
        zero, knee = values
        return compliance_shape(distances, zero, knee) / compliance_shape(distance_nominal, zero, knee) - shares

    result = least_squares(residual, [zero_guess, knee_guess], bounds=([-0.3, 0.01], [0.3, 2.0]))
    zero, knee = (float(value) for value in result.x)
    if compliance_shape(distance_nominal, zero, knee) <= 0:
        raise FitError("the compliance fit leaves no current where the codes were measured")
    return zero, knee


def pump_offsets(charges, i_up, i_dn):
    """Net charge of a comparison with both edges together, as a time at each code's mean current."""
    if len(charges) != len(i_up) or len(i_up) != len(i_dn):
        raise FitError(f"{len(charges)} offset charges for {len(i_up)} codes")
    offsets = []
    for code, (charge, up, down) in enumerate(zip(charges, i_up, i_dn)):
        if not (math.isfinite(charge) and up > 0 and down > 0):
            raise FitError(f"offset charge {charge} or currents {up}, {down} of code {code} out of range")
        offsets.append(2 * charge / (up + down))
    return offsets


def pump_current(p, code, v):
    """Mean of the up and down currents of code at vctrl_cp = v, as the model's compliance gives them."""
    middle = p["window"][1]
    up_knee, down_knee = p["cp_up_knee"][code], p["cp_dn_knee"][code]
    up = p["i_up"][code] * compliance_shape(p["cp_up_zero"][code] - v, 0.0, up_knee) \
        / compliance_shape(p["cp_up_zero"][code] - middle, 0.0, up_knee)
    down = p["i_dn"][code] * compliance_shape(v - p["cp_dn_zero"][code], 0.0, down_knee) \
        / compliance_shape(middle - p["cp_dn_zero"][code], 0.0, down_knee)
    return float(0.5 * (up + down))


def per_code(low, high, currents):
    """A value fitted at code 0 and code 15, for every code by its current."""
    span = currents[-1] - currents[0]
    if not span > 0:
        raise FitError("the pump's current does not rise from code 0 to code 15")
    return [low + (high - low) * (current - currents[0]) / span for current in currents]


# ------------------------------------------------------------------------------
# Oscillator curve
# ------------------------------------------------------------------------------

def curve(volts, freqs, v):
    """Frequency at v from three points: a parabola inside, its end slopes outside."""
    v0, v1, v2 = volts
    f0, f1, f2 = freqs
    if not v0 < v1 < v2:
        raise FitError(f"curve points {volts} do not rise")
    if v < v0:
        slope = (f0 * (2 * v0 - v1 - v2) / ((v0 - v1) * (v0 - v2)) + f1 * (v0 - v2) / ((v1 - v0) * (v1 - v2))
                 + f2 * (v0 - v1) / ((v2 - v0) * (v2 - v1)))
        return f0 + slope * (v - v0)
    if v > v2:
        slope = (f0 * (v2 - v1) / ((v0 - v1) * (v0 - v2)) + f1 * (v2 - v0) / ((v1 - v0) * (v1 - v2))
                 + f2 * (2 * v2 - v0 - v1) / ((v2 - v0) * (v2 - v1)))
        return f2 + slope * (v - v2)
    return (f0 * (v - v1) * (v - v2) / ((v0 - v1) * (v0 - v2)) + f1 * (v - v0) * (v - v2) / ((v1 - v0) * (v1 - v2))
            + f2 * (v - v0) * (v - v1) / ((v2 - v0) * (v2 - v1)))


def curve_slope(volts, freqs, v, dv=1e-5):
    return (curve(volts, freqs, v + dv) - curve(volts, freqs, v - dv)) / (2 * dv)


def lock_voltage(volts, freqs, target):
    """vctrl inside the window at which the band runs at target, or None."""
    if not min(freqs[0], freqs[2]) <= target <= max(freqs[0], freqs[2]):
        return None
    low, high = volts[0], volts[2]
    rising = freqs[2] > freqs[0]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (curve(volts, freqs, middle) < target) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def curve_at(p, band, temp):
    """The band's three points at temp, linear in temperature from the fit to the range's end on that side.

    Beyond the fit's own side, where the fit is itself an end, the slope
    of the other side is taken. p holds "vco" at p["temp"] and, where
    measured, "vco_cold" and "vco_hot" at TEMP_ENDS; without them the curve
    does not move with temperature.
    """
    fitted = p["vco"][band]
    cold = p.get("vco_cold", p["vco"])[band]
    hot = p.get("vco_hot", p["vco"])[band]
    t_fit = p["temp"]
    if (temp < t_fit and t_fit > TEMP_ENDS[0]) or TEMP_ENDS[1] <= t_fit:
        return tuple(f + (f - c) / (t_fit - TEMP_ENDS[0]) * (temp - t_fit) for f, c in zip(fitted, cold))
    return tuple(f + (h - f) / (TEMP_ENDS[1] - t_fit) * (temp - t_fit) for f, h in zip(fitted, hot))


def temperature_slope(p):
    """Mean shift of the bands at vmid from -40 to 125 C, per degC, relative to the fit temperature."""
    if "vco_cold" not in p or "vco_hot" not in p:
        raise FitError("the oscillator was not measured at both ends of the temperature range")
    span = TEMP_ENDS[1] - TEMP_ENDS[0]
    return float(numpy.mean([(hot[1] - cold[1]) / (span * fitted[1])
                             for fitted, cold, hot in zip(p["vco"], p["vco_cold"], p["vco_hot"])]))


def tracking_levels(vdd, vmid):
    """trk at the five points of the tracking curve: the ends of its range, and vmid and TRK_STEP either side.

    The low end is TRK_LOW_SPAN below vmid where that lies inside the range,
    because near the range's own end the ring's tails are nearly off and it
    does not run. The model holds the gain below that point.
    """
    return [max(TRK_MARGIN, vmid - TRK_LOW_SPAN), vmid - TRK_STEP, vmid, vmid + TRK_STEP, vdd - TRK_MARGIN]


def fit_tracking(trks, freqs):
    """The tracking curve from a band's frequency at vctrl = vmid at each of the five trk levels.

    g is the frequency ratio f(trk) / f(vmid), because the model's
    oscillator multiplies its frequency by g. It is not the ratio of the
    tail currents, which the frequency follows only about as a square root.
    The slope at vmid is taken between the points TRK_STEP either side.
    Returns {"trk": levels, "g": g at each, "gain": slope per V}.
    """
    trks = [float(value) for value in trks]
    freqs = [float(value) for value in freqs]
    if len(trks) != 5 or len(freqs) != 5:
        raise FitError(f"the tracking curve needs five points, got {len(trks)} levels and {len(freqs)} frequencies")
    if not all(math.isfinite(value) and value > 0 for value in trks + freqs):
        raise FitError(f"tracking points not finite and positive: {trks}, {freqs}")
    if not all(low < high for low, high in zip(trks, trks[1:])):
        raise FitError(f"trk levels {trks} do not rise")
    if abs(trks[2] - trks[1] - TRK_STEP) > 1e-6 or abs(trks[3] - trks[2] - TRK_STEP) > 1e-6:
        raise FitError(f"trk levels {trks[1:4]} are not {TRK_STEP} V either side of vmid")
    g = [f / freqs[2] for f in freqs]
    return {"trk": trks, "g": g, "gain": (g[3] - g[1]) / (2 * TRK_STEP)}


def design_tracking(vdd, vmid):
    """The design's tracking curve: TRK_GAIN at vmid, limited to TRK_G_RANGE."""
    trks = tracking_levels(vdd, vmid)
    g = [min(max(1 + TRK_GAIN * (trk - vmid), TRK_G_RANGE[0]), TRK_G_RANGE[1]) for trk in trks]
    return {"trk": trks, "g": g, "gain": TRK_GAIN}


def tracking_curve(p):
    """The tracking curve measured in p, else the design's."""
    if "trk" in p:
        return p["trk"]
    window = p.get("window") or [share * p["vdd"] for share in WIN_SHARES]
    return design_tracking(p["vdd"], window[1])


def tracking_works(curve):
    """True when g rises with trk by TRK_LEAST per V or more at vmid."""
    return curve["gain"] >= TRK_LEAST


def tracking_constant(p):
    """Kt of d(trk)/dt = Kt (vctrl - vmid), per second, for TRK_UNITY at the bands' mean Kv/f at vmid.

    The loop's gain is the tracking curve's slope. Where that is under
    TRK_LEAST, Kt is set at the design's TRK_GAIN instead, so trk still
    moves as the cell moves it and the flat curve shows that tracking does
    nothing.
    """
    window = p.get("window") or [share * p["vdd"] for share in WIN_SHARES]
    vmid = window[1]
    relative = [curve_slope(window, band, vmid) / curve(window, band, vmid) for band in p["vco"]]
    kv_rel = float(numpy.mean(relative))
    if not kv_rel > 0:
        raise FitError(f"the bands' mean Kv/f at vmid is {kv_rel:.3g} per V")
    tracking = tracking_curve(p)
    gain = tracking["gain"] if tracking_works(tracking) else TRK_GAIN
    return 2 * math.pi * TRK_UNITY * kv_rel / gain


def tracking_gain(trk, vmid, tracking):
    """g at trk, straight between the points of the tracking curve and held beyond its ends.

    The middle points stand at vmid and TRK_STEP either side, and the ends
    at trk's limits, as in the model's trk_gain.
    """
    low, high = tracking["trk"][0], tracking["trk"][4]
    g_low, g_below, _, g_above, g_high = tracking["g"]
    offset = trk - vmid
    if offset >= 0:
        if offset <= TRK_STEP:
            return 1 + (g_above - 1) * offset / TRK_STEP
        span = high - vmid - TRK_STEP
        if span <= 0 or offset >= TRK_STEP + span:
            return g_high
        return g_above + (g_high - g_above) * (offset - TRK_STEP) / span
    if -offset <= TRK_STEP:
        return 1 - (1 - g_below) * -offset / TRK_STEP
    span = vmid - TRK_STEP - low
    if span <= 0 or -offset >= TRK_STEP + span:
        return g_low
    return g_below + (g_low - g_below) * (-offset - TRK_STEP) / span


# ------------------------------------------------------------------------------
# Gain calibration, as the sequencer does it
# ------------------------------------------------------------------------------

def ratio_word(nint, frac):
    """The ratio in units of 2^-16 and the rounded integer the sequencer counts at."""
    if not (0 <= nint <= 15 and 0 <= frac <= 0xFFFF):
        raise FitError(f"ratio word {nint} + {frac}/65536 out of range")
    return nint * 65536 + frac, nint + 1 if frac >= 0x8000 else nint


def split_ratio(ratio):
    """Nint and the 16-bit fraction of a ratio, rounded to the nearest word."""
    word = round(ratio * 65536)
    return word >> 16, word & 0xFFFF


def code_from_counts(count_lo, count_hi, nround, word, gain_constant=GAIN_CONSTANT):
    """Pump code of rtl/quiltra_gain.sv from the counts at the window edges, or None where it fails.

    The logic loads the largest code c of 15 or less with
    (c + 1) (count_hi - count_lo) nround 2^24 <= gain_constant word, and
    code 0 when even c = 0 does not fit. Counts that do not rise fail the
    calibration.
    """
    if count_hi <= count_lo:
        return None
    unit = ((count_hi - count_lo) * nround & 0xFFFF) << 24
    limit = gain_constant * word
    if unit == 0:
        return 15
    return int(min(15, max(0, limit // unit - 1)))


def gain_code(freq_lo, freq_hi, ratio):
    """Pump code from counts at the window edges, in the logic's integer arithmetic.

    The divider runs at the rounded ratio while the logic counts its cycles
    over GAIN_CYCLES reference periods at vwin_lo and vwin_hi, and the counts
    here are those of a divider started at the window's start. The logic
    takes the window as 0.25 of the design supply at every corner and the
    oscillator frequency as the count times the rounded ratio.
    """
    word, nround = ratio_word(*split_ratio(ratio))
    count_lo = math.floor(freq_lo / nround * GAIN_CYCLES / F_REF)
    count_hi = math.floor(freq_hi / nround * GAIN_CYCLES / F_REF)
    code = code_from_counts(count_lo, count_hi, nround, word)
    if code is None:
        raise FitError(f"counts {count_lo} and {count_hi} at the window edges do not rise")
    return code


# ------------------------------------------------------------------------------
# Cold-start calibration, as rtl/quiltra_seq.sv runs it
# ------------------------------------------------------------------------------

SEQUENCER_NAMES = ("BIAS_CYCLES", "SEARCH_SETTLE", "EDGE_SETTLE", "SPAN_SETTLE", "BAND_SETTLE", "SEARCH_WINDOW",
                   "GAIN_WINDOW", "GAIN_CONSTANT")
COUNT_LATENCY = 2           # a count's window opens settle - 2 edges after its go edge (sync and decode)
COUNT_SLACK   = 0.02        # divider cycles by which the mirror's count may miss the model's


def sequencer_constants(root):
    """The sequencer's parameters, those that quiltra_ctrl passes taken from it."""
    values = {}
    for name in ("quiltra_seq.sv", "quiltra_ctrl.sv"):
        path = Path(root) / "rtl" / name
        try:
            text = path.read_text()
        except OSError as error:
            raise FitError(f"cannot read {path}: {error}") from None
        for key, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text):
            if key in SEQUENCER_NAMES:
                values[key] = int(value)
    missing = [key for key in SEQUENCER_NAMES if key not in values]
    if missing:
        raise FitError(f"sequencer parameters {missing} not found in rtl/")
    return values


class Trajectory:
    """vctrl at each reference edge while the preset buffer steps between references.

    moves is a list of (cycle, volts): from that reference edge the buffer
    drives towards volts (the reference plus the buffer's offset) through
    preset_g, with the pump frozen and leaking. The filter starts with every
    node at start.
    """

    def __init__(self, p, moves, cycles, start=0.0):
        filt = p["filter"]
        a, b = filter_matrix(filt["r1"], filt["c1"], filt["c2"], filt["r3"], filt["c3"], p["preset_g"])
        state = numpy.full(3, float(start))
        self.vctrl = numpy.empty(cycles + 1)
        self.vctrl[0] = start
        targets = dict(moves)
        target = None
        step = None
        for cycle in range(cycles):
            if cycle in targets:
                target = targets[cycle]
                augmented = numpy.zeros((4, 4))
                augmented[:3, :3] = a
                augmented[:3, 3] = b * (p["leak"] + p["preset_g"] * target)
                step = expm(augmented / F_REF)
            if step is None:
                raise FitError("the trajectory starts without a preset move")
            state = (step @ numpy.append(state, 1.0))[:3]
            self.vctrl[cycle + 1] = state[2]

    def cycles(self, band_frequency, first, length):
        """Oscillator cycles between reference edges first and first + length, by the trapezoid rule."""
        if first < 0 or first + length >= self.vctrl.size:
            raise FitError(f"count window {first} + {length} lies outside the trajectory")
        f = numpy.array([band_frequency(v) for v in self.vctrl[first:first + length + 1]])
        return float(numpy.sum(f[1:] + f[:-1]) / 2 / F_REF)


def count_choices(cycles, nround):
    """Counts of divider edges in a window of the given oscillator cycles, for any divider phase."""
    periods = cycles / nround
    return list(range(math.ceil(periods - 1 - COUNT_SLACK), math.floor(periods + 1 + COUNT_SLACK) + 1))


def calibrations(p, nint, frac, constants, forced=None, trajectories=None):
    """Every (band, code) that a cold start at nint + frac / 65536 can load on the fitted curves.

    Mirrors the sequencer from the move to SEARCH: the band search counts
    SEARCH_WINDOW cycles at vmid from the middle band down, counts band 0
    there too when it kept no band, keeps the nearer of the two adjacent
    bands, checks a range end at the window edge it leans on, then counts GAIN_WINDOW cycles at both window edges and takes
    rtl/quiltra_gain.sv's code. vctrl follows the preset buffer on the
    filter, and each count is the divider's at the rounded ratio over its
    window, one more or less by the divider's phase, so a count near a
    whole number branches. forced stands for the pump override, which skips
    the gain counts, and trajectories are those of trajectories_of, which
    every ratio shares. Returns {(band, code): path} with path a readable
    list of the counts, or raises FitError where every path fails the
    calibration.
    """
    word, nround = ratio_word(nint, frac)
    k = constants
    window = p["window"]
    target = word << int(math.log2(k["SEARCH_WINDOW"]))
    if trajectories is None:
        trajectories = trajectories_of(p, k)

    def frequency(band):
        return lambda v: curve(window, p["vco"][band], v)

    def error(count):
        return count * nround * 65536 - target

    def window_of(go, settle):
        return go + settle - COUNT_LATENCY

    outcomes = {}
    failures = []

    def gain(kind, band, path):
        """Gain counts after the search; kind names the trajectory."""
        traj = trajectories[kind]
        times = traj.times
        if forced is not None:
            outcomes.setdefault((band, forced), path + [f"code {forced} forced"])
            return
        first_choices = count_choices(traj.cycles(frequency(band), window_of(times["first"], times["first_settle"]),
                                                  k["GAIN_WINDOW"]), nround)
        second_choices = count_choices(traj.cycles(frequency(band), window_of(times["second"],
                                                                              times["second_settle"]),
                                                   k["GAIN_WINDOW"]), nround)
        high_first = kind.endswith("check_high")
        for first in first_choices:
            for second in second_choices:
                count_lo, count_hi = (second, first) if high_first else (first, second)
                code = code_from_counts(count_lo, count_hi, nround, word, k["GAIN_CONSTANT"])
                steps = path + [f"gain counts {count_lo} {count_hi}"]
                if code is None:
                    failures.append(steps + ["counts do not rise"])
                else:
                    outcomes.setdefault((band, code), steps + [f"code {code}"])

    def check(kind, band, path):
        traj = trajectories[kind]
        times = traj.times
        cycles = traj.cycles(frequency(band), window_of(times["check"], k["EDGE_SETTLE"]), k["SEARCH_WINDOW"])
        for count in count_choices(cycles, nround):
            passed = error(count) >= 0 if kind.endswith("check_high") else error(count) <= 0
            steps = path + [f"check band {band} count {count}"]
            if passed:
                gain(kind, band, steps)
            else:
                failures.append(steps + ["check fails"])

    def search(index, band, base, kept, rejected, path):
        traj = trajectories["normal"]
        go = traj.times["search"][index]
        settle = k["SEARCH_SETTLE"] if index == 0 else k["BAND_SETTLE"]
        cycles = traj.cycles(frequency(band), window_of(go, settle), k["SEARCH_WINDOW"])
        for count in count_choices(cycles, nround):
            value = error(count)
            steps = path + [f"band {band} count {count}"]
            now_base, now_kept, now_rejected = base, kept, rejected
            if value >= 0:
                now_base, now_kept = band, value
            else:
                now_rejected = value
            if index < 3:
                bit = 1 << (2 - index)
                search(index + 1, (band if value >= 0 else base) | bit, now_base, now_kept, now_rejected, steps)
            else:
                decide(now_base, now_kept, now_rejected, steps, "")

    def top(rejected, path):
        traj = trajectories["top"]
        cycles = traj.cycles(frequency(0), window_of(traj.times["top"], k["BAND_SETTLE"]), k["SEARCH_WINDOW"])
        for count in count_choices(cycles, nround):
            value = error(count)
            steps = path + [f"band 0 count {count}"]
            if value >= 0:
                decide(0, value, rejected, steps, "top_")
            else:
                decide(0, None, value, steps, "top_")

    def decide(base, kept, rejected, path, after_top):
        if kept is not None and rejected is not None:
            band = base if abs(kept) <= abs(rejected) else base + 1
            gain(after_top + "normal", band, path + [f"band {band}"])
        elif kept is not None:
            if kept > 0:
                check(after_top + "check_low", base, path)
            else:
                gain(after_top + "normal", base, path + [f"band {base}"])
        elif not after_top:
            top(rejected, path)
        else:
            check("top_check_high", 0, path)

    search(0, 8, 0, None, None, [])
    if not outcomes:
        raise FitError(f"no calibration at {nint} + {frac}/65536: " + "; ".join(", ".join(f) for f in failures[:3]))
    return outcomes


def trajectories_of(p, k):
    """The preset sequences of a cold start, with the reference edges of each count's start.

    Cycle 0 is the move to SEARCH, BIAS_CYCLES after the bias is enabled,
    which presets vmid from 0 V; the references are 0 V until the bias has
    started. Each count starts on its go edge, and the sequencer sees it
    done settle + length + 2 edges later, where it starts the next. The
    kinds after band 0's own count at vmid carry the prefix top_.
    """
    window = p["window"]
    offset = p["preset_offset"]
    low, middle, high = (v + offset for v in window)
    ready = max(0, math.ceil(p["bias_start"] * F_REF - k["BIAS_CYCLES"]))
    start = [(0, offset), (ready, middle)] if ready > 0 else [(0, middle)]

    def after(go, settle, length):
        return go + 2 + settle + length

    search = [1]
    for index in range(3):
        search.append(after(search[-1], k["SEARCH_SETTLE"] if index == 0 else k["BAND_SETTLE"],
                            k["SEARCH_WINDOW"]))
    decided = after(search[-1], k["BAND_SETTLE"], k["SEARCH_WINDOW"])

    # Band 0 counted at vmid after the halving, when it kept no band
    top = decided + 1
    decided_top = after(top, k["BAND_SETTLE"], k["SEARCH_WINDOW"])
    result = {"top": Trajectory(p, start, decided_top + 1)}
    result["top"].times = {"search": search, "top": top}
    for prefix, done in (("", decided), ("top_", decided_top)):
        result.update(after_search(p, k, start, (low, high), search, done, prefix))
    return result


def after_search(p, k, start, edges, search, decided, prefix):
    """The trajectories from the band decision at edge decided, under prefix + their kind."""
    low, high = edges

    def after(go, settle, length):
        return go + 2 + settle + length

    result = {}

    # Both bands counted: GAIN from the middle, low edge then high
    first = decided + 3
    second = after(first, k["EDGE_SETTLE"], k["GAIN_WINDOW"])
    stop = after(second, k["SPAN_SETTLE"], k["GAIN_WINDOW"])
    normal = Trajectory(p, start + [(first, low), (second, high)], stop)
    normal.times = {"search": search, "first": first, "first_settle": k["EDGE_SETTLE"], "second": second,
                    "second_settle": k["SPAN_SETTLE"]}
    result[prefix + "normal"] = normal

    # A range end: CHECK at the edge, then the first gain count stays there
    for kind, edge, other in (("check_low", low, high), ("check_high", high, low)):
        check = decided + 2
        first = after(check, k["EDGE_SETTLE"], k["SEARCH_WINDOW"]) + 1
        second = after(first, k["BAND_SETTLE"], k["GAIN_WINDOW"])
        stop = after(second, k["SPAN_SETTLE"], k["GAIN_WINDOW"])
        trajectory = Trajectory(p, start + [(check, edge), (second, other)], stop)
        trajectory.times = {"search": search, "check": check, "first": first, "first_settle": k["BAND_SETTLE"],
                            "second": second, "second_settle": k["SPAN_SETTLE"]}
        result[prefix + kind] = trajectory
    return result


def ratio_grid():
    """Every ratio from RATIO_RANGE[0] to RATIO_RANGE[1] in steps of RATIO_STEP, as (nint, frac)."""
    steps = round((RATIO_RANGE[1] - RATIO_RANGE[0]) / RATIO_STEP)
    return [split_ratio(RATIO_RANGE[0] + n * RATIO_STEP) for n in range(steps + 1)]


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

def open_loop(filt, icp, kv, ratio, frequency, delay):
    """Open-loop gain Icp Kv Z / (N s) with the sampling delay, kv in Hz/V."""
    frequency = numpy.asarray(frequency, dtype=float)
    s = 2j * numpy.pi * frequency
    return icp * kv * filter_impedance(filt, frequency) / (ratio * s) * numpy.exp(-s * delay)


def phase_margin(filt, icp, kv, ratio, delay=0.5 / F_REF):
    """Phase margin in degrees and the crossover in hertz."""
    if not (icp > 0 and kv > 0 and ratio > 0):
        raise FitError(f"icp {icp}, kv {kv} and ratio {ratio} must be positive")
    grid = numpy.logspace(3, 9, 2401)
    gain = numpy.abs(open_loop(filt, icp, kv, ratio, grid, delay))
    below = numpy.nonzero(gain < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise FitError("the open-loop gain does not cross unity between 1 kHz and 1 GHz")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(open_loop(filt, icp, kv, ratio, middle, delay)) > 1:
            low = middle
        else:
            high = middle
    crossing = math.sqrt(low * high)
    phase = (math.degrees(numpy.angle(filter_impedance(filt, crossing))) - 90.0
             - math.degrees(2 * math.pi * crossing * delay))
    return 180.0 + phase, crossing


def worst_margin(cases):
    """The least margin of a list of (label, margin, crossing); fails on an empty list."""
    cases = list(cases)
    if not cases:
        raise FitError("no band can lock at any ratio")
    return min(cases, key=lambda case: case[1])


# ------------------------------------------------------------------------------
# Edge measures of model runs
# ------------------------------------------------------------------------------

def window_frequencies(edges, window, start, stop):
    """Mean frequency in each whole window between start and stop, from rising edges."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.size < 2:
        raise FitError("fewer than two edges")
    result = []
    t = start
    while t + window <= stop + 1e-15:
        inside = edges[(edges >= t) & (edges < t + window)]
        if inside.size < 2:
            raise FitError(f"window at {t * 1e6:.3f} us holds {inside.size} edges")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
        t += window
    if not result:
        raise FitError("no whole window between start and stop")
    return numpy.array(result)


def worst_drift_pct(frequencies, target):
    """The window frequency error of largest size, signed, in percent."""
    frequencies = numpy.asarray(frequencies, dtype=float)
    if frequencies.size == 0 or not target > 0:
        raise FitError("no frequency or no target")
    errors = 100 * (frequencies / target - 1)
    return float(errors[numpy.argmax(numpy.abs(errors))])


def worst(values):
    """Largest of a list of figures; fails on an empty list or a missing value."""
    values = list(values)
    if not values or any(v is None or not math.isfinite(v) for v in values):
        raise FitError(f"cannot take the worst of {values}")
    return max(values)


# ------------------------------------------------------------------------------
# Parameters file
# ------------------------------------------------------------------------------

def table(name, values, unit_format="{:.6e}"):
    """A function of the pump code returning one value per code."""
    lines = [f"    function automatic real {name}(input int code);", "        case (code)"]
    for code, value in enumerate(values):
        lines.append(f"            {code:2d}: {name} = {unit_format.format(value)};")
    lines += [f"            default: {name} = 0.0;", "        endcase", "    endfunction"]
    return lines


PUMP_KEYS = ("cp_offset", "cp_up_zero", "cp_up_knee", "cp_dn_zero", "cp_dn_knee")


def params_text(p, banner=None):
    """The model's parameter package for fitted values p.

    banner replaces the title line and may add comment lines under it, as
    the design package does. The pump's offset and compliance (PUMP_KEYS)
    come all together or not at all; without them the package says so and
    models neither, as for a step pair that starts in lock. p["div_delay"],
    in seconds, sets the divider's delay where it was measured.
    """
    present = [key for key in PUMP_KEYS if key in p]
    if present and len(present) != len(PUMP_KEYS):
        raise KeyError(f"pump values {sorted(set(PUMP_KEYS) - set(present))} missing")
    title = banner or [f"params_fit.svh    model values fitted at {p['corner']}"]
    lines = ["// " + "-" * 77, f"// {title[0]}", "// " + "-" * 77]
    lines += [f"// {line}" if line else "//" for line in title[1:]]
    lines += ["",
              "package quiltra_params;",
              "",
              f"    localparam real VDDA          = {p['vdd']:.6g};",
              f"    localparam real WIN_LO_SHARE  = {WIN_SHARES[0]};",
              f"    localparam real MID_SHARE     = {WIN_SHARES[1]};",
              f"    localparam real WIN_HI_SHARE  = {WIN_SHARES[2]};",
              f"    localparam real TEMP_FIT      = {p['temp']:.6g};",
              f"    localparam real TEMP_COLD     = {TEMP_ENDS[0]:.6g};",
              f"    localparam real TEMP_HOT      = {TEMP_ENDS[1]:.6g};",
              f"    localparam real BIAS_START_NS = {p['bias_start'] * 1e9:.6g};",
              f"    localparam real VCO_START_NS  = 5.0;",
              f"    localparam real VCO_TC        = {p['vco_tc']:.6e};",
              f"    localparam real VCO_F_MIN     = 50.0e6;",
              "",
              "    function automatic real vco_f(input int b, input int point);",
              "        case (b * 3 + point)"]
    for band in range(16):
        for point in range(3):
            lines.append(f"            {band * 3 + point:2d}: vco_f = {p['vco'][band][point]:.9e};")
    lines += ["            default: vco_f = 0.0;",
              "        endcase",
              "    endfunction",
              ""]
    for end, key in (("cold", "vco_cold"), ("hot", "vco_hot")):
        curves = p.get(key, p["vco"])
        lines += [f"    function automatic real vco_f_{end}(input int b, input int point);",
                  "        case (b * 3 + point)"]
        for band in range(16):
            for point in range(3):
                lines.append(f"            {band * 3 + point:2d}: vco_f_{end} = {curves[band][point]:.9e};")
        lines += [f"            default: vco_f_{end} = 0.0;", "        endcase", "    endfunction", ""]
    tracking = tracking_curve(p)
    g_low, g_below, _, g_above, g_high = tracking["g"]
    lines += [f"    localparam real TRK_KT        = {tracking_constant(p):.6e};",
              f"    localparam real TRK_GAIN      = {tracking['gain']:.9g};",
              f"    localparam real TRK_STEP_V    = {TRK_STEP};",
              f"    localparam real TRK_G_LOW     = {g_low:.9g};",
              f"    localparam real TRK_G_BELOW   = {g_below:.9g};",
              f"    localparam real TRK_G_ABOVE   = {g_above:.9g};",
              f"    localparam real TRK_G_HIGH    = {g_high:.9g};",
              f"    localparam real TRK_MARGIN    = {TRK_MARGIN};",
              f"    localparam real TRK_LOW_SPAN  = {TRK_LOW_SPAN};",
              f"    localparam real TRK_SLEW      = {TRK_SLEW:.6e};",
              f"    localparam real TRK_DROOP     = {TRK_DROOP:.6e};",
              f"    localparam real TRK_STEP_NS   = {TRK_STEP_NS};",
              "",
              "    // Tracking gain, a frequency ratio, straight between the points at trk's",
              "    // limits and at vmid and TRK_STEP_V either side, held beyond the limits",
              "    function automatic real trk_gain(input real trk, input real vmid);",
              "        real offset, span;",
              "        offset = trk - vmid;",
              "        if (offset >= 0.0) begin",
              "            span = VDDA - TRK_MARGIN - vmid - TRK_STEP_V;",
              "            if (offset <= TRK_STEP_V)",
              "                trk_gain = 1.0 + (TRK_G_ABOVE - 1.0) * offset / TRK_STEP_V;",
              "            else if (span <= 0.0 || offset >= TRK_STEP_V + span)",
              "                trk_gain = TRK_G_HIGH;",
              "            else",
              "                trk_gain = TRK_G_ABOVE + (TRK_G_HIGH - TRK_G_ABOVE) * (offset - TRK_STEP_V) / span;",
              "        end else begin",
              "            span = ((vmid - TRK_MARGIN < TRK_LOW_SPAN) ? vmid - TRK_MARGIN : TRK_LOW_SPAN) - TRK_STEP_V;",
              "            if (-offset <= TRK_STEP_V)",
              "                trk_gain = 1.0 - (1.0 - TRK_G_BELOW) * -offset / TRK_STEP_V;",
              "            else if (span <= 0.0 || -offset >= TRK_STEP_V + span)",
              "                trk_gain = TRK_G_LOW;",
              "            else",
              "                trk_gain = TRK_G_BELOW + (TRK_G_LOW - TRK_G_BELOW) * (-offset - TRK_STEP_V) / span;",
              "        end",
              "    endfunction",
              "",
              f"    localparam real PFD_RESET_NS  = {p['reset_width'] * 1e9:.6g};",
              f"    localparam int  PFD_MISS_EDGES = {p['miss_edges']};",
              ""]
    for side in ("up", "dn"):
        lines += [f"    function automatic real cp_i_{side}(input int code);",
                  "        case (code)"]
        for code in range(16):
            lines.append(f"            {code:2d}: cp_i_{side} = {p['i_' + side][code]:.6e};")
        lines += [f"            default: cp_i_{side} = 0.0;", "        endcase", "    endfunction"]
    if present:
        lines += table("cp_offset", p["cp_offset"])
        for name in PUMP_KEYS[1:]:
            lines += table(name, p[name], "{:.6f}")
    else:
        lines += ["    // Pump offset and compliance not fitted: the current holds to the rails and",
                  "    // a comparison carries only its pulses' charge",
                  "    function automatic real cp_offset(input int code);",
                  "        cp_offset = (cp_i_up(code) - cp_i_dn(code)) / (0.5 * (cp_i_up(code) + cp_i_dn(code)))",
                  "                  * PFD_RESET_NS * 1.0e-9;",
                  "    endfunction"]
        for name, value in (("cp_up_zero", "VDDA"), ("cp_dn_zero", "0.0"), ("cp_up_knee", "1.0e-6"),
                            ("cp_dn_knee", "1.0e-6")):
            lines += [f"    function automatic real {name}(input int code);", f"        {name} = {value};",
                      "    endfunction"]
    lines += [f"    localparam real CP_LEAK       = {p['leak']:.6e};",
              f"    localparam real CP_LEAK_DOUBLE = {p['leak_double']:.6g};",
              f"    localparam real PRESET_G      = {p['preset_g']:.6e};",
              f"    localparam real PRESET_OFFSET = {p['preset_offset']:.6e};",
              "",
              f"    localparam real LF_R1         = {p['filter']['r1']:.6e};",
              f"    localparam real LF_C1         = {p['filter']['c1']:.6e};",
              f"    localparam real LF_C2         = {p['filter']['c2']:.6e};",
              f"    localparam real LF_R3         = {p['filter']['r3']:.6e};",
              f"    localparam real LF_C3         = {p['filter']['c3']:.6e};",
              "",
              f"    localparam real DIV_F_MAX     = {p['div_fmax']:.6e};",
              f"    localparam real DIV_DELAY_NS  = {p.get('div_delay', 0.4e-9) * 1e9:.6g};",
              f"    localparam real OUT_DELAY_NS  = 0.3;",
              f"    localparam real PULSE_MIN     = {PULSE_MIN};",
              "",
              "endpackage",
              ""]
    return "\n".join(lines)
