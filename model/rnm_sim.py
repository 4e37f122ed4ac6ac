# ------------------------------------------------------------------------------
# rnm_sim.py    Icarus runs of the real-number model
# ------------------------------------------------------------------------------
"""Runs of the real-number model in Icarus, with the logic or started in lock.

The model is compiled with one parameter file, either the design values
(model/rnm/params_design.svh) or a file that the fit wrote at a corner.
"""

import os
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

import measure

ROOT = Path(__file__).resolve().parents[1]
RNM = ROOT / "model/rnm"
DESIGN_PARAMS = RNM / "params_design.svh"
BLOCKS = ["bias_beta_rnm", "track_rnm", "vco_rnm", "pfd_rnm", "cp_rnm", "loop_filter_rnm", "divider_rnm",
          "output_rnm", "quiltra_core_rnm"]
MODULATOR = ["quiltra_mod.sv", "mash111.sv", "mod_encoder.sv"]
CONTROL = ["quiltra_ctrl.sv", "quiltra_gain.sv", "quiltra_lock.sv", "quiltra_regs.sv", "quiltra_reset_sync.sv",
           "quiltra_seq.sv", "quiltra_sync.sv", "quiltra_watchdog.sv"]
F_REF = 100e6
T_REF_NS = 10.0
PARALLEL = int(os.environ.get("QUILTRA_MODEL_JOBS", "4"))

# Runs of the model bench
# Every run starts cold. The relock runs cover both outage lengths at an
# integer, a half and a fraction with a long MASH pattern; the 11 us run at
# 8.49 has the frozen word furthest below the ratio, so its divider clock,
# which times the hold preset, runs fastest.
COLD_STARTS    = [("start_10", 10, 0), ("start_12", 12, 0)]
RELOCK_RATIOS  = [("8p0", 8, 0), ("10p5", 10, 0x8000), ("9p3", 9, 0x4CCD)]
OUTAGE_LENGTHS = [("5us", 5.0), ("2ms", 2000.0)]
FLOOR_RUN      = ("hold_8p49_11us", 8, round(0.49 * 65536), 11.0)
LOCK_TIMEOUT_US  = 60.0
RELOCK_TIMEOUT_US = 40.0
AFTER_RELOCK_US  = 2.0      # run after the flag; the last SETTLED_CYCLES give the settled error
SETTLED_CYCLES   = 64
RELOCK_BOUND     = 100e-12  # s of output phase error about its settled value
HOLD_SPAN_US     = 10.0     # holdover span, and the least outage that judges it
RIPPLE_CYCLES    = 256
RIPPLE_STEP_NS   = 0.1
RIPPLE_AFTER_US  = 3.0      # from the lock flag to the ripple record

# Temperature ramps
# Each run starts cold at the low end, ramps to the high end and back, and
# takes an outage in the middle of the way up.
RAMP_RATIOS  = [("8p0", 8, 0), ("10p5", 10, 0x8000), ("12p0", 12, 0)]
RAMP_TEMPS   = (-40.0, 125.0)
RAMP_US      = 1000.0       # each way
RAMP_STEP_C  = 0.25
RAMP_DWELL_US = 10.0        # at the far end
RAMP_OUTAGE_US = 10.0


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


def run(vvp, arguments, log_path, cpu=None):
    """Run a compiled model; returns its output lines and error lines, and adds its CPU seconds to cpu."""
    log_path = Path(log_path)
    errors_path = log_path.with_suffix(".err")
    with open(log_path, "w") as stream, open(errors_path, "w") as errors_stream:
        process = subprocess.Popen(["vvp", "-n", str(vvp)] + arguments, stdout=stream, stderr=errors_stream,
                                   stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
    if cpu is not None:
        cpu.append(usage.ru_utime + usage.ru_stime)
    stdout = log_path.read_text(errors="replace")
    stderr = errors_path.read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0:
        raise ModelError(f"vvp failed on {' '.join(arguments)}: {stderr.strip()[:200]}")
    if "$finish called" not in stdout + stderr:
        raise ModelError(f"{' '.join(arguments)} ended without $finish")
    errors = [line for line in (stdout + stderr).splitlines() if line.startswith("ERROR")]
    return stdout.splitlines(), errors


def events(lines):
    """Named events of a scenario run: {name: [fields, ...]} in the order printed."""
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0] in ("por", "locked", "missing", "ref_lost", "return", "relocked", "timeout",
                                  "relock_timeout", "window", "violations", "done", "calfail", "acquire",
                                  "preset", "drop", "search", "far"):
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


