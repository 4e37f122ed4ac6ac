# ------------------------------------------------------------------------------
# rnm_sim.py    Icarus runs of the real-number model
# ------------------------------------------------------------------------------
"""Runs of the real-number model in Icarus, with the logic or started in lock.

The model is compiled with one parameter file, either the design values
(model/rnm/params_design.svh) or a file that the fit wrote at a corner.
"""

import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
RNM = ROOT / "model/rnm"
DESIGN_PARAMS = RNM / "params_design.svh"
BLOCKS = ["bias_beta_rnm", "vco_rnm", "pfd_rnm", "cp_rnm", "loop_filter_rnm", "divider_rnm", "output_rnm",
          "quiltra_core_rnm"]
MODULATOR = ["quiltra_mod.sv", "mash111.sv", "mod_encoder.sv"]
CONTROL = ["quiltra_ctrl.sv", "quiltra_gain.sv", "quiltra_lock.sv", "quiltra_regs.sv", "quiltra_reset_sync.sv",
           "quiltra_seq.sv", "quiltra_sync.sv", "quiltra_watchdog.sv"]
F_REF = 100e6
T_REF_NS = 10.0
PARALLEL = 3

# Scenarios of the model bench: (name, nint, frac, outage in us)
COLD_STARTS = [("start_8", 8, 0), ("start_10", 10, 0), ("start_10p5", 10, 0x8000), ("start_12", 12, 0)]
LOCK_TIME_RATIOS = ("start_8", "start_10p5", "start_12")
OUTAGES = [("outage_5us", 8, 0, 5.0), ("outage_2ms", 8, 0, 2000.0)]
LOCK_TIMEOUT_US = 60.0
RELOCK_TIMEOUT_US = 40.0


