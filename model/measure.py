# ------------------------------------------------------------------------------
# measure.py    edge, phase-error and power measures of transient runs
# ------------------------------------------------------------------------------

import numpy


class MeasureError(Exception):
    """A measure that cannot be made from the waveform it was given."""


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

def read_columns(path, names):
    """Read an ngspice wrdata file into a dict of arrays, one per name.

    wrdata writes a time column before every vector; every one of them is
    checked against the first, so a file written with other vectors fails.
    """
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise MeasureError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, "
                           f"expected {2 * len(names)} columns for {len(names)} vectors")
    time = table[:, 0]
    for column in range(2, table.shape[1], 2):
        if not numpy.array_equal(table[:, column], time):
            raise MeasureError(f"{path}: time columns differ")
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    return columns


def rising_edges(time, voltage, threshold, hysteresis=0.0):
    """Times at which voltage rises through threshold, linearly interpolated.

    With hysteresis, a rise counts only if voltage has been below threshold
    less hysteresis since the last rise counted, so that noise about the
    threshold before an oscillator starts gives no edge.
    """
    time = numpy.asarray(time, dtype=float)
    voltage = numpy.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasureError("time and voltage must be equal arrays of two or more points")
    if not hysteresis >= 0:
        raise MeasureError(f"hysteresis of {hysteresis} V, it must be zero or more")
    below = voltage[:-1] < threshold
    above = voltage[1:] >= threshold
    index = numpy.nonzero(below & above)[0]
    if hysteresis > 0:
        low = numpy.nonzero(voltage < threshold - hysteresis)[0]
        kept, last = [], -1
        for crossing in index:
            place = numpy.searchsorted(low, crossing, side="right") - 1
            if place >= 0 and low[place] > last:
                kept.append(crossing)
                last = crossing
        index = numpy.asarray(kept, dtype=int)
    share = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(edges, count):
    """Mean frequency over the last count periods of a list of edge times."""
    edges = numpy.asarray(edges, dtype=float)
    if count < 1 or edges.size < count + 1:
        raise MeasureError(f"{edges.size} edges, {count + 1} needed")
    return count / (edges[-1] - edges[-1 - count])


# ------------------------------------------------------------------------------
# Phase error at the detector
# ------------------------------------------------------------------------------

def nearest_errors(reference_edges, divider_edges):
    """Divider minus reference time, pairing each reference edge with the nearest divider edge."""
    reference_edges = numpy.asarray(reference_edges, dtype=float)
    divider_edges = numpy.asarray(divider_edges, dtype=float)
    if reference_edges.size < 2 or divider_edges.size < 1:
        raise MeasureError("too few edges to pair")
    place = numpy.searchsorted(divider_edges, reference_edges)
    before = divider_edges[numpy.clip(place - 1, 0, divider_edges.size - 1)]
    after = divider_edges[numpy.clip(place, 0, divider_edges.size - 1)]
    nearest = numpy.where(numpy.abs(after - reference_edges) < numpy.abs(before - reference_edges), after, before)
    return nearest - reference_edges


def phase_errors(reference_edges, divider_edges):
    """Divider minus reference edge time for every reference edge.

    Each reference edge is paired with the divider edge nearest to it, so the
    error is positive when the divider lags. A reference edge with no divider
    edge within half a reference period fails.
    """
    errors = nearest_errors(reference_edges, divider_edges)
    period = numpy.median(numpy.diff(numpy.asarray(reference_edges, dtype=float)))
    if numpy.any(numpy.abs(errors) > period / 2):
        first = int(numpy.argmax(numpy.abs(errors) > period / 2))
        raise MeasureError(f"reference edge {first} at {reference_edges[first]:.4e} s has no divider edge "
                           f"within half a period")
    return errors


def lock_error(reference_edges, divider_edges, window=32, windows=2):
    """Worst absolute mean phase error over the last windows of window cycles.

    Returns (figure, means) with the signed means, oldest first.
    """
    reference_edges = numpy.asarray(reference_edges, dtype=float)
    if reference_edges.size < window * windows:
        raise MeasureError(f"{reference_edges.size} reference edges, {window * windows} needed")
    errors = phase_errors(reference_edges[-window * windows:], divider_edges)
    means = [float(numpy.mean(errors[errors.size - (k + 1) * window: errors.size - k * window]))
             for k in reversed(range(windows))]
    return max(abs(mean) for mean in means), means