def holdover(found, target, span=HOLD_SPAN_US * 1e-6):
    """Largest signed error in percent of the 100 ns window frequencies within span of the missing edge."""
    missing = first_time(found, "missing")
    if missing is None:
        raise ModelError("an outage run printed no missing edge")
    windows = [(float(a) * 1e-9, float(b)) for a, b in found.get("window", [])]
    windows = [(t, f) for t, f in windows if missing - 1e-12 <= t < missing + span - 1e-12]
    if len(windows) < round(span / 100e-9) - 1:
        raise ModelError(f"{len(windows)} holdover windows, {round(span / 100e-9)} expected")
    errors = [100 * (f / target - 1) for _, f in windows]
    return max(errors, key=abs)


def preset_delay(found):
    """Seconds from the first missing edge to the rise of the hold preset, or None if it did not rise."""
    missing = first_time(found, "missing")
    if missing is None:
        raise ModelError("an outage run printed no missing edge")
    rises = [float(fields[0]) * 1e-9 for fields in found.get("preset", [])]
    rises = [t for t in rises if t >= missing]
    return rises[0] - missing if rises else None


def edges(lines, name):
    """Times in seconds of the lines that start with name."""
    prefix = name + " "
    try:
        return numpy.array([float(line.split()[1]) * 1e-9 for line in lines if line.startswith(prefix)])
    except (IndexError, ValueError):
        raise ModelError(f"a {name} line does not hold a time") from None


def paired_tail(reference, divider):
    """The reference edges from which every one to the end has exactly one divider edge within half a period."""
    reference = numpy.asarray(reference, dtype=float)
    divider = numpy.asarray(divider, dtype=float)
    if reference.size < 2:
        raise ModelError("fewer than two reference edges")
    half = float(numpy.median(numpy.diff(reference))) / 2
    found = numpy.searchsorted(divider, reference + half) - numpy.searchsorted(divider, reference - half)
    unpaired = numpy.nonzero(found != 1)[0]
    return reference[unpaired[-1] + 1:] if unpaired.size else reference


def relock_settle(reference, divider, oscillator, ratio, back, bound=RELOCK_BOUND, settled=SETTLED_CYCLES):
    """Seconds from back until the output's phase error stays within bound of its settled value.

    The error is the detector's less the modulator's quantisation
    (measure.output_errors), and the settled value its mean over the last
    settled reference cycles. Reference edges without exactly one divider
    edge within half a period count as unsettled. Returns (seconds, settled
    value, cycles used).
    """
    reference = numpy.asarray(reference, dtype=float)
    reference = reference[reference >= back - 1e-12]
    if reference.size < 2:
        raise ModelError("fewer than two reference edges after the return")
    period = float(numpy.median(numpy.diff(reference)))
    last = max(numpy.max(divider, initial=0.0), numpy.max(oscillator, initial=0.0))
    reference = reference[reference + period <= last]
    tail = paired_tail(reference, divider)
    if tail.size < settled + 2:
        raise ModelError(f"{tail.size} paired reference edges after the return, {settled + 2} needed")
    try:
        _, corrected = measure.output_errors(tail, divider, oscillator, ratio)
        value = float(numpy.mean(corrected[-settled:]))
        since = measure.settle_time(tail, corrected, bound, value)
    except measure.MeasureError as problem:
        raise ModelError(f"output phase error after the return: {problem}") from None
    return since - back, value, tail.size


