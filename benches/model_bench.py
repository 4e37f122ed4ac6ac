#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py    block fit and loop figures of the real-number model
# ------------------------------------------------------------------------------
"""The `model` bench.

Run by signoff at one corner. Measures every analog block on its
transistors through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, fits the
real-number model, writes its parameter file to the run folder, runs the
model around the logic in Icarus and prints the model rows as
`name = number`. Exits non-zero when any simulation or fit fails.

The oscillator decks at three temperatures and the divider search take
most of the bench's CPU, so their figures are recorded for each corner in
model/characterisation/ and read from there. The bench regenerates those
decks from the record and fails when a deck, a cell they reach or the
corner's header differs from the record's. QUILTRA_MODEL_CHARACTERISE=1
runs the decks and writes the record instead (make model-characterise).

`model_bench.py --design RUN_FOLDER` writes model/rnm/params_design.svh
from the params_fit.json of a tt run instead.
"""

import hashlib
import json
import math
import os
import re
import resource
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
import rnm_sim  # noqa: E402

BANDS = range(16)
# Oscillator decks, each run from its slowest band, whose frequency sizes the
# first run of the next
VCO_GROUPS = ((15, 14, 13, 12), (11, 10, 9, 8), (7, 6, 5, 4), (3, 2, 1, 0))
FASTEST = VCO_GROUPS[-1]    # band 0, whose top sizes the divider search
DIV_MODULUS = 5             # the CML cell swallows one period in every count
DIV_SEARCH = (1.0, 1.8)     # times the oscillator's highest frequency
DIV_GRID   = 64             # steps of the span, so the last step is 1.25 % of the top
T_OSC_MISS = 1.25e-9        # oscillator period of the miss delay run (0.8 GHz)
TRK_TARGET = 1.0e9          # Hz, middle of the output range, picks the tracking gain's band
PRESET_RELEASE = 50e-9
PRESET_STOP = 100e-6
BIAS_ENABLE = 10e-9
BIAS_STOP = 3e-6
COMPLIANCE = (0.5, 0.35, 0.25, 0.18, 0.12, 0.08, 0.05, 0.025, 0.0)  # V from the rail
ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "model/rnm/params_design.svh"
RECORDS = ROOT / "model/characterisation"
CHARACTERISE = "QUILTRA_MODEL_CHARACTERISE"
# In the oscillator decks the filter only carries the held vctrl_cp to the
# ring, which it passes unchanged at DC, and the bench fits the filter from
# its own deck, so a change of the filter keeps the record.
UNRECORDED = {"loop_filter"}

# Analog area estimate
# Each device's drawn area is grown by its diffusion, contact and spacing
# rules, and the sum by a routing factor; kit standard cells count alike.
MOS_GROW_W  = 0.6           # um added to the width
MOS_GROW_L  = 1.0           # um added to the length, for source and drain
CAP_GROW    = 1.0           # um added to each side of a MIM capacitor
RES_PITCH   = 2.0           # um of width taken by one poly resistor stripe
RES_GROW_L  = 2.0           # um of contact heads
ROUTING     = 1.5


def log(message):
    print(f"# {message}", flush=True)


# ------------------------------------------------------------------------------
# Block measurements
# ------------------------------------------------------------------------------

def window(vdd):
    return [share * vdd for share in fit.WIN_SHARES]


def band_guess(band):
    """A rough upper frequency of a band, only to set the time step."""
    return 2.3e9 * math.exp(-0.098 * band)


def runnable():
    """Processes running or ready to run on the machine, this one's reader aside."""
    fields = Path("/proc/loadavg").read_text().split()
    return int(fields[3].split("/")[0]) - 1


class Slots:
    """At most a given number of decks at once, the lowest priority number first.

    A deck beyond the first starts only while the machine has an idle core,
    so that the bench takes every core when it runs alone and one when CI's
    queue fills the machine.
    """

    def __init__(self, size, cores=os.cpu_count()):
        self.free = size
        self.size = size
        self.cores = cores
        self.waiting = []
        self.lock = threading.Condition()

    def busy(self):
        return self.free < self.size and runnable() >= self.cores

    def run(self, priority, work, *arguments):
        ticket = (priority, time.monotonic(), threading.get_ident())
        with self.lock:
            self.waiting.append(ticket)
            while self.free == 0 or min(self.waiting) != ticket or self.busy():
                self.lock.wait(timeout=IDLE_POLL)
            self.waiting.remove(ticket)
            self.free -= 1
        try:
            return work(*arguments)
        finally:
            with self.lock:
                self.free += 1
                self.lock.notify_all()


IDLE_POLL = 1.0                 # s between looks for an idle core
SLOTS = Slots(int(os.environ.get("QUILTRA_MODEL_JOBS", os.cpu_count())))

# Deck priorities
FIRST, DIVIDER, LATER, SMALL = 0, 1, 2, 3


RUN_TEXTS = {}


def run_deck(corner, name, text, priority=SMALL):
    if recorded_deck(name):
        RUN_TEXTS[name] = text
    return SLOTS.run(priority, blocks.run_deck, corner.work, name, text)


def recorded_deck(name):
    return name.startswith("vco") or name.startswith("divider_")


