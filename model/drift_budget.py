#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# drift_budget.py    vctrl drift in lock from -40 to 125 C
# ------------------------------------------------------------------------------
"""Budget of vctrl's drift in lock from -40 to 125 C, from the vco bench.

    python3 model/drift_budget.py [--out build/drift] [--reuse] [--dies ss_1v71 ...]

The vco deck that `signoff sim` writes at tt is rerun at -40 and 125 C for
each die (process and supply). For every target the band is the one that the
search picks at -40 C, and vctrl at 125 C is where that band's curve gives the
same frequency. The curve is the model's: a parabola through the points at
vwin_lo, vmid and vwin_hi, and its end slopes outside the window.

The shift of each budgeted band at vmid from -40 to 125 C is also set
against the tracking gain's range, in both directions of the temperature.
"""

import argparse
import csv
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import crossings  # noqa: E402
import fit  # noqa: E402

BANDS   = 16
COLD    = -40
HOT     = 125
F_REF   = 100e6
COUNT_WINDOW = 64                       # reference cycles of one search count

DIES = [
    # process  vdd   passives
    ("ss",     1.71, "nom"),
    ("ff",     1.89, "nom"),
    ("tt",     1.71, "nom"),
    ("tt",     1.89, "nom"),
    ("ss",     1.89, "nom"),
    ("ff",     1.71, "nom"),
]

TARGETS = numpy.linspace(0.8e9, 1.2e9, 401)

# vctrl may be solved beyond a window edge by this share of the window
EXTRAPOLATION = 0.5

# Frequency gain of the ring's trk input at vmid - 0.3 V and vdda - 0.35 V,
# from the model bench's tracking deck at tt (band 5, schematic). The range
# must cover the shift at vmid by SPARE beyond it.
TRACK_RANGE = (0.728, 1.257)
SPARE = 0.2


class DriftError(Exception):
    """A curve or target that the budget cannot use."""


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

class Curves:
    """One run of the vco bench: the window and three points of every band."""

    def __init__(self, window, freqs):
        self.window = tuple(float(v) for v in window)
        self.freqs = numpy.asarray(freqs, dtype=float)
        low, middle, high = self.window
        if not 0 < low < middle < high:
            raise DriftError(f"window {self.window} does not rise")
        if self.freqs.shape != (BANDS, 3) or not numpy.all(numpy.isfinite(self.freqs)):
            raise DriftError("every band needs three finite frequencies")
        if numpy.any(numpy.diff(self.freqs, axis=1) <= 0) or numpy.any(self.freqs <= 0):
            raise DriftError("a band's frequency does not rise with vctrl")

    def frequency(self, band, v):
        return fit.curve(self.window, self.freqs[band], v)

    def reach(self):
        """Lowest and highest vctrl at which a curve is used."""
        low, _, high = self.window
        return low - EXTRAPOLATION * (high - low), high + EXTRAPOLATION * (high - low)

    def hold(self, band, target):
        """vctrl at which the band runs at target, within the reach."""
        bottom, top = self.reach()
        if not self.frequency(band, bottom) <= target <= self.frequency(band, top):
            raise DriftError(f"{target / 1e9:.4f} GHz is beyond band {band} "
                             f"({bottom:.3f} to {top:.3f} V)")
        for _ in range(60):
            middle = 0.5 * (bottom + top)
            if self.frequency(band, middle) < target:
                bottom = middle
            else:
                top = middle
        return 0.5 * (bottom + top)

    def hold_or_limit(self, band, target):
        """(vctrl, beyond): the end of the reach, and True, for a target beyond the band."""
        bottom, top = self.reach()
        if target < self.frequency(band, bottom):
            return bottom, True
        if target > self.frequency(band, top):
            return top, True
        return self.hold(band, target), False