def ripple_record(lines):
    """Times and vctrl of the ripple lines of a run."""
    rows = [line.split()[1:] for line in lines if line.startswith("ripple ")]
    try:
        table = numpy.array(rows, dtype=float)
    except ValueError:
        raise ModelError("a ripple line does not hold a time and a voltage") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 2:
        raise ModelError(f"{len(rows)} ripple samples")
    return table[:, 0] * 1e-9, table[:, 1]


class Run:
    """One run of the model testbench and what it printed."""

    def __init__(self, name, nint, frac, outage=0.0, code=None, ripple=False, ramp=False):
        self.name, self.nint, self.frac, self.outage, self.code, self.ripple = name, nint, frac, outage, code, ripple
        self.ramp = ramp
        self.ratio = nint + frac / 65536
        self.lines, self.errors, self.found = [], [], {}

    def length_us(self):
        return 2 * RAMP_US + RAMP_DWELL_US if self.ramp else self.outage

    def arguments(self, temp):
        if self.ramp:
            temp = RAMP_TEMPS[0]
        result = [f"+nint={self.nint}", f"+frac={self.frac}", f"+temp={temp}", f"+lock_timeout_us={LOCK_TIMEOUT_US}"]
        if self.ramp:
            result += [f"+temp_to={RAMP_TEMPS[1]}", f"+ramp_us={RAMP_US}", f"+ramp_step_c={RAMP_STEP_C}",
                       f"+dwell_us={RAMP_DWELL_US}", f"+outage_us={RAMP_OUTAGE_US}",
                       f"+relock_timeout_us={RELOCK_TIMEOUT_US}", f"+holdover_us={HOLD_SPAN_US}"]
        elif self.outage:
            result += [f"+outage_us={self.outage}", f"+relock_timeout_us={RELOCK_TIMEOUT_US}",
                       f"+after_relock_us={AFTER_RELOCK_US}", f"+holdover_us={HOLD_SPAN_US}"]
        if self.code is not None:
            result.append(f"+pump_code={self.code}")
        if self.ripple:
            result += [f"+ripple_cycles={RIPPLE_CYCLES}", f"+ripple_step_ns={RIPPLE_STEP_NS}",
                       f"+ripple_after_us={RIPPLE_AFTER_US}"]
        return result


def runs(spur):
    """The runs of the model bench; spur is (nint, frac, code) of the ripple run."""
    result = [Run(name, nint, frac) for name, nint, frac in COLD_STARTS]
    for label, nint, frac in RELOCK_RATIOS:
        for length, outage in OUTAGE_LENGTHS:
            result.append(Run(f"relock_{label}_{length}", nint, frac, outage))
    result.append(Run(FLOOR_RUN[0], FLOOR_RUN[1], FLOOR_RUN[2], FLOOR_RUN[3]))
    nint, frac, code = spur
    result.append(Run("spur", nint, frac, code=code, ripple=True))
    for label, nint, frac in RAMP_RATIOS:
        result.append(Run(f"ramp_{label}", nint, frac, ramp=True))
    return result