def finished(value):
    """A future that already holds value."""
    future = Future()
    future.set_result(value)
    return future


def oscillator_deck(corner, group, volts, label="", header=None, own=None):
    """Name and text of group's oscillator deck; at another header, sized by the corner's own figures."""
    expected = None if own is None else {band: need_band(own, band, len(volts)) for band in group}
    return (f"vco{label}_g{group[0]}",
            blocks.vco_deck(corner, {band: band_guess(band) for band in group}, volts, header, expected))


def measure_blocks(corner, record=None):
    """Every block deck and the divider search, as many decks at a time as SLOTS allows.

    The decks at the other temperatures are sized by the corner's own
    oscillator figures, so each starts when its group at the corner is done,
    and the divider search starts once every band at the corner and the bias
    are measured. With a record, the oscillator decks and the divider search
    are taken from it and not run. Returns figures, CPU seconds of the block
    decks and of the divider search, the other temperature, the filter roles
    and the figures of each oscillator deck.
    """
    volts = window(corner.vdd)
    temp_other = corner.temp + 40 if corner.temp <= 85 else corner.temp - 40
    header_other = corner.header_at(temp_other)
    roles = blocks.filter_devices(corner)
    ends = []
    for end, label in zip(fit.TEMP_ENDS, ("cold", "hot")):
        if end != corner.temp:
            ends.append((label, corner.header_at(end)))
    small = {
        "bias": blocks.bias_deck(corner, BIAS_ENABLE, BIAS_STOP),
        "filter": blocks.filter_deck(corner, roles),
        "pump": blocks.pump_deck(corner, volts[1], compliance=COMPLIANCE),
        "pump_other": blocks.pump_deck(corner, volts[1], header_other, codes=False),
        "detector": blocks.detector_deck(corner, T_OSC_MISS),
        "offset": blocks.offset_deck(corner, list(range(16)), volts[1]),
        "preset": blocks.preset_deck(corner, PRESET_RELEASE, PRESET_STOP),
    }

    def other_temperature(group, label, header):
        own, _ = corner_runs[group].result()
        return run_deck(corner, *oscillator_deck(corner, group, volts, label, header, own), LATER)

    def divider_search():
        # The search starts from the fastest group, and runs again in the
        # unlikely case that another group holds a higher frequency
        bias, _ = small_runs["bias"].result()
        currents = dict(zip(CURRENTS, blocks.need(bias, *CURRENTS)))
        own, _ = corner_runs[FASTEST].result()
        levels = tuple(blocks.need(blocks.band_figures(own, 0), "l2", "h2"))
        guess = max(max(need_band(own, band, len(volts))) for band in FASTEST)
        found, seconds = divider_fmax(corner, currents, guess, levels)
        top = max(max(need_band(future.result()[0], band, len(volts)))
                  for group, future in corner_runs.items() for band in group)
        if top > guess:
            log(f"divider search again from {top / 1e9:.4f} GHz, above band 0's {guess / 1e9:.4f} GHz")
            found, more = divider_fmax(corner, currents, top, levels)
            seconds += more
        return found, seconds

    def tracking():
        # A point above the deck's time-step frequency runs the deck again
        # with the step set by that point
        middles = {}
        for group, future in corner_runs.items():
            own, _ = future.result()
            middles.update({band: need_band(own, band, len(volts))[1] for band in group})
        band = track_band(middles)
        levels = fit.tracking_levels(corner.vdd, volts[1])
        deck = blocks.track_deck(corner, band, levels, volts[1], middles[band])
        figures, cpu = run_deck(corner, "track", deck, LATER)
        top = max(need_band(figures, band, len(levels)))
        if top > blocks.TRK_F_TOP * middles[band]:
            log(f"tracking deck again, band {band} reached {top / middles[band]:.3f} of its frequency at vmid")
            deck = blocks.track_deck(corner, band, levels, volts[1], middles[band], 1.05 * top)
            figures, more = run_deck(corner, "track_again", deck, LATER)
            cpu += more
        return figures, cpu

    with ThreadPoolExecutor(max_workers=len(VCO_GROUPS) * (1 + len(ends)) + len(small) + 2) as pool:
        if record is None:
            corner_runs = {group: pool.submit(run_deck, corner, *oscillator_deck(corner, group, volts), FIRST)
                           for group in sorted(VCO_GROUPS, key=lambda group: group != FASTEST)}
            later_runs = {f"vco{label}_g{group[0]}": pool.submit(other_temperature, group, label, header)
                          for label, header in ends for group in VCO_GROUPS}
        else:
            corner_runs = {group: finished((record["figures"][f"vco_g{group[0]}"], 0.0)) for group in VCO_GROUPS}
            later_runs = {f"vco{label}_g{group[0]}": finished((record["figures"][f"vco{label}_g{group[0]}"], 0.0))
                          for label, _ in ends for group in VCO_GROUPS}
        # The bias goes first among the small decks, because the divider search waits for its currents
        small_runs = {name: pool.submit(run_deck, corner, name, text, FIRST if name == "bias" else SMALL)
                      for name, text in small.items()}
        if record is None:
            divider = pool.submit(divider_search)
        else:
            divider = finished((record["divider"]["fmax"], 0.0))
        track = pool.submit(tracking)
        results = {f"vco_g{group[0]}": future.result() for group, future in corner_runs.items()}
        results.update({name: future.result() for name, future in later_runs.items()})
        results.update({name: future.result() for name, future in small_runs.items()})
        results["track"] = track.result()
        div_fmax, div_cpu = divider.result()

    cpu = sum(value[1] for value in results.values())
    parts = {}
    for name, value in results.items():
        group = name.split("_")[0]
        parts[group] = parts.get(group, 0.0) + value[1]
    log("block deck CPU: " + ", ".join(f"{group} {seconds:.0f} s" for group, seconds in parts.items()))
    if record is None:
        DIVIDER_INPUTS.update(currents=dict(zip(CURRENTS, blocks.need(results["bias"][0], *CURRENTS))),
                              levels=list(blocks.need(blocks.band_figures(results[f"vco_g{FASTEST[0]}"][0], 0), "l2", "h2")))
    figures = {name: value[0] for name, value in results.items() if not name.startswith("vco")}
    for prefix in ("vco", "vcocold", "vcohot"):
        for group in VCO_GROUPS:
            if f"{prefix}_g{group[0]}" not in results:
                continue
            for band in group:
                figures[f"{prefix}_b{band}"] = blocks.band_figures(results[f"{prefix}_g{group[0]}"][0], band)
    oscillators = {name: value[0] for name, value in results.items() if name.startswith("vco")}
    return figures, cpu, (div_fmax, div_cpu), temp_other, roles, oscillators