def read_curves(text):
    """Curves from the printout of one vco run; fails on an error or a missing figure."""
    values, errors = crossings.figures(text)
    if errors:
        raise DriftError(f"the run reports an error: {errors[0]}")
    names = ["vwin_lo_v", "vmid_v", "vwin_hi_v"]
    names += [f"f_b{band}_{point}_ghz" for band in range(BANDS) for point in ("lo", "mid", "hi")]
    missing = [name for name in names if name not in values]
    if missing:
        raise DriftError(f"the run has no {missing[0]} ({len(missing)} figures missing)")
    window = [values[name] for name in names[:3]]
    freqs = numpy.array([values[name] * 1e9 for name in names[3:]]).reshape(BANDS, 3)
    return Curves(window, freqs)


# ------------------------------------------------------------------------------
# Band search at vmid
# ------------------------------------------------------------------------------

def count_step(target):
    """Frequency of one count of the search, with the divider at the rounded ratio."""
    return math.floor(target / F_REF + 0.5) * F_REF / COUNT_WINDOW


def search(curves, target, resolution=0.0):
    """Bands the search can keep at target.

    The successive approximation keeps the slowest band that is not slower
    than target at vmid, then the nearer of it and the next slower band. The
    halving never counts band 0, so where every trial is slower band 0 is
    counted before band 1 is given up. Each count can be one off, so where
    the two distances differ by less than two counts (resolution each)
    either band can be kept, and both are returned.
    """
    middle = [curves.frequency(band, curves.window[1]) for band in range(BANDS)]
    base, kept, rejected = 0, None, None
    for bit in (3, 2, 1, 0):
        trial = base | (1 << bit)
        if middle[trial] >= target:
            base, kept = trial, middle[trial] - target
        else:
            rejected = middle[trial] - target
    if kept is None and middle[0] >= target:
        kept = middle[0] - target
    if kept is None:
        return [0]
    if rejected is None:
        return [base]
    nearer = base if abs(kept) <= abs(rejected) else base + 1
    if abs(abs(kept) - abs(rejected)) < 2 * resolution:
        return [base, base + 1]
    return [nearer]


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

class Row(NamedTuple):
    target: float
    band: int
    v_cold: float
    v_hot: float
    margin_lo: float                    # to the hot vwin_lo, V
    margin_hi: float
    beyond: bool                        # hot curve misses target within its reach
    t_edge: float                       # degC at which vctrl meets the window edge


def edge_temperature(cold, hot, band, target, rising):
    """Temperature at which vctrl meets the window edge it drifts to.

    The curve at the edge is taken to move linearly with temperature between
    the two runs. math.inf where vctrl stays inside to HOT.
    """
    point = 2 if rising else 0
    f_cold = cold.frequency(band, cold.window[point])
    f_hot = hot.frequency(band, hot.window[point])
    if (target <= f_hot) if rising else (target >= f_hot):
        return math.inf
    if (target >= f_cold) if rising else (target <= f_cold):
        return float(COLD)
    return COLD + (HOT - COLD) * (f_cold - target) / (f_cold - f_hot)


def allowed_fall(cold, band, target):
    """Share by which the band's frequency may fall before vctrl passes vwin_hi."""
    return 1.0 - target / cold.frequency(band, cold.window[2])


def budget(cold, hot, targets=TARGETS, quantised=True):
    """One Row per target and kept band.

    A row whose hot curve misses target within its reach takes the end of the
    reach as its hot vctrl, so its drift and margin are bounds.
    """
    rows = []
    low, _, high = hot.window
    for target in targets:
        resolution = count_step(target) if quantised else 0.0
        for band in search(cold, target, resolution):
            v_cold = cold.hold(band, target)
            v_hot, beyond = hot.hold_or_limit(band, target)
            t_edge = edge_temperature(cold, hot, band, target, v_hot >= v_cold)
            rows.append(Row(float(target), band, v_cold, v_hot, v_hot - low, high - v_hot, beyond, t_edge))
    return rows


