# ------------------------------------------------------------------------------
# fit.py    model parameters from block measurements, loop figures
# ------------------------------------------------------------------------------
"""Fit of the real-number model and the loop figures computed from it.

Every function here is plain arithmetic on measured values, so that the
figures can be checked by hand. Units are SI (volts, amperes, hertz, seconds)
unless a name says otherwise.
"""

import math

import numpy

F_REF       = 100e6
RATIOS      = (8, 10, 12)
WIN_SHARES  = (0.444, 0.569, 0.694)     # vwin_lo, vmid, vwin_hi of vdda
F_CROSS     = 2.0e6                     # design crossover
R1_DESIGN   = 6.0e3                     # value the calibration assumes
ICP_UNIT    = 5.0e-6
GAIN_CYCLES = 256                       # reference cycles counted at each edge
PULSE_MIN   = 0.40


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


# ------------------------------------------------------------------------------
# Gain calibration, as the sequencer does it
# ------------------------------------------------------------------------------

def gain_code(freq_lo, freq_hi, ratio, vdd):
    """Pump code from counts at the window edges.

    The divider's cycles are counted over GAIN_CYCLES reference periods at
    vwin_lo and vwin_hi, the window is taken as 0.25 vdd, and the code is the
    highest whose current (c + 1) * 5 uA does not exceed the computed one.
    """
    count_lo = math.floor(freq_lo / ratio * GAIN_CYCLES / F_REF)
    count_hi = math.floor(freq_hi / ratio * GAIN_CYCLES / F_REF)
    if count_hi <= count_lo:
        raise FitError(f"counts {count_lo} and {count_hi} at the window edges do not rise")
    kv = (count_hi - count_lo) * ratio * F_REF / GAIN_CYCLES / (0.25 * vdd)
    current = 2 * math.pi * F_CROSS * ratio / (R1_DESIGN * kv)
    return int(min(15, max(0, math.floor(current / ICP_UNIT + 1e-9) - 1)))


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
    s = 2j * math.pi * crossing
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

def params_text(p):
    """The model's parameter package for fitted values p."""
    lines = ["// " + "-" * 77,
             f"// params_fit.svh    model values fitted at {p['corner']}",
             "// " + "-" * 77,
             "",
             "package quiltra_params;",
             "",
             f"    localparam real VDDA          = {p['vdd']:.6g};",
             f"    localparam real WIN_LO_SHARE  = {WIN_SHARES[0]};",
             f"    localparam real MID_SHARE     = {WIN_SHARES[1]};",
             f"    localparam real WIN_HI_SHARE  = {WIN_SHARES[2]};",
             f"    localparam real TEMP_FIT      = {p['temp']:.6g};",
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
              f"    localparam real DIV_DELAY_NS  = 0.4;",
              f"    localparam real OUT_DELAY_NS  = 0.3;",
              f"    localparam real PULSE_MIN     = {PULSE_MIN};",
              "",
              "endpackage",
              ""]
    return "\n".join(lines)