def paired_edges(reference_edges, divider_edges):
    """The one divider edge within half a reference period of each reference edge.

    Fails where a reference edge has none, or more than one, so a slip or a
    doubled edge inside the span is never paired away.
    """
    reference_edges = numpy.asarray(reference_edges, dtype=float)
    divider_edges = numpy.asarray(divider_edges, dtype=float)
    if reference_edges.size < 2 or divider_edges.size < 1:
        raise MeasureError("too few edges to pair")
    period = float(numpy.median(numpy.diff(reference_edges)))
    low = numpy.searchsorted(divider_edges, reference_edges - period / 2)
    high = numpy.searchsorted(divider_edges, reference_edges + period / 2)
    found = high - low
    if numpy.any(found != 1):
        first = int(numpy.argmax(found != 1))
        raise MeasureError(f"reference edge {first} at {reference_edges[first]:.4e} s has {found[first]} "
                           f"divider edges within half a period")
    return divider_edges[low]


def quantisation(counts, ratio, f_ref):
    """Phase error that the divider's moduli alone put on each of its edges, the first edge's taken as zero.

    counts are the oscillator periods of each divider period, so edge k is
    late by (sum of the first k counts - k ratio) oscillator periods.
    """
    counts = numpy.asarray(counts, dtype=float)
    if counts.size == 0 or not ratio > 0 or not f_ref > 0:
        raise MeasureError("no counts, or no ratio or reference frequency")
    excess = numpy.concatenate(([0.0], numpy.cumsum(counts - ratio)))
    return excess / (ratio * f_ref)


def output_errors(reference_edges, divider_edges, vco_edges, ratio):
    """Detector errors and the same less the modulator's quantisation, one of each per reference edge.

    The second is the phase error of the output against an ideal clock at
    ratio times the reference, up to a constant, so the loop's own response
    shows in it without the fractional word's pattern. It equals the first
    in integer mode, where every count is the ratio.
    """
    reference_edges = numpy.asarray(reference_edges, dtype=float)
    divider = paired_edges(reference_edges, divider_edges)
    errors = divider - reference_edges
    f_ref = 1 / float(numpy.median(numpy.diff(reference_edges)))
    counts = cycle_counts(vco_edges, divider)
    return errors, errors - quantisation(counts, ratio, f_ref)


# Lock criteria
LOCK_WINDOW    = 32          # reference cycles in each window
LOCK_WINDOWS   = 2
LOCK_PERIOD    = 1e-4        # largest error of the mean divider period, share of the reference's
LOCK_AGREEMENT = 10e-12      # largest difference of the two windows' means, s


def lock_figure(reference_edges, divider_edges, vco_edges, ratio, window=LOCK_WINDOW, windows=LOCK_WINDOWS):
    """Lock error over the last windows of window reference cycles, or a MeasureError naming the failed criterion.

    Every reference edge of the windows must have exactly one divider edge,
    the mean divider period less the modulator's quantisation must equal the
    reference's within LOCK_PERIOD, and the windows' means of the corrected
    error must agree within LOCK_AGREEMENT. The figure is the largest absolute
    window mean of the detector's error. Returns (figure, means, details).
    """
    reference_edges = numpy.asarray(reference_edges, dtype=float)
    span = window * windows
    if reference_edges.size < span:
        raise MeasureError(f"{reference_edges.size} reference edges, {span} needed")
    reference_edges = reference_edges[-span:]
    errors, corrected = output_errors(reference_edges, divider_edges, vco_edges, ratio)
    period = float(numpy.median(numpy.diff(reference_edges)))
    corrected_divider = reference_edges + corrected
    divider_period = (corrected_divider[-1] - corrected_divider[0]) / (span - 1)
    period_error = divider_period / period - 1
    means = [float(numpy.mean(errors[k * window:(k + 1) * window])) for k in range(windows)]
    corrected_means = [float(numpy.mean(corrected[k * window:(k + 1) * window])) for k in range(windows)]
    spread = max(corrected_means) - min(corrected_means)
    details = {"period_error": period_error, "corrected_means": corrected_means, "spread": spread}
    if abs(period_error) > LOCK_PERIOD:
        raise MeasureError(f"the mean divider period is {period_error:+.2e} of the reference's, "
                           f"beyond {LOCK_PERIOD:.0e}")
    if spread > LOCK_AGREEMENT:
        raise MeasureError(f"the window means differ by {spread * 1e12:.1f} ps, beyond "
                           f"{LOCK_AGREEMENT * 1e12:.0f} ps")
    return max(abs(mean) for mean in means), means, details