def worst(results):
    """Worst drift, margins and edge temperature over {die: rows}: (value, die, row) for each."""
    found = {}
    for die, rows in results.items():
        for row in rows:
            for key, value in (("drift", abs(row.v_hot - row.v_cold)), ("margin_lo", -row.margin_lo),
                               ("margin_hi", -row.margin_hi), ("edge_temp", -row.t_edge)):
                if key not in found or value > found[key][0]:
                    found[key] = (value, die, row)
    return found


def temperature_slope(cold, hot):
    """Fractional frequency change per degC at vmid, mean over the bands."""
    shares = [(hot.frequency(band, hot.window[1]) - cold.frequency(band, cold.window[1]))
              / (0.5 * (hot.frequency(band, hot.window[1]) + cold.frequency(band, cold.window[1])))
              for band in range(BANDS)]
    return float(numpy.mean(shares)) / (HOT - COLD)


# ------------------------------------------------------------------------------
# Tracking range
# ------------------------------------------------------------------------------

def shifts(cold, hot, bands):
    """{band: f_hot / f_cold} at each run's own vmid."""
    return {band: hot.frequency(band, hot.window[1]) / cold.frequency(band, cold.window[1])
            for band in sorted(set(bands))}


def gains_needed(ratio):
    """Tracking gains that hold vctrl at vmid: at 125 C after a cold calibration, at -40 C after a hot one."""
    return 1.0 / ratio, ratio


def spare(gain, track_range=TRACK_RANGE):
    """Share by which the tracking range exceeds the move from g = 1 to gain; inf at gain 1.

    Below zero the gain is out of range.
    """
    low, high = track_range
    if gain < 1:
        return (1 - low) / (1 - gain) - 1
    if gain > 1:
        return (high - 1) / (gain - 1) - 1
    return math.inf


class Cover(NamedTuple):
    shift_lo: float                     # least f_hot / f_cold - 1 over the bands
    shift_hi: float
    heated: float                       # least spare after a cold calibration
    heated_band: int
    cooled: float                       # least spare after a hot calibration
    cooled_band: int


def cover(cold, hot, bands, track_range=TRACK_RANGE):
    """The shift at vmid over the budgeted bands and the tracking range's least spare in each direction."""
    ratios = shifts(cold, hot, bands)
    heated = min((spare(gains_needed(ratio)[0], track_range), band) for band, ratio in ratios.items())
    cooled = min((spare(gains_needed(ratio)[1], track_range), band) for band, ratio in ratios.items())
    return Cover(min(ratios.values()) - 1, max(ratios.values()) - 1, heated[0], heated[1], cooled[0], cooled[1])


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def die_name(process, vdd):
    return f"{process}_{vdd:.2f}".replace(".", "v")


def run_name(process, vdd, temp):
    return f"{die_name(process, vdd)}_{'m' if temp < 0 else ''}{abs(temp)}c"


def run_die(process, vdd, passives, out, reference, reuse):
    """Curves at COLD and HOT for one die, rerunning the tt deck at each."""
    init, decks = reference
    if len(decks) != 1:
        raise DriftError(f"expected one vco deck, found {len(decks)}")
    curves = []
    for temp in (COLD, HOT):
        name = run_name(process, vdd, temp)
        log = out / name / "vco" / crossings.label(decks[0]) / "run.log"
        if not (reuse and log.exists()):
            print(f"running {name}", file=sys.stderr, flush=True)
            _, errors = crossings.crossing("vco", decks[0], init, (name, process, temp, vdd, passives), out)
            if errors:
                raise DriftError(f"{name}: {errors[0]}")
        try:
            curves.append(read_curves(log.read_text()))
        except (DriftError, OSError) as error:
            raise DriftError(f"{name}: {error}") from error
    return curves