class Scenarios:
    """Cold starts, reference outages and the ripple run of the model around the logic."""

    def __init__(self, work, params, p, log, spur):
        self.work = Path(work)
        self.log = log
        self.p = p
        self.cpu = []
        vvp = build(self.work, params, "quiltra_model_tb", [RNM / "quiltra_model_tb.sv"], True)
        self.runs = runs(spur)
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            # The longest outages go first, so the pool ends together
            order = sorted(self.runs, key=lambda item: -item.length_us())
            seconds = {item.name: [] for item in order}
            futures = [pool.submit(run, vvp, item.arguments(p["temp"]), self.work / f"model_{item.name}.log",
                                   seconds[item.name]) for item in order]
            for item, future in zip(order, futures):
                item.lines, item.errors = future.result()
                item.found = events(item.lines)
        self.cpu = [sum(seconds[item.name]) for item in order]
        log("model run CPU: " + ", ".join(f"{item.name} {sum(seconds[item.name]):.0f} s" for item in order))

    def loaded(self):
        """(run, band, code) that the logic loaded for acquisition in each run."""
        result = []
        for item in self.runs:
            if item.ramp:
                continue
            if "acquire" not in item.found:
                raise ModelError(f"{item.name}: the logic never reached acquisition")
            fields = item.found["acquire"][0]
            try:
                band, code = int(fields[fields.index("band") + 1]), int(fields[fields.index("trim") + 1])
            except (ValueError, IndexError):
                raise ModelError(f"{item.name}: acquire line {' '.join(fields)} not read") from None
            result.append((item, band, code))
        return result

    def figures(self, kv_at):
        """The scenario rows; kv_at(band, ratio) gives the oscillator's gain at the lock point."""
        results = {}
        failures = []
        for item in self.runs:
            found = item.found
            count = int(found.get("violations", [["-1"]])[0][0])
            if count != 0 or item.errors or "done" not in found and "timeout" not in found:
                failures.append(f"model run {item.name}: {count} assertion failures, {len(item.errors)} errors")
            if "calfail" in found:
                self.log(f"{item.name}: calibration failed at {float(found['calfail'][0][0]) / 1e3:.3f} us")

        # Cold starts, the forced pump code aside
        times = []
        for item in self.runs:
            if item.code is not None or item.ramp:
                continue
            value = lock_time(item.found)
            if value is None:
                self.log(f"{item.name}: no lock within {LOCK_TIMEOUT_US} us, the figure takes the run's length")
                value = LOCK_TIMEOUT_US * 1e-6
            else:
                fields = item.found["locked"][0]
                self.log(f"{item.name}: locked after {value * 1e6:.3f} us, band {fields[2]}, code {fields[4]}")
            times.append(value)
        results["lock_time_us"] = max(times) * 1e6

        # Outages
        flags, drifts, relocks = [], [], []
        for item in self.runs:
            if not item.outage or item.ramp:
                continue
            found = item.found
            if lock_time(found) is None:
                raise ModelError(f"{item.name}: the loop never locked before the outage")
            flag = flag_periods(found)
            flagged = relock_time(found)
            if flagged is None:
                self.log(f"{item.name}: flag after {flag:.3f} periods; no relock within {RELOCK_TIMEOUT_US} us, "
                         f"the figure takes that time")
                relocks.append(RELOCK_TIMEOUT_US * 1e-6)
            else:
                back = first_time(found, "return")
                try:
                    settled, value, cycles = relock_settle(edges(item.lines, "ref"), edges(item.lines, "div"),
                                                           edges(item.lines, "osc"), item.ratio, back)
                    self.log(f"{item.name}: flag after {flag:.3f} periods; from the return, lock flag after "
                             f"{flagged * 1e6:.3f} us, output phase within {RELOCK_BOUND * 1e12:.0f} ps of its "
                             f"settled {value * 1e12:.1f} ps after {settled * 1e6:.3f} us ({cycles} paired cycles)")
                    relocks.append(max(flagged, settled))
                except ModelError as problem:
                    failures.append(f"{item.name}: {problem}")
            if item.outage >= HOLD_SPAN_US:
                flags.append(flag)
                drift = holdover(found, item.ratio * F_REF)
                drifts.append(drift)
                delay = preset_delay(found)
                if delay is None:
                    self.log(f"{item.name}: holdover {drift:+.3f} %, the vmid preset did not rise")
                else:
                    self.log(f"{item.name}: holdover {drift:+.3f} %, vmid preset {delay * 1e6:.3f} us after the "
                             f"first missing edge")
                    if delay < HOLD_SPAN_US * 1e-6:
                        failures.append(f"{item.name}: the vmid preset rose {delay * 1e6:.3f} us after the first "
                                        f"missing edge, inside {HOLD_SPAN_US:.0f} us")
        if not flags or not relocks:
            raise ModelError("no outage run to judge, or none whose relock was measured")
        results["ref_loss_flag_periods"] = max(flags)
        results["holdover_drift_pct"] = max(drifts, key=abs)
        results["relock_us"] = max(relocks) * 1e6

        # Reference spur
        (item,) = [item for item in self.runs if item.ripple]
        if lock_time(item.found) is None:
            failures.append(f"{item.name}: no lock, so no ripple")
        else:
            time, voltage = ripple_record(item.lines)
            fields = item.found["locked"][0]
            band = int(fields[2])
            try:
                amplitude = measure.ripple_amplitude(time, voltage, 1 / F_REF, RIPPLE_CYCLES)
                kv = kv_at(band, item.ratio)
                results["ref_spur_dbc"] = float(measure.spur_dbc(kv, amplitude, F_REF))
                self.log(f"spur: ratio {item.ratio:.6f} ({item.nint} + {item.frac}/65536), band {band}, code "
                         f"{item.code}, {RIPPLE_CYCLES} cycles from {time[0] * 1e6:.3f} us, vctrl ripple "
                         f"{amplitude * 1e6:.3f} uV at the reference, gain {kv / 1e6:.1f} MHz/V")
            except measure.MeasureError as problem:
                failures.append(f"{item.name}: {problem}")
        return results, failures


    def ramps(self):
        """Lock losses, holdover and far-end states of the temperature ramps.

        Returns (losses, holdover in percent, far ends, failures). A loss is
        a fall of the lock flag or an entry into SEARCH after the first
        lock, outside the span from the outage's first missing edge to its
        relock; an outage that does not relock counts as one. Far ends are
        dicts of the run, the way ("up" or "down") and the printed state.
        """
        losses, drifts, far, failures = 0, [], [], []
        for item in [item for item in self.runs if item.ramp]:
            found = item.found
            if lock_time(found) is None:
                failures.append(f"{item.name}: no lock at {RAMP_TEMPS[0]:g} C before the ramp")
                continue
            missing = first_time(found, "missing")
            back = first_time(found, "relocked")
            if missing is None:
                failures.append(f"{item.name}: no outage in the ramp")
                continue
            end = back if back is not None else float("inf")
            times = [float(fields[0]) * 1e-9 for name in ("drop", "search") for fields in found.get(name, [])]
            counted = [time for time in times if not missing - 1e-12 <= time <= end]
            losses += len(counted) + (back is None)
            drift = holdover(found, item.ratio * F_REF)
            drifts.append(drift)
            self.log(f"{item.name}: {len(counted)} lock losses over the ramps, outage in the middle of the way "
                     f"up " + (f"relocked {(back - missing) * 1e6:.3f} us after its first missing edge"
                               if back is not None else "not relocked") + f", holdover {drift:+.3f} %")
            ends = found.get("far", [])
            if len(ends) != 2:
                failures.append(f"{item.name}: {len(ends)} far-end lines, 2 expected")
                continue
            for way, fields in zip(("up", "down"), ends):
                try:
                    state = dict(zip(fields[1::2], fields[2::2]))
                    far.append({"run": item, "way": way, "temp": float(state["temp"]), "band": int(state["band"]),
                                "trim": int(state["trim"]), "vctrl": float(state["vctrl"]),
                                "gain": float(state["gain"]), "trk": float(state["trk"]),
                                "locked": int(state["locked"]), "state": int(state["state"])})
                except (KeyError, ValueError):
                    failures.append(f"{item.name}: far-end line {' '.join(fields)} not read")
        if not drifts:
            raise ModelError("no temperature ramp to judge")
        return losses, max(drifts, key=abs), far, failures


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