class ModelError(Exception):
    """A model run that could not be built, ran badly or gave no figure."""


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def build(work, params, top, extra, with_control):
    """Compile the model with a parameter file; returns the vvp path."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ModelError("Icarus (iverilog, vvp) is not installed")
    params = Path(params)
    if not params.is_file():
        raise ModelError(f"parameter file {params} is missing")
    sources = [params] + [RNM / f"{name}.sv" for name in BLOCKS]
    sources += [ROOT / "rtl" / name for name in MODULATOR]
    if with_control:
        missing = [name for name in CONTROL if not (ROOT / "rtl" / name).is_file()]
        if missing:
            raise ModelError(f"the logic is not in rtl/ ({', '.join(missing)} missing), so the model cannot "
                             f"run around it")
        sources += [RNM / "quiltra_top_rnm.sv"] + [ROOT / "rtl" / name for name in CONTROL]
    sources += [Path(path) for path in extra]
    target = Path(work) / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(target)] + [str(s) for s in sources],
                            capture_output=True, text=True)
    errors = [line for line in result.stderr.splitlines() if "cannot be synthesized" not in line]
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {' '.join(errors[:3])}")
    return target


def run(vvp, arguments, log_path, timeout=1200):
    """Run a compiled model; returns its output lines."""
    try:
        result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{vvp.name} {' '.join(arguments)} ran past {timeout} s") from None
    Path(log_path).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"vvp failed on {' '.join(arguments)}: {result.stderr.strip()[:200]}")
    if "$finish called" not in result.stdout + result.stderr:
        raise ModelError(f"{' '.join(arguments)} ended without $finish")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.startswith("ERROR")]
    return result.stdout.splitlines(), errors


def events(lines):
    """Named events of a scenario run: {name: [fields, ...]} in the order printed."""
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0] in ("por", "locked", "missing", "ref_lost", "return", "relocked", "timeout",
                                  "relock_timeout", "window", "violations", "done", "calfail", "acquire"):
            found.setdefault(words[0], []).append(words[1:])
    return found


# ------------------------------------------------------------------------------
# Figures of scenario runs
# ------------------------------------------------------------------------------

def first_time(found, name):
    if name not in found:
        return None
    return float(found[name][0][0]) * 1e-9


def lock_time(found):
    """Seconds from power-on reset release to the lock flag, or None if it never rose."""
    por = first_time(found, "por")
    if por is None:
        raise ModelError("a run printed no reset release")
    locked = first_time(found, "locked")
    return None if locked is None else locked - por


def flag_periods(found):
    """Reference periods from the first missing edge to ref_lost."""
    missing = first_time(found, "missing")
    if missing is None:
        raise ModelError("an outage run printed no missing edge")
    flags = [float(fields[0]) * 1e-9 for fields in found.get("ref_lost", [])]
    flags = [t for t in flags if t >= missing]
    if not flags:
        raise ModelError("ref_lost never rose after the missing edge")
    return (flags[0] - missing) * F_REF


def relock_time(found):
    """Seconds from the first returning edge to the lock flag, or None."""
    back = first_time(found, "return")
    if back is None:
        raise ModelError("an outage run printed no returning edge")
    again = first_time(found, "relocked")
    return None if again is None else again - back


def holdover(found, target, span=10e-6):
    """Largest signed error in percent of the 100 ns window frequencies within span of the missing edge."""
    missing = first_time(found, "missing")
    windows = [(float(a) * 1e-9, float(b)) for a, b in found.get("window", [])]
    windows = [(t, f) for t, f in windows if missing - 1e-12 <= t < missing + span - 1e-12]
    if len(windows) < round(span / 100e-9) - 1:
        raise ModelError(f"{len(windows)} holdover windows, {round(span / 100e-9)} expected")
    errors = [100 * (f / target - 1) for _, f in windows]
    return max(errors, key=abs)


class Scenarios:
    """Cold starts and reference outages of the model around the logic."""

    def __init__(self, work, params, p, log):
        self.work = Path(work)
        self.log = log
        self.p = p
        vvp = build(self.work, params, "quiltra_model_tb", [RNM / "quiltra_model_tb.sv"], True)
        temp = f"+temp={p['temp']}"
        jobs = {}
        for name, nint, frac in COLD_STARTS:
            jobs[name] = [f"+nint={nint}", f"+frac={frac}", temp, f"+lock_timeout_us={LOCK_TIMEOUT_US}"]
        for name, nint, frac, outage in OUTAGES:
            jobs[name] = [f"+nint={nint}", f"+frac={frac}", temp, f"+lock_timeout_us={LOCK_TIMEOUT_US}",
                          f"+outage_us={outage}", f"+relock_timeout_us={RELOCK_TIMEOUT_US}"]
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            futures = {name: pool.submit(run, vvp, arguments, self.work / f"model_{name}.log")
                       for name, arguments in jobs.items()}
            self.found = {}
            self.errors = {}
            for name, future in futures.items():
                lines, errors = future.result()
                self.found[name] = events(lines)
                self.errors[name] = errors
        self.loaded_codes = {}
        for name, nint, frac in COLD_STARTS:
            found = self.found[name]
            if frac == 0 and "acquire" in found:
                fields = found["acquire"][0]
                band, trim = int(fields[fields.index("band") + 1]), int(fields[fields.index("trim") + 1])
                self.loaded_codes[(band, nint)] = trim

    def figures(self):
        """The scenario rows, each naming its runs in a comment."""
        results = {}
        failures = []
        for name, found in self.found.items():
            count = int(found.get("violations", [["-1"]])[0][0])
            if count != 0 or self.errors[name] or "done" not in found and "timeout" not in found:
                failures.append(f"model run {name}: {count} assertion failures, {len(self.errors[name])} errors")
            if "calfail" in found:
                self.log(f"{name}: calibration failed at {float(found['calfail'][0][0]) / 1e3:.3f} us")

        times = []
        for name in LOCK_TIME_RATIOS:
            value = lock_time(self.found[name])
            if value is None:
                self.log(f"{name}: no lock within {LOCK_TIMEOUT_US} us, the figure takes the run's length")
                value = LOCK_TIMEOUT_US * 1e-6
            else:
                fields = self.found[name]["locked"][0]
                self.log(f"{name}: locked after {value * 1e6:.3f} us, band {fields[2]}, code {fields[4]}")
            times.append(value)
        results["lock_time_us"] = max(times) * 1e6

        flags, relocks = [], []
        for name, nint, frac, outage in OUTAGES:
            found = self.found[name]
            if lock_time(found) is None:
                raise ModelError(f"{name}: the loop never locked before the outage")
            flags.append(flag_periods(found))
            value = relock_time(found)
            if value is None:
                self.log(f"{name}: no relock within {RELOCK_TIMEOUT_US} us, the figure takes that time")
                value = RELOCK_TIMEOUT_US * 1e-6
            else:
                self.log(f"{name}: flag after {flags[-1]:.3f} periods, relock after {value * 1e6:.3f} us")
            relocks.append(value)
        results["ref_loss_flag_periods"] = max(flags)
        results["relock_us"] = max(relocks) * 1e6
        long_run = self.found["outage_2ms"]
        results["holdover_drift_pct"] = holdover(long_run, OUTAGES[1][1] * F_REF)
        if failures:
            raise ModelError("; ".join(failures))
        return results


# ------------------------------------------------------------------------------
# Step pair for the comparison with the transistors
# ------------------------------------------------------------------------------

def step_pair(work, params_file, nint, frac, band, trim, vctrl, phase_step_s, cycles):
    """Phase error per reference cycle of the model started in lock, without and with a divider step.

    The model (fitted parameters in params_file, a package file as
    fit.params_text writes it) starts with the pump frozen, the detector
    cleared, every filter node at vctrl, the given band and pump code, and
    the modulator (rtl/quiltra_mod.sv) running at nint + frac / 65536 from
    the reference. The divider is released from reset, and the reference is
    re-phased once so that its next rising edge falls on the divider's next
    rising edge, less phase_step_s in the second run. The pump and detector
    are released just before that edge, with arm low. Both runs are the same
    up to the step, so their difference is the loop's response to it.

    Returns (plain, stepped): two numpy arrays of length cycles, the divider's
    rising edge minus the reference's in seconds for each reference cycle
    from the released one on, pairing each reference edge with the nearest
    divider edge (positive when the divider lags).
    """
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    if not 0 <= int(band) <= 15 or not 0 <= int(trim) <= 15 or int(cycles) < 1:
        raise ModelError(f"band {band}, code {trim} or cycles {cycles} out of range")
    vvp = build(work, params_file, "quiltra_step_tb", [RNM / "quiltra_step_tb.sv"], False)
    arrays = []
    for label, step in (("plain", 0.0), ("stepped", float(phase_step_s))):
        arguments = [f"+nint={int(nint)}", f"+frac={int(frac)}", f"+band={int(band)}", f"+trim={int(trim)}",
                     f"+vctrl={float(vctrl):.9f}", f"+step_ns={step * 1e9:.9f}", f"+cycles={int(cycles)}"]
        lines, errors = run(vvp, arguments, work / f"step_{label}.log")
        if errors:
            raise ModelError(f"step run {label}: {errors[0]}")
        reference = [float(line.split()[1]) * 1e-9 for line in lines if line.startswith("ref ")]
        divider = [float(line.split()[1]) * 1e-9 for line in lines if line.startswith("div ")]
        arrays.append(pair_errors(reference, divider, int(cycles)))
    return arrays[0], arrays[1]


def pair_errors(reference, divider, cycles):
    """Divider minus reference for the first cycles reference edges, nearest divider edge to each."""
    reference = numpy.asarray(reference, dtype=float)
    divider = numpy.asarray(divider, dtype=float)
    if reference.size < cycles or divider.size < 1:
        raise ModelError(f"{reference.size} reference and {divider.size} divider edges, {cycles} cycles asked")
    reference = reference[:cycles]
    place = numpy.searchsorted(divider, reference)
    before = divider[numpy.clip(place - 1, 0, divider.size - 1)]
    after = divider[numpy.clip(place, 0, divider.size - 1)]
    nearest = numpy.where(numpy.abs(after - reference) < numpy.abs(before - reference), after, before)
    errors = nearest - reference
    if numpy.any(numpy.abs(errors) > 0.5 / F_REF):
        raise ModelError("a reference edge has no divider edge within half a period")
    return errors


def fit_oscillator_divider(corner_environ=None, bands=None):
    """Fit of the oscillator curves and the divider's highest frequency at the current corner.

    Runs the model bench's own oscillator and divider decks through
    $SIGNOFF_HEADER and $SIGNOFF_NETLIST (from corner_environ, else the
    process environment) and returns {"window": [vwin_lo, vmid, vwin_hi],
    "vco": [(f_lo, f_mid, f_hi) per band], "div_fmax": Hz}, so that a
    behavioural settling run can use the same fit as the model.
    """
    import os
    import sys
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import blocks
    import model_bench
    corner = blocks.Corner(corner_environ or os.environ)
    bands = list(range(16)) if bands is None else list(bands)
    volts = model_bench.window(corner.vdd)
    groups = [group for group in model_bench.VCO_GROUPS if set(group) & set(bands)]
    decks = {f"vco_g{group[0]}": blocks.vco_deck(corner, {b: model_bench.band_guess(b) for b in group if b in bands},
                                                 volts)
             for group in groups}
    decks["bias"] = blocks.bias_deck(corner, model_bench.BIAS_ENABLE, model_bench.BIAS_STOP)
    results = blocks.run_all(corner.work, decks)
    figures = {}
    for group in groups:
        for b in group:
            figures[b] = blocks.band_figures(results[f"vco_g{group[0]}"][0], b)
    curves = []
    for b in bands:
        f_lo, f_mid, f_hi = blocks.need(figures[b], "f0", "f1", "f2")
        curves.append((f_lo, f_mid, f_hi))
    currents = dict(zip(("ib_cp", "ib_cml", "ib_c2c1", "ib_c2c2", "ib_vco"),
                        blocks.need(results["bias"][0], "ib_cp", "ib_cml", "ib_c2c1", "ib_c2c2", "ib_vco")))
    levels = blocks.need(figures[0], "l2", "h2") if 0 in bands else None
    fmax, _ = model_bench.divider_fmax(corner, currents, max(max(c) for c in curves), levels)
    return {"window": volts, "vco": curves, "div_fmax": fmax}