CURRENTS = ("ib_cp", "ib_cml", "ib_c2c1", "ib_c2c2", "ib_vco")


def track_band(middles):
    """The band whose frequency at vmid lies nearest TRK_TARGET, from {band: frequency}."""
    return min(sorted(middles), key=lambda band: abs(middles[band] - TRK_TARGET))


def need_band(figures, band, points):
    """The frequencies of one band of an oscillator deck at each point."""
    return blocks.need(blocks.band_figures(figures, band), *[f"f{index}" for index in range(points)])


DIVIDER_INPUTS = {"frequencies": []}


def divider_run(corner, frequency, currents, levels=None):
    """Name, text and waveform file of the divider deck at frequency."""
    name = f"divider_{frequency / 1e6:.0f}"
    record = corner.work / f"{name}.txt"
    return name, blocks.divider_deck(corner, frequency, DIV_MODULUS, currents, record, levels), record


def divider_works(corner, frequency, currents, levels=None):
    """True when every divider period in the run counts the modulus."""
    DIVIDER_INPUTS["frequencies"].append(frequency)
    name, text, record = divider_run(corner, frequency, currents, levels)
    if record.exists():
        record.unlink()
    _, cpu = run_deck(corner, name, text, DIVIDER)
    waves = measure.read_columns(record, ["div"])
    settle = blocks.DIV_RELEASE + blocks.DIV_SETTLE * DIV_MODULUS / frequency
    return count_ok(waves["time"], waves["div"], corner.vdd / 2, frequency, DIV_MODULUS, settle,
                    blocks.DIV_COUNT - 1), cpu


def count_ok(time, voltage, threshold, frequency, modulus, settle=10e-9, least=10):
    """Every divider period after settle is modulus input periods, within half a period."""
    edges = measure.rising_edges(time, voltage, threshold)
    edges = edges[edges > settle]
    if edges.size < least + 1:
        return False
    counts = numpy.diff(edges) * frequency
    return bool(numpy.all(numpy.abs(counts - modulus) < 0.5))


