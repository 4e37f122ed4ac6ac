# ------------------------------------------------------------------------------
# pump_figures.py    figures of the pump bench from its raw values
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy

LEVELS = {"1": "lo", "2": "mid", "3": "hi"}
LAGS = (-20e-12, 20e-12)
SETTLE_TOLERANCE = 0.01


class RawError(Exception):
    pass


# ------------------------------------------------------------------------------
# Raw values
# ------------------------------------------------------------------------------

def read_raw(path):
    """Key and value lines of pump_raw.txt, the key being every word but the last."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != "format 1":
        raise RawError(f"{path} does not start with its format line")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if words[0] == "settle_codes":
            values["settle_codes"] = [int(word) for word in words[1:]]
            continue
        if len(words) < 2:
            raise RawError(f"{path}:{number}: no value in '{line}'")
        try:
            value = float(words[-1])
        except ValueError:
            raise RawError(f"{path}:{number}: '{words[-1]}' is not a number") from None
        key = " ".join(normal_word(word) for word in words[:-1])
        values[key] = value
    if values.get("errors", 1) != 0:
        raise RawError(f"{path}: the deck reported errors or did not finish")
    return values


def normal_word(word):
    """Lag words as the deck prints them (-2E-11, 2e-11) in one spelling."""
    try:
        return f"{float(word):.3e}"
    except ValueError:
        return word


def need(values, *words):
    key = " ".join(normal_word(str(word)) for word in words)
    if key not in values:
        raise RawError(f"no '{key}' in the raw values")
    return values[key]


# ------------------------------------------------------------------------------
# Static phase error
# ------------------------------------------------------------------------------

def zero_charge_skew(skew_early, charge_early, skew_late, charge_late):
    """Skew at zero net charge, on the line through the two runs."""
    if charge_late == charge_early:
        raise RawError("equal charges at both skews, no slope")
    return skew_early - charge_early * (skew_late - skew_early) / (charge_late - charge_early)


def worst(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise RawError("nothing to pick a worst from")
    return max(values, key=abs)


def static_errors(values):
    errors = {}
    early, late = LAGS
    for level, name in LEVELS.items():
        errors[name] = zero_charge_skew(
            need(values, "skew", level, early), need(values, "charge", level, early),
            need(values, "skew", level, late), need(values, "charge", level, late))
    return errors


# ------------------------------------------------------------------------------
# Preset settling
# ------------------------------------------------------------------------------

def read_settle(path):
    """Time and the three filter nodes from wrdata's column pairs."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path} is missing")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RawError(f"{path}: {error}") from None
    if table.shape[1] != 6 or table.shape[0] < 10:
        raise RawError(f"{path}: expected six columns of samples, got {table.shape}")
    return table[:, 0], table[:, 1], table[:, 3], table[:, 5]


def settle_time(time, voltage, start, end, tolerance=SETTLE_TOLERANCE):
    """Time after start until voltage stays within tolerance of the step.

    The step runs from the value just before start to the value at end. A step
    that needs more than the first three quarters of its window has no
    trustworthy final value and fails.
    """
    inside = (time >= start) & (time <= end)
    if start <= time[0] or end > time[-1] * (1 + 1e-9) or numpy.count_nonzero(inside) < 2:
        raise RawError(f"step from {start:g} to {end:g} s is outside the run")
    before = numpy.interp(start, time, voltage)
    final = numpy.interp(end, time, voltage)
    step = final - before
    if step == 0:
        raise RawError(f"no step at {start:g} s")
    outside = numpy.nonzero(numpy.abs(voltage[inside] - final) > tolerance * abs(step))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    window_time = time[inside]
    window_voltage = voltage[inside]
    if last + 1 >= window_time.size:
        raise RawError(f"step at {start:g} s has not settled by {end:g} s")
    # interpolate the crossing of the tolerance band after the last sample outside it
    band = final + numpy.sign(window_voltage[last] - final) * tolerance * abs(step)
    t0, t1 = window_time[last], window_time[last + 1]
    v0, v1 = window_voltage[last], window_voltage[last + 1]
    crossing = t0 if v1 == v0 else t0 + (band - v0) * (t1 - t0) / (v1 - v0)
    if crossing - start > 0.75 * (end - start):
        raise RawError(f"step at {start:g} s has not settled by {end:g} s")
    return crossing - start, final


def preset_figures(values, time, pump_node, zero_node, control_node):
    codes = values.get("settle_codes")
    if not codes:
        raise RawError("no settle_codes in the raw values")
    first = need(values, "settle_first")
    length = need(values, "settle_step")
    references = {1: need(values, "ref", "lo"), 2: need(values, "ref", "mid"), 3: need(values, "ref", "hi")}
    node_times, filter_times, offsets = [], [], []
    for index, code in enumerate(codes):
        if code not in references:
            raise RawError(f"preset code {code} selects no reference")
        start = first + index * length
        end = start + length
        per_node = []
        for voltage in (pump_node, zero_node, control_node):
            settled, final = settle_time(time, voltage, start, end)
            per_node.append(settled)
            if voltage is pump_node:
                offsets.append(final - references[code])
        node_times.append(max(per_node[0], per_node[2]))
        filter_times.append(max(per_node))
    return {
        "preset_settle_ns": max(filter_times) * 1e9,
        "preset_vctrl_settle_ns": max(node_times) * 1e9,
        "preset_offset_mv": worst(offsets) * 1e3,
    }


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(values, settle):
    result = {}
    errors = static_errors(values)
    result["static_phase_error_ps"] = worst(list(errors.values())) * 1e12
    for name, error in errors.items():
        result[f"static_phase_error_{name}_ps"] = error * 1e12
    early, late = LAGS
    result["charge_p20_fc"] = need(values, "charge", 2, late) * 1e15
    result["charge_m20_fc"] = need(values, "charge", 2, early) * 1e15
    # DN follows the later edge at +20 ps, so its width is the reset pulse
    result["reset_pulse_ps"] = need(values, "dnwidth", 2, late) * 1e12
    result["icp_ua"] = (need(values, "current", "up") - need(values, "current", "dn")) / 2 * 1e6
    result["dummy_error_lo_mv"] = need(values, "dummy", 1) * 1e3
    result["dummy_error_hi_mv"] = need(values, "dummy", 3) * 1e3

    half = need(values, "vdd") / 2
    peaks = (need(values, "miss_peak", 0.8), need(values, "miss_peak", 1.2))
    result["miss_normal"] = 1 if max(peaks) > half else 0
    result["miss_lost_ns"] = (need(values, "miss_rise") - need(values, "ref_third") - 10e-9) * 1e9

    result["reset_uncleared"] = need(values, "uncleared")

    leaks = [need(values, "leak", level) for level in LEVELS]
    result["preset_leak_na"] = max(abs(leak) for leak in leaks) * 1e9
    result.update(preset_figures(values, *settle))
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = read_raw(folder / "pump_raw.txt")
        settle = read_settle(folder / "preset_settle.txt")
        result = figures(values, settle)
    except RawError as error:
        print(f"error: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