def describe(key, value, die, row):
    where = (f"{die}, {row.target / 1e9:.3f} GHz, band {row.band}, "
             f"vctrl {row.v_cold:.3f} -> {row.v_hot:.3f} V")
    if row.beyond:
        where += ", beyond the band's reach, so a bound"
    if key == "drift":
        return f"drift_worst_mv = {1e3 * (row.v_hot - row.v_cold):.1f}    ({where})"
    if key == "edge_temp":
        return f"edge_temp_worst_c = {row.t_edge:.1f}    ({where})"
    return f"{key}_worst_mv = {-1e3 * value:.1f}    ({where})"


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/drift")
    parser.add_argument("--reuse", action="store_true", help="keep the runs of an earlier call")
    parser.add_argument("--dies", nargs="*", help="names such as ss_1v71; all by default")
    options = parser.parse_args(arguments)
    out = ROOT / options.out
    out.mkdir(parents=True, exist_ok=True)

    reference = crossings.reference("vco", out, options.reuse)

    # every die at both temperatures
    dies = [die for die in DIES if not options.dies or die_name(die[0], die[1]) in options.dies]
    results, covers, failed = {}, {}, []
    print(f"{'die':8} {'slope /C':>9} {'cold lo, hi mV':>15} {'drift mV':>15} {'hot lo, hi mV':>15} "
          f"{'edge C':>15} {'fall %':>6} {'out':>4} {'beyond':>6} {'rows':>4}")
    for process, vdd, passives in dies:
        die = die_name(process, vdd)
        try:
            cold, hot = run_die(process, vdd, passives, out, reference, options.reuse)
            rows = budget(cold, hot)
        except DriftError as error:
            failed.append(die)
            print(f"error: {die}: {error}", file=sys.stderr)
            continue
        results[die] = rows
        covers[die] = cover(cold, hot, [row.band for row in rows])
        drifts = [1e3 * (row.v_hot - row.v_cold) for row in rows]
        cold_lo = 1e3 * min(row.v_cold - cold.window[0] for row in rows)
        cold_hi = 1e3 * min(cold.window[2] - row.v_cold for row in rows)
        print(f"{die:8} {temperature_slope(cold, hot):9.2e} {cold_lo:7.1f} {cold_hi:7.1f} "
              f"{min(drifts):7.1f} {max(drifts):7.1f} {1e3 * min(row.margin_lo for row in rows):7.1f} "
              f"{1e3 * min(row.margin_hi for row in rows):7.1f} {min(row.t_edge for row in rows):7.1f} {max(row.t_edge for row in rows):7.1f} "
              f"{100 * min(allowed_fall(cold, row.band, row.target) for row in rows):6.1f} "
              f"{sum(min(row.margin_lo, row.margin_hi) < 0 for row in rows):4d} "
              f"{sum(row.beyond for row in rows):6d} {len(rows):4d}")

    # every row for the record
    with open(out / "budget.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["die"] + list(Row._fields))
        for die, rows in results.items():
            writer.writerows([die, f"{row.target:.6g}", row.band, f"{row.v_cold:.5f}", f"{row.v_hot:.5f}",
                              f"{row.margin_lo:.5f}", f"{row.margin_hi:.5f}", int(row.beyond),
                              f"{row.t_edge:.1f}"] for row in rows)

    if results:
        for key, (value, die, row) in worst(results).items():
            print(describe(key, value, die, row))

    # shift at vmid against the tracking range
    if covers:
        print(f"\ntracking range g {TRACK_RANGE[0]} to {TRACK_RANGE[1]}, {100 * SPARE:.0f} % to spare")
        print(f"{'die':8} {'shift at vmid %':>15} {'spare heated %':>18} {'spare cooled %':>18} {'covered':>7}")
    for die, found in covers.items():
        covered = min(found.heated, found.cooled) >= SPARE
        print(f"{die:8} {100 * found.shift_lo:7.1f} {100 * found.shift_hi:7.1f} "
              f"{100 * found.heated:9.1f} (b{found.heated_band:2d}) {100 * found.cooled:9.1f} (b{found.cooled_band:2d}) "
              f"{'yes' if covered else 'no':>7}")
    if covers:
        print(f"tracking_covered_dies = {sum(min(found.heated, found.cooled) >= SPARE for found in covers.values())}")
    if failed:
        print(f"error: {len(failed)} of {len(dies)} dies not budgeted ({', '.join(failed)})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