def divider_fmax(corner, currents, f_high=2.0e9, levels=None):
    """Highest input frequency at which the divider counts, on a grid of DIV_GRID steps by halving.

    The search spans DIV_SEARCH times f_high, the oscillator's highest
    frequency at the corner when it is known, and the input swings between
    levels, the oscillator's own at that frequency when they are known. The
    top of the span is taken to miscount and the bottom to count, and the
    bottom is run only when no point above it counts.
    """
    low, high = DIV_SEARCH[0] * f_high, DIV_SEARCH[1] * f_high
    passing, failing = 0, DIV_GRID
    cpu = 0.0
    tried = []
    while failing - passing > 1:
        middle = (passing + failing) // 2
        tried.append(middle)
        frequency = low + (high - low) * middle / DIV_GRID
        works, seconds = divider_works(corner, frequency, currents, levels)
        cpu += seconds
        log(f"divider {frequency / 1e9:.3f} GHz {'counts' if works else 'miscounts'}")
        if works:
            passing = middle
        else:
            failing = middle
    # Halving never runs below a pass, so the bottom and the quarters of the
    # span under the answer are run as well, to catch a divider that counts
    # fast but miscounts slower
    checked = sorted({0} | {point for point in (DIV_GRID // 4, DIV_GRID // 2, 3 * DIV_GRID // 4)
                            if point < passing} - set(tried))
    for point in checked:
        frequency = low + (high - low) * point / DIV_GRID
        works, seconds = divider_works(corner, frequency, currents, levels)
        cpu += seconds
        log(f"divider {frequency / 1e9:.3f} GHz {'counts' if works else 'miscounts'}")
        if not works and passing > 0:
            raise blocks.BlockError(f"divider miscounts at {frequency / 1e9:.3f} GHz below a passing "
                                    f"{(low + (high - low) * passing / DIV_GRID) / 1e9:.3f} GHz")
        if not works:
            raise blocks.BlockError(f"divider miscounts at {low / 1e9:.3f} GHz")
    return low + (high - low) * passing / DIV_GRID, cpu


# ------------------------------------------------------------------------------
# Record of the oscillator and divider decks
# ------------------------------------------------------------------------------

def record_path(corner):
    return RECORDS / f"{corner.name}.json"


def normalised(text, corner):
    """text with the run folder, the project and the kit written as names, so that runs compare."""
    for path, name in ((corner.work, "{run}"), (ROOT, "{project}"),
                       (Path(os.environ.get("PDK_ROOT", "/opt/pdk")), "{pdk}")):
        text = text.replace(str(path), name)
    return text


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def instance_cells(lines):
    """Subcircuit names of the instance lines among lines."""
    names = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX":
            names.append([word for word in words[1:] if "=" not in word][-1])
    return names


def subcircuits(library):
    """{name: body lines} of every subcircuit in library, comments and continuations folded."""
    found = {}
    body = None
    for line in re.sub(r"\n\+", " ", library).splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            name, body = words[1], []
        elif words[0].lower() == ".ends" and body is not None:
            found.setdefault(name, body)
            body = None
        elif body is not None:
            body.append(line)
    return found


def reached_cells(deck, library):
    """{cell: body} of every subcircuit of library ({name: body}) that deck reaches, UNRECORDED left out."""
    found = {}
    waiting = instance_cells(re.sub(r"\n\+", " ", deck).splitlines())
    while waiting:
        name = waiting.pop()
        if name in found or name in UNRECORDED or name not in library:
            continue
        found[name] = library[name]
        waiting += instance_cells(found[name])
    return found


def record_inputs(corner, decks):
    """Digests of the decks {name: text}, of the cells they reach and of the corner's header."""
    library = subcircuits(corner.text + "\n" + blocks.DIVIDER_LEVEL.read_text())
    cells = {}
    for text in decks.values():
        cells.update(reached_cells(text, library))
    return {"header": digest(normalised(corner.header.read_text(), corner)),
            "decks": {name: digest(normalised(text, corner)) for name, text in sorted(decks.items())},
            "cells": {name: digest("\n".join(body)) for name, body in sorted(cells.items())}}


def recorded_decks(corner, record):
    """The oscillator and divider decks that made the record, as this code and netlist write them."""
    volts = window(corner.vdd)
    decks = dict(oscillator_deck(corner, group, volts) for group in VCO_GROUPS)
    for end, label in zip(fit.TEMP_ENDS, ("cold", "hot")):
        if end != corner.temp:
            decks.update(oscillator_deck(corner, group, volts, label, corner.header_at(end),
                                         record["figures"][f"vco_g{group[0]}"]) for group in VCO_GROUPS)
    inputs = record["divider"]
    for frequency in inputs["frequencies"]:
        name, text, _ = divider_run(corner, frequency, inputs["currents"], tuple(inputs["levels"]))
        decks[name] = text
    return decks


def read_record(corner):
    """The corner's record, after checking it against the decks, cells and header of this run."""
    path = record_path(corner)
    try:
        record = json.loads(path.read_text())
        decks = recorded_decks(corner, record)
        inputs = record["inputs"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise blocks.BlockError(f"cannot read {path.relative_to(ROOT)}: {error!r}; run make model-characterise") \
            from None
    now = record_inputs(corner, decks)
    stale = ["header"] if inputs.get("header") != now["header"] else []
    for part in ("decks", "cells"):
        was = inputs.get(part, {})
        stale += [f"{part[:-1]} {name}" for name in sorted(set(was) | set(now[part]))
                  if was.get(name) != now[part].get(name)]
    if stale:
        raise blocks.BlockError(f"{path.relative_to(ROOT)} was made from another {', '.join(stale[:6])}"
                                f"{' and more' if len(stale) > 6 else ''}; run make model-characterise")
    log(f"oscillator and divider figures from {path.relative_to(ROOT)}, whose decks, cells and header match")
    return record


def write_record(corner, figures, div_fmax, cpu):
    """Write the corner's record from a run of the decks, once its decks regenerate as run."""
    record = {
        "about": "Generated by benches/model_bench.py with QUILTRA_MODEL_CHARACTERISE=1 (make "
                 "model-characterise): oscillator and divider figures of the model bench at this corner. "
                 "Do not edit.",
        "corner": corner.name,
        "figures": {name: values for name, values in sorted(figures.items()) if name.startswith("vco")},
        "divider": {"fmax": div_fmax, "frequencies": DIVIDER_INPUTS["frequencies"],
                    "currents": DIVIDER_INPUTS["currents"], "levels": DIVIDER_INPUTS["levels"]},
        "cpu_s": round(cpu),
    }
    regenerated = recorded_decks(corner, record)
    run = {name: normalised(text, corner) for name, text in RUN_TEXTS.items()}
    if {name: normalised(text, corner) for name, text in regenerated.items()} != run:
        raise blocks.BlockError("the recorded decks do not regenerate as they ran")
    record["inputs"] = record_inputs(corner, RUN_TEXTS)
    RECORDS.mkdir(parents=True, exist_ok=True)
    record_path(corner).write_text(json.dumps(record, indent=1) + "\n")
    log(f"wrote {record_path(corner).relative_to(ROOT)}")


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit_parameters(corner, figures, temp_other, roles):
    """Model parameters from the block figures."""
    need = blocks.need
    volts = window(corner.vdd)
    p = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp}

    # oscillator: figures are at vwin_lo, vmid, vwin_hi in that order, at the
    # corner and at the ends of the temperature range
    for key, prefix, at in (("vco", "vco", corner.temp), ("vco_cold", "vcocold", fit.TEMP_ENDS[0]),
                            ("vco_hot", "vcohot", fit.TEMP_ENDS[1])):
        if at == corner.temp and key != "vco":
            p[key] = list(p["vco"])
            continue
        p[key] = []
        for band in BANDS:
            f_lo, f_mid, f_hi = need(figures[f"{prefix}_b{band}"], "f0", "f1", "f2")
            if not f_lo < f_mid < f_hi:
                raise fit.FitError(f"band {band} at {at:g} C does not rise with vctrl: {f_lo:.4g}, {f_mid:.4g}, "
                                   f"{f_hi:.4g} Hz")
            p[key].append((f_lo, f_mid, f_hi))
    p["osc_levels"] = tuple(need(figures["vco_b0"], "l2", "h2"))
    p["window"] = volts
    p["vco_tc"] = fit.temperature_slope(p)

    # tracking gain, one band at vmid
    band = track_band({band: points[1] for band, points in enumerate(p["vco"])})
    levels = fit.tracking_levels(corner.vdd, volts[1])
    p["trk"] = fit.fit_tracking(levels, need_band(figures["track"], band, len(levels)))
    p["trk_band"] = band
    p["trk_f_mid"] = need_band(figures["track"], band, len(levels))[2]

    # pump
    pump = figures["pump"]
    p["i_up"] = need(pump, *[f"iup{c}" for c in range(16)])
    p["i_dn"] = need(pump, *[f"idn{c}" for c in range(16)])
    for code in range(16):
        if not (p["i_up"][code] > 0 and p["i_dn"][code] > 0):
            raise fit.FitError(f"pump code {code} gives up {p['i_up'][code]:.3g} A, down {p['i_dn'][code]:.3g} A")
    for side, distance_nominal in (("up", corner.vdd - volts[1]), ("dn", volts[1])):
        ends = []
        for code in blocks.COMPLIANCE_CODES:
            currents = need(pump, *[f"c{side}{code}_{k}" for k in range(len(COMPLIANCE))])
            ends.append(fit.fit_compliance(COMPLIANCE, currents, p[f"i_{side}"][code], distance_nominal))
        p[f"compliance_{side}"] = ends
        zeros = fit.per_code(ends[0][0], ends[1][0], p[f"i_{side}"])
        p[f"cp_{side}_zero"] = [corner.vdd - zero for zero in zeros] if side == "up" else zeros
        p[f"cp_{side}_knee"] = fit.per_code(ends[0][1], ends[1][1], p[f"i_{side}"])
    (p["leak"],) = need(pump, "leak")
    (leak_other,) = need(figures["pump_other"], "leak")
    ratio = leak_other / p["leak"] if p["leak"] != 0 else 0.0
    if ratio > 1.01 or 0 < ratio < 0.99:
        p["leak_double"] = (temp_other - corner.temp) * math.log(2) / math.log(ratio)
    else:
        p["leak_double"] = 1e6
    p["leak_other"] = leak_other

    # detector and pump together
    p["offset_charge"] = need(figures["offset"], *[f"q{code}" for code in range(16)])
    p["cp_offset"] = fit.pump_offsets(p["offset_charge"], p["i_up"], p["i_dn"])
    p["reset_width"], miss_delay = need(figures["detector"], "reset_width", "miss_delay")
    p["miss_edges"] = int(math.ceil(miss_delay / T_OSC_MISS))
    p["miss_delay"] = miss_delay

    # filter
    p["filter"] = dict(zip(("r1", "c1", "c2", "r3", "c3"), need(figures["filter"], "r1", "c1", "c2", "r3", "c3")))

    # preset
    v_from, v_to, settle, p["preset_offset"] = need(figures["preset"], "v_from", "v_to", "settle", "offset")
    p["preset_settle"] = settle
    p["preset_g"] = fit.fit_preset_conductance(p["filter"], v_from, v_to, settle)

    # bias
    bias = figures["bias"]
    (p["bias_start"],) = need(bias, "start")
    p["currents"] = dict(zip(("ib_cp", "ib_cml", "ib_c2c1", "ib_c2c2", "ib_vco"),
                             need(bias, "ib_cp", "ib_cml", "ib_c2c1", "ib_c2c2", "ib_vco")))
    p["window"] = volts
    return p


# ------------------------------------------------------------------------------
# Figures computed from the fit
# ------------------------------------------------------------------------------

def calibration_table(p, constants, ratios):
    """The sequencer's (band, code) outcomes at each (nint, frac), from the fitted curves."""
    trajectories = fit.trajectories_of(p, constants)
    return {ratio: fit.calibrations(p, *ratio, constants, trajectories=trajectories) for ratio in ratios}


def lock_point(p, band, ratio):
    """vctrl and the oscillator's gain where band runs at ratio, or a FitError outside the window."""
    v = fit.lock_voltage(p["window"], p["vco"][band], ratio * fit.F_REF)
    if v is None:
        raise fit.FitError(f"band {band} cannot reach {ratio:.4f} times the reference inside the window")
    return v, fit.curve_slope(p["window"], p["vco"][band], v)


def margins(p, table):
    """(label, margin, crossover) of every ratio and outcome of the calibration table."""
    cases = []
    for (nint, frac), outcomes in table.items():
        ratio = nint + frac / 65536
        for band, code in sorted(outcomes):
            v, kv = lock_point(p, band, ratio)
            icp = fit.pump_current(p, code, v)
            margin, crossing = fit.phase_margin(p["filter"], icp, kv, ratio)
            cases.append((f"ratio {ratio:.4f} band {band} code {code}", margin, crossing))
    return cases


def far_margins(p, ends):
    """(label, margin, crossover) at the far end of each ramp, with the band, code and tracking gain there.

    The oscillator's gain is the curve at the far end's temperature, times
    the tracking gain, at the vctrl that the run printed.
    """
    cases = []
    for end in ends:
        item = end["run"]
        volts = p["window"]
        points = fit.curve_at(p, end["band"], end["temp"])
        kv = end["gain"] * fit.curve_slope(volts, points, end["vctrl"])
        icp = fit.pump_current(p, end["trim"], end["vctrl"])
        try:
            margin, crossing = fit.phase_margin(p["filter"], icp, kv, item.ratio)
        except fit.FitError as problem:
            # A loop with no gain there has no margin, and the figure says so
            log(f"far end of {item.name} going {end['way']}: {problem}")
            margin, crossing = 0.0, 0.0
        label = (f"ratio {item.ratio:.4f} ramp {end['way']} at {end['temp']:g} C, band {end['band']} code "
                 f"{end['trim']}, vctrl {end['vctrl']:.3f} V, tracking gain {end['gain']:.3f}"
                 + ("" if end["locked"] else f", unlocked in state {end['state']}"))
        log(f"far end: {label}: margin {margin:.2f} deg")
        cases.append((label, margin, crossing))
    return cases


def spur_setting(p, table):
    """The ripple run's (nint, frac, code, bands).

    The code is the highest that the table loads at any ratio, and the ratio
    the fractional one that loads the highest code, the steepest gain at the
    lock point breaking ties. bands are those the calibration can pick there.
    """
    highest = max(code for outcomes in table.values() for _, code in outcomes)
    candidates = []
    for (nint, frac), outcomes in table.items():
        if frac == 0:
            continue
        for band, code in outcomes:
            _, kv = lock_point(p, band, nint + frac / 65536)
            candidates.append((code, kv, nint, frac, band))
    if not candidates:
        raise fit.FitError("no fractional ratio in the calibration table")
    _, _, nint, frac, _ = max(candidates)
    return nint, frac, highest, sorted({band for band, _ in table[(nint, frac)]})


def device_area(line):
    """Estimated layout area of one device line, um2, or None for a subcircuit instance."""
    words = line.split()
    model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
    if model is None:
        return None
    params = dict(w.split("=", 1) for w in words if "=" in w)

    def number(key, default):
        return spice_number(params.get(key, str(default)))

    multiple = number("m", 1) * number("mult", 1)
    if "fet" in model:
        fingers = number("nf", 1)
        return (number("w", 1) + MOS_GROW_W * fingers) * (number("l", 0.15) + MOS_GROW_L) * multiple
    if "cap_mim" in model:
        return (number("w", 1) + CAP_GROW) * (number("l", 1) + CAP_GROW) * multiple
    if "res" in model:
        width = 1.41 if "1p41" in model else float(params.get("w", 0.35))
        return (width + RES_PITCH) * (number("l", 1) + RES_GROW_L) * multiple
    raise fit.FitError(f"no area rule for {model}")


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    """A SPICE number with its scale suffix; the kit's cells give lengths as 650000u for 0.65 um."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?", text.strip().lower())
    if match is None:
        raise fit.FitError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def analog_area(corner):
    """Estimated area of quiltra_core in mm2, from its devices."""
    texts = corner.text + "\n" + blocks.DIVIDER_LEVEL.read_text() + "\n" + \
        (blocks.ROOT / "cells/top/quiltra_core.spice").read_text() + "\n" + \
        blocks.kit_cells(sorted(set(_kit_names(corner))))
    memo = {}

    def area(name, depth=0):
        if depth > 10:
            raise fit.FitError(f"subcircuit nesting too deep at {name}")
        if name not in memo:
            total = 0.0
            for line in blocks.subckt_body(texts, name):
                if not line[0] in "xX":
                    continue
                value = device_area(line)
                if value is None:
                    total += area(line.split()[-1] if "=" not in line.split()[-1]
                                  else [w for w in line.split() if "=" not in w][-1], depth + 1)
                else:
                    total += value
            memo[name] = total
        return memo[name]

    return area("quiltra_core") * ROUTING * 1e-6


def _kit_names(corner):
    text = blocks.DIVIDER_LEVEL.read_text() + (blocks.ROOT / "cells/top/quiltra_core.spice").read_text()
    return [name for name in re.findall(r"\bsky130_fd_sc_hd__\w+", text)
            if not re.search(rf"^\.subckt {name}\b", corner.text, flags=re.MULTILINE | re.IGNORECASE)]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    if arguments[:1] == ["--design"]:
        return write_design(arguments[1:])
    if arguments:
        print(f"error: unknown arguments {arguments}", file=sys.stderr)
        return 2
    started = time.process_time()
    try:
        corner = blocks.Corner()
    except blocks.BlockError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 2
    results = {}
    failures = []
    cpu_parts = []
    characterise = os.environ.get(CHARACTERISE) == "1"
    try:
        record = None if characterise else read_record(corner)
        figures, cpu, (div_fmax, div_cpu), temp_other, roles, oscillators = measure_blocks(corner, record)
        cpu_parts.append(("block decks (ngspice)", cpu))
        cpu_parts.append(("divider search (ngspice)", div_cpu))
        if characterise:
            write_record(corner, oscillators, div_fmax, cpu + div_cpu)
        p = fit_parameters(corner, figures, temp_other, roles)
        f_high = max(max(band) for band in p["vco"])
        p["div_fmax"] = div_fmax
    except (blocks.BlockError, fit.FitError, measure.MeasureError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    report_fit(p, corner)
    params = corner.work / "params_fit.svh"
    params.write_text(fit.params_text(p))
    (corner.work / "params_fit.json").write_text(json.dumps(p, indent=1))
    log(f"fitted parameters in {params}")

    results["divider_headroom_pct"] = 100 * (p["div_fmax"] / f_high - 1)
    results["trk_gain_per_v"] = p["trk"]["gain"]
    results["trk_g_low"] = p["trk"]["g"][0]
    results["trk_g_high"] = p["trk"]["g"][-1]
    try:
        results["area_mm2"] = analog_area(corner)
    except (fit.FitError, blocks.BlockError) as problem:
        failures.append(str(problem))

    # Calibration of every ratio, as the logic does it on the fitted curves
    try:
        constants = fit.sequencer_constants(ROOT)
        ratios = fit.ratio_grid()
        runs_ratios = [(nint, frac) for _, nint, frac in rnm_sim.COLD_STARTS + rnm_sim.RELOCK_RATIOS]
        runs_ratios.append(rnm_sim.FLOOR_RUN[1:3])
        table = calibration_table(p, constants, ratios + [r for r in runs_ratios if r not in ratios])
        cases = margins(p, {ratio: table[ratio] for ratio in ratios})
        label, margin, crossing = fit.worst_margin(cases)
        log(f"calibration over {len(ratios)} ratios from {fit.RATIO_RANGE[0]} to {fit.RATIO_RANGE[1]}: "
            f"{len(cases)} band and code outcomes, codes {min(c for o in table.values() for _, c in o)} to "
            f"{max(c for o in table.values() for _, c in o)}")
        log(f"least phase margin {margin:.2f} deg at {label}, crossover {crossing / 1e6:.3f} MHz")
        results["phase_margin_deg"] = margin
        spur = spur_setting(p, {ratio: table[ratio] for ratio in ratios})
    except fit.FitError as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1

    # Model runs around the logic
    nint, frac, code, bands = spur
    log(f"spur run at {nint} + {frac}/65536 (band {' or '.join(map(str, bands))} by the calibration), pump code "
        f"{code} forced through register 0x6, the highest that the calibration loads at any ratio")
    try:
        runs = rnm_sim.Scenarios(corner.work, params, p, log, (nint, frac, code))
        cpu_parts.append((f"{len(runs.runs)} model runs (Icarus)", sum(runs.cpu)))
        for item, band, loaded in runs.loaded():
            outcomes = fit.calibrations(p, item.nint, item.frac, constants, forced=item.code)
            if (band, loaded) not in outcomes:
                failures.append(f"{item.name}: the logic loaded band {band} code {loaded}, the calibration's "
                                f"arithmetic gives {sorted(outcomes)}")
            else:
                log(f"{item.name}: the logic loaded band {band} code {loaded}, as the calibration's arithmetic")
        figures, problems = runs.figures(lambda band, ratio: lock_point(p, band, ratio)[1])
        results.update(figures)
        failures += problems
        losses, drift, ends, problems = runs.ramps()
        failures += problems
        results["temp_lock_losses"] = losses
        results["temp_holdover_pct"] = drift
        far = far_margins(p, ends)
        label, margin, crossing = fit.worst_margin(far)
        log(f"least far-end margin {margin:.2f} deg at {label}, crossover {crossing / 1e6:.3f} MHz")
        results["temp_margin_deg"] = margin
        results["phase_margin_deg"] = min(results["phase_margin_deg"], margin)
    except (rnm_sim.ModelError, fit.FitError) as problem:
        failures.append(str(problem))

    cpu_parts.append(("bench script", time.process_time() - started))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    log("CPU: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in cpu_parts))
    log(f"CPU of every child process {children.ru_utime + children.ru_stime:.0f} s, "
        f"with the script {children.ru_utime + children.ru_stime + time.process_time() - started:.0f} s")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    for problem in failures:
        print(f"error: {problem}", file=sys.stderr)
    return 1 if failures else 0


def write_design(arguments):
    """Write the design package from a tt run's params_fit.json.

    The tracking curve stays the design's (fit.design_tracking), because the
    logic bench checks how the logic drives a tracking path that works as
    designed.
    """
    if len(arguments) != 1:
        print("usage: model_bench.py --design RUN_FOLDER", file=sys.stderr)
        return 2
    source = Path(arguments[0]) / "params_fit.json"
    try:
        p = json.loads(source.read_text())
    except (OSError, ValueError) as error:
        print(f"error: cannot read {source}: {error}", file=sys.stderr)
        return 1
    if p.get("corner") != "tt":
        print(f"error: {source} was fitted at {p.get('corner')}, and the design values are tt's", file=sys.stderr)
        return 1
    p.pop("trk", None)
    banner = ["params_design.svh    design values of the real-number model",
              "Generated by benches/model_bench.py --design from the model bench's fit at",
              "tt (params_fit.json of its run folder). Do not edit; run the bench at tt",
              "and the generator again."]
    DESIGN.write_text(fit.params_text(p, banner))
    print(f"wrote {DESIGN}")
    return 0


def report_fit(p, corner):
    log(f"corner {corner.name}: {corner.vdd} V, {corner.temp} degC")
    for band, (f_lo, f_mid, f_hi) in enumerate(p["vco"]):
        log(f"band {band:2d}: {f_lo / 1e9:.4f} {f_mid / 1e9:.4f} {f_hi / 1e9:.4f} GHz")
    for key, at in (("vco_cold", fit.TEMP_ENDS[0]), ("vco_hot", fit.TEMP_ENDS[1])):
        log(f"at {at:g} degC, shift at vmid from the fit: " + " ".join(
            f"{100 * (end[1] / fitted[1] - 1):+.1f}" for end, fitted in zip(p[key], p["vco"])) + " %")
    log(f"oscillator shift {p['vco_tc'] * 1e6:.0f} ppm/degC, mean at vmid from -40 to 125 degC")
    tracking = p["trk"]
    log(f"tracking gain in band {p['trk_band']} at vctrl = vmid: " + ", ".join(
        f"{g:.4f} at {trk:.3f} V" for trk, g in zip(tracking["trk"], tracking["g"]))
        + f"; slope {tracking['gain']:.4f} per V at vmid, where the band runs at {p['trk_f_mid'] / 1e9:.4f} GHz "
        f"({100 * (p['trk_f_mid'] / p['vco'][p['trk_band']][1] - 1):+.2f} % from its oscillator deck)")
    if not fit.tracking_works(tracking):
        shape = "falls with trk" if tracking["gain"] < -fit.TRK_LEAST else "is flat"
        log(f"the tracking gain {shape}, under {fit.TRK_LEAST} per V at vmid, so the model's tracking path cannot "
            f"hold the frequency, and Kt is set at the design's {fit.TRK_GAIN} per V")
    log(f"tracking: Kt {fit.tracking_constant(p):.4g} per s for {fit.TRK_UNITY / 1e3:.1f} kHz")
    log("pump up (uA): " + " ".join(f"{i * 1e6:.1f}" for i in p["i_up"]))
    log("pump down (uA): " + " ".join(f"{i * 1e6:.1f}" for i in p["i_dn"]))
    for side, rail in (("up", "vdda"), ("dn", "vssa")):
        log(f"pump {side} towards {rail}: " + ", ".join(
            f"code {code} zero {zero * 1e3:+.1f} mV from the rail, knee {knee * 1e3:.0f} mV"
            for code, (zero, knee) in zip(blocks.COMPLIANCE_CODES, p[f"compliance_{side}"])))
    log("offset with both edges together (fC): " + " ".join(f"{q * 1e15:.3f}" for q in p["offset_charge"]))
    log("offset as a time at the code's current (ps): " + " ".join(f"{t * 1e12:.1f}" for t in p["cp_offset"]))
    log(f"leakage {p['leak'] * 1e12:.2f} pA, {p['leak_other'] * 1e12:.2f} pA at the other temperature")
    log(f"reset width {p['reset_width'] * 1e12:.0f} ps, miss {p['miss_delay'] * 1e9:.3f} ns "
        f"({p['miss_edges']} oscillator edges)")
    f = p["filter"]
    log(f"filter R1 {f['r1'] / 1e3:.3f} k, C1 {f['c1'] * 1e12:.2f} p, C2 {f['c2'] * 1e12:.3f} p, "
        f"R3 {f['r3'] / 1e3:.3f} k, C3 {f['c3'] * 1e12:.3f} p")
    log(f"preset settles in {p['preset_settle'] * 1e9:.0f} ns, buffer {p['preset_g'] * 1e6:.2f} uS, "
        f"offset {p['preset_offset'] * 1e3:.2f} mV")
    log(f"bias starts in {p['bias_start'] * 1e9:.0f} ns, ib_cp {p['currents']['ib_cp'] * 1e6:.2f} uA")
    log(f"divider works to {p['div_fmax'] / 1e9:.3f} GHz")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