def pump_moved(time, voltage, start, stop, least):
    """Peak-to-peak of voltage between start and stop, failing below least."""
    time = numpy.asarray(time, dtype=float)
    voltage = numpy.asarray(voltage, dtype=float)
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points between release and the windows' end")
    swing = float(numpy.ptp(voltage[inside]))
    if swing < least:
        raise MeasureError(f"vctrl_cp moved {swing * 1e3:.2f} mV after release, less than "
                           f"{least * 1e3:.1f} mV, so the pump took no part")
    return swing


def settle_time(times, errors, bound, settled=None):
    """Time after which every error stays within bound of settled, by default the last value.

    Returns the first time of the last run of errors inside the bound; fails
    when the last error is outside it.
    """
    times = numpy.asarray(times, dtype=float)
    errors = numpy.asarray(errors, dtype=float)
    if times.size == 0 or times.shape != errors.shape:
        raise MeasureError(f"{times.size} times against {errors.size} errors")
    if settled is None:
        settled = errors[-1]
    outside = numpy.nonzero(numpy.abs(errors - settled) >= bound)[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == errors.size - 1:
        raise MeasureError("the error is outside its bound at the end of the run")
    return float(times[outside[-1] + 1])


# ------------------------------------------------------------------------------
# Divider counts
# ------------------------------------------------------------------------------

def cycle_counts(vco_edges, divider_edges):
    """Oscillator edges in each divider period, one count per pair of divider edges."""
    vco_edges = numpy.asarray(vco_edges, dtype=float)
    divider_edges = numpy.asarray(divider_edges, dtype=float)
    if divider_edges.size < 2:
        raise MeasureError("fewer than two divider edges")
    if vco_edges.size < 2 or vco_edges[0] > divider_edges[0] or vco_edges[-1] < divider_edges[-1]:
        raise MeasureError("the oscillator edges do not span the divider periods")
    places = numpy.searchsorted(vco_edges, divider_edges)
    return numpy.diff(places)


def words_at(time, bits, threshold, instants):
    """The word on bits (least significant first) at each instant.

    A bit within 10 % of the swing of the threshold at an instant fails,
    because the divider would read it as either value.
    """
    time = numpy.asarray(time, dtype=float)
    instants = numpy.asarray(instants, dtype=float)
    if len(bits) == 0:
        raise MeasureError("no word bits")
    if instants.size and (instants[0] < time[0] or instants[-1] > time[-1]):
        raise MeasureError("an instant lies outside the run")
    words = numpy.zeros(instants.size, dtype=int)
    for weight, bit in enumerate(bits):
        bit = numpy.asarray(bit, dtype=float)
        if bit.shape != time.shape:
            raise MeasureError("a word bit is not sampled on the time axis")
        level = numpy.interp(instants, time, bit)
        if numpy.any(numpy.abs(level - threshold) < 0.1 * threshold):
            raise MeasureError(f"bit {weight} is between levels at a divider edge")
        words += (level > threshold).astype(int) << weight
    return words


def count_errors(counts, words, low=5, high=16):
    """Divider periods whose count differs from the word that started them, clamped to low..high."""
    counts = numpy.asarray(counts)
    words = numpy.asarray(words)
    if counts.size == 0 or counts.shape != words.shape:
        raise MeasureError(f"{counts.size} counts against {words.size} words")
    return int(numpy.count_nonzero(counts != numpy.clip(words, low, high)))


# ------------------------------------------------------------------------------
# Response to a phase step
# ------------------------------------------------------------------------------

def step_response(base, stepped, cycles):
    """Difference of two runs' phase errors, cycle by cycle.

    base and stepped are (reference_edges, divider_edges) of the runs without
    and with the step, each starting at its first reference edge.
    """
    errors = []
    for reference_edges, divider_edges in (base, stepped):
        reference_edges = numpy.asarray(reference_edges, dtype=float)
        if reference_edges.size < cycles:
            raise MeasureError(f"{reference_edges.size} reference edges, {cycles} needed")
        errors.append(phase_errors(reference_edges[:cycles], divider_edges))
    return errors[1] - errors[0]


def sign_errors(response, step):
    """Cycles whose error does not shrink (|r[k+1]| >= |r[k]|), failing on a response that does not start at the step.

    response is the phase error that the step left in each cycle, and step
    the error that the step put in at the first cycle.
    """
    response = numpy.asarray(response, dtype=float)
    if response.size < 2 or step == 0:
        raise MeasureError("a response needs two cycles and a step")
    if abs(response[0] - step) > 0.25 * abs(step):
        raise MeasureError(f"the first cycle's difference {response[0]:.3e} s is not the step {step:.3e} s")
    size = numpy.abs(response)
    return int(numpy.count_nonzero(size[1:] >= size[:-1]))


def model_error(model, transistor, step):
    """Largest difference of two step responses, as a share of the step."""
    model = numpy.asarray(model, dtype=float)
    transistor = numpy.asarray(transistor, dtype=float)
    if model.size == 0 or model.shape != transistor.shape:
        raise MeasureError(f"responses of {model.size} and {transistor.size} cycles")
    if step == 0 or not numpy.all(numpy.isfinite(model)):
        raise MeasureError("no step or a response that is not finite")
    return float(numpy.max(numpy.abs(model - transistor)) / abs(step))


# ------------------------------------------------------------------------------
# Ripple and reference spur
# ------------------------------------------------------------------------------

def ripple_amplitude(time, voltage, period, cycles):
    """Amplitude of the fundamental over the last whole cycles, fitted together with a straight line."""
    time = numpy.asarray(time, dtype=float)
    voltage = numpy.asarray(voltage, dtype=float)
    if time.size < 2 or time.shape != voltage.shape or time[-1] - time[0] < cycles * period * 0.999:
        raise MeasureError(f"ripple record shorter than {cycles} cycles")
    start = time[-1] - cycles * period
    grid = numpy.linspace(start, time[-1], 200 * cycles, endpoint=False)
    samples = numpy.interp(grid, time, voltage)
    angle = 2 * numpy.pi * grid / period
    columns = numpy.column_stack([numpy.ones_like(grid), grid - start, numpy.cos(angle), numpy.sin(angle)])
    weights = numpy.linalg.lstsq(columns, samples, rcond=None)[0]
    return float(numpy.hypot(weights[2], weights[3]))


def spur_dbc(kv, amplitude, f_ref):
    """Reference sideband of narrow-band FM by a control ripple of amplitude volts, kv in Hz/V."""
    if not (kv > 0 and amplitude >= 0 and f_ref > 0):
        raise MeasureError(f"gain {kv}, ripple {amplitude} or reference {f_ref} out of range")
    index = kv * amplitude / f_ref
    return 20 * numpy.log10(index / 2) if index > 0 else -200.0


# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------

def mean_power(time, supplies, start, stop):
    """Mean power drawn from supplies between start and stop.

    supplies is a list of (volts, current) with the current flowing out of the
    supply's positive terminal into the circuit.
    """
    time = numpy.asarray(time, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.3e} to {stop:.3e} s lies outside the run "
                           f"({time[0]:.3e} to {time[-1]:.3e} s)")
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the power window")
    total = 0.0
    for volts, current in supplies:
        current = numpy.asarray(current, dtype=float)
        if current.shape != time.shape:
            raise MeasureError("a supply current is not sampled on the time axis")
        energy = numpy.trapezoid(volts * current[inside], time[inside])
        total += energy / (time[inside][-1] - time[inside][0])
    return total
