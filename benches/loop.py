#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    closed loop of the synthesiser in ngspice
# ------------------------------------------------------------------------------
"""Closed-loop runs of the synthesiser.

Run by signoff as the `loop` bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CORNER set. The script calibrates the
band, the pump code and vctrl on the corner's own transistors, refines vctrl
by one Newton step from two frozen runs of the core, and runs the loop from
there with a phase error. At every corner the oscillator and the divider of
the settling run are behavioural, fitted at the corner in the same run, and
ten reference cycles on transistors alone, started in lock from that run's
end, follow with and without a 1 ns phase step. The whole transistor loop
(--stage transistor, or QUILTRA_LOOP_STAGE=transistor) locks, is judged over
two windows, and then takes the step itself; at tt it takes about 40
minutes of CPU, so it is a make target (make loop).

    python3 benches/loop.py [--stage NAME] [--plot PNG]
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------

F_REF        = 100e6       # reference, Hz
NINT         = 11          # ratio 11.9375
FRAC         = 0xF000
RATIO        = NINT + FRAC / 65536
LADDER       = (0.444, 0.569, 0.694)   # vwin_lo, vmid, vwin_hi as shares of vdda
R1           = 6e3         # filter zero resistor, ohm
F_CROSS      = 2e6         # crossover, Hz
ICP_UNIT     = 5e-6        # pump DAC step, A
START_ERROR  = 0.10e-9     # output phase error at release, s (divider leads)
REF_BUFFER   = 0.13e-9     # delay of the reference's kit buffer at tt, taken off the source's edge, s
PHASE_STEP   = 1e-9        # phase step once locked and in the pair, s (divider leads)
SETTLE_CYCLES   = 60       # reference cycles from release to the first lock window
RESPONSE_CYCLES = 50       # reference cycles of the step response compared at tt
T_SETTLE     = 20e-9       # divider reset released, s
T_RELEASE    = 40e-9       # release of the detector's reset in a frozen run, s
T_FIRST      = 2.0e-9      # release of the detector and pump before a run's first divider edge, s
T_PRERUN     = 130e-9      # length of a frozen pre-run, s
SETTLE_RISES = 32          # oscillator rises of start-up skipped before a count, 21 to 0.1 % and half again
RING_CENTRE  = 0.575       # ring's common mode at the start, of vdd
RING_SWING   = 0.14        # first two stages either side of it, of vdd
COUNT_RISES  = 32          # least rises counted after them
VCO_HYSTERESIS = 0.05      # V below zero before an oscillator rise counts, far under the least swing
NEWTON_STEP  = 5e-3        # vctrl apart of the two pre-runs, V
DIVIDER_CYCLES = 6         # divider periods of the divider fit
SHORT_CYCLES = 10          # reference cycles of the transistor pair
PUMP_MOVED   = 2e-3        # least peak-to-peak of vctrl_cp after release, V
STEPS_CYCLE  = 50          # time steps per oscillator period, at least
PARALLEL     = int(os.environ.get("QUILTRA_LOOP_JOBS", "2"))   # ngspice processes at a time
LONGEST_RUN  = "loop_transistor"
LONGEST_NICE = -5

# Corners with a run plan: a settling run with a behavioural oscillator and
# divider fitted at the corner, then the transistor pair
CORNERS = ("tt", "ss_hot", "ff_cold")

# Behavioural stand-ins of each stage
STAGES = {
    "behavioural": {"bias_beta": "bias_beh", "pfd": "pfd_beh", "cp": "cp_beh", "vco": "vco_beh",
                    "divider": "divider_beh"},
    "pump":        {"bias_beta": "bias_beh", "vco": "vco_beh", "divider": "divider_beh"},
    "oscillator":  {"bias_beta": "bias_beh", "divider": "divider_beh"},
    "divider":     {"bias_beta": "bias_beh"},
    "settling":    {"vco": "vco_beh", "divider": "divider_beh"},
    "transistor":  {},
}

# Vectors that every loop deck writes, and the word bits of the short runs
PROBES = {
    "ref": "v(ref_in)", "div": "v(div_out)", "vco": "v(xcore.vco_p)-v(xcore.vco_n)",
    "vctrl": "v(xcore.vctrl)", "vcp": "v(xcore.vctrl_cp)", "nzero": "v(xcore.xlf.nzero)",
    "idda": "i(vvdda)", "iddd": "i(vvddd)", "iddo": "i(vvddo)", "pad": "v(pad)",
}
WORD_PROBES = {f"w{k}": f"v(w{k})" for k in range(5)}


class LoopError(Exception):
    """A run that failed or a figure that could not be measured."""


def window(vdd):
    """vwin_lo, vmid and vwin_hi of the ladder at this supply."""
    return tuple(share * vdd for share in LADDER)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def core_netlist(work, stage, fit=None):
    """Write the core with the stage's behavioural stand-ins swapped in.

    fit gives the instance parameters of a fitted stand-in, by block.
    """
    text = (ROOT / "cells/top/quiltra_core.spice").read_text()
    for block, standin in STAGES[stage].items():
        parameters = " ".join(f"{k}={v:.6g}" for k, v in ((fit or {}).get(block) or {}).items())
        replacement = f"{standin} {parameters}".rstrip()
        text, count = re.subn(rf"^([x+].*\s){block}[ \t]*$", lambda m: m.group(1) + replacement, text,
                              flags=re.MULTILINE)
        if count != 1:
            raise LoopError(f"core netlist has {count} instances of {block}")
    path = work / f"quiltra_core_{stage}.spice"
    path.write_text(text)
    return path


def build_modulator(work, stage, reset_word=None):
    """Compile the modulator RTL (and for a behavioural divider its counter).

    reset_word is the word the divider counts until the first reference
    edge, Nint unless given.
    """
    if shutil.which("iverilog") is None:
        raise LoopError("iverilog is not installed")
    sources = [ROOT / "rtl" / name for name in ("quiltra_mod.sv", "mash111.sv", "mod_encoder.sv")]
    if "divider" in STAGES[stage]:
        top, sources = "divider_beh_cosim", [ROOT / "model/beh/divider_beh_cosim.sv"] + sources
    else:
        top, sources = "quiltra_mod_cosim", [ROOT / "rtl/quiltra_mod_cosim.sv"] + sources
    options = [f"-P{top}.NINT={NINT}"]
    if reset_word is not None:
        if "divider" in STAGES[stage]:
            raise LoopError("the behavioural divider takes no reset word")
        options.append(f"-P{top}.RESET_WORD={reset_word}")
    target = work / f"{top}_{reset_word or NINT}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", top, *options, "-o", str(target)]
                            + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise LoopError(f"iverilog failed: {result.stderr.strip()}")
    return target


def modulator_pattern(work, cycles):
    """Divider counts from the first reference edge of a loop deck, and the period of the modulator's state.

    The counts are the reset word, then the modulator's words. The period is
    the first clock after which every accumulator and carry of the MASH is
    back at its reset value, or None within cycles. The modulator of the deck
    is run alone in Icarus from reset, so both are the RTL's own.
    """
    sources = [ROOT / "benches/mod_words.sv", ROOT / "rtl/quiltra_mod_cosim.sv"]
    sources += [ROOT / "rtl" / name for name in ("quiltra_mod.sv", "mash111.sv", "mod_encoder.sv")]
    target = work / "mod_words.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", "mod_words", f"-Pmod_words.NINT={NINT}", "-o", str(target)]
                           + [str(s) for s in sources], capture_output=True, text=True)
    if built.returncode != 0:
        raise LoopError(f"iverilog failed on the modulator's words: {built.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(target), f"+nint={NINT}", f"+frac={FRAC}", "+frac_en=1",
                          f"+cycles={cycles}"], capture_output=True, text=True)
    reset = re.findall(r"^reset (\d+)$", ran.stdout, flags=re.MULTILINE)
    rows = re.findall(r"^word (\d+) state ((?:\d+ ){5}\d+)$", ran.stdout, flags=re.MULTILINE)
    if ran.returncode != 0 or len(reset) != 1 or len(rows) != cycles:
        raise LoopError(f"the modulator's words run gave {len(rows)} of {cycles} words: {ran.stderr.strip()}")
    period = next((k + 1 for k, (_, state) in enumerate(rows) if not any(map(int, state.split()))), None)
    return [int(reset[0])] + [int(word) for word, _ in rows], period


def quantisation_level(work, start=SETTLE_CYCLES, length=None):
    """Mean phase that the modulator's pattern puts on the divider over the lock windows, from reset.

    A locked loop holds the detector's mean error near zero, so the output's
    phase settles this far from where the first divider edge put it. A start
    placed without it begins that much further from lock.
    """
    length = length or measure.LOCK_WINDOW * measure.LOCK_WINDOWS
    counts, _ = modulator_pattern(work, start + length)
    return float(numpy.mean(measure.quantisation(counts, RATIO, F_REF)[start:start + length]))


BENCH_CELLS = {"sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4"}
LEVELS = ("cells/top/divider.spice", "cells/top/quiltra_core.spice")


def kit_cells(work):
    """Copy the kit cells that the bench's stimulus and the levels above the leaves use.

    signoff supplies only those that the bench lists, extracted, so those
    are left out here.
    """
    names = set(BENCH_CELLS)
    for level in LEVELS:
        names |= set(re.findall(r"\bsky130_fd_sc_hd__\w+", (ROOT / level).read_text()))
    supplied = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    names = {name for name in names
             if not re.search(rf"^\.subckt {name}\b", supplied, flags=re.MULTILINE | re.IGNORECASE)}
    try:
        text = blocks.kit_cells(names)
    except blocks.BlockError as problem:
        raise LoopError(str(problem)) from None
    path = work / "bench_cells.spice"
    # Rewritten only when it changes, because a second thread's ngspice may be reading it
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path


def bit_sources(name, value):
    """A static logic bit: a level, since it has no edge to shape."""
    level = "{vdd}" if value else "0"
    return f"v{name} {name} 0 {level}\n"


def timed_bit(name, low_until=None, high_until=None):
    """A logic bit that rises at low_until or falls at high_until, through a kit buffer."""
    if low_until is not None:
        shape = f"pwl(0 0 {low_until:.6e} 0 {low_until + 50e-12:.6e} {{vdd}})"
    else:
        shape = f"pwl(0 {{vdd}} {high_until:.6e} {{vdd}} {high_until + 50e-12:.6e} 0)"
    return (f"v{name}_src {name}_src 0 {shape}\n"
            f"x{name}_buf {name}_src 0 0 vddb vddb {name} sky130_fd_sc_hd__buf_1\n")


def tracking_bits():
    """The tracking cell held from the start, with trk where centring leaves it.

    Centring ends long before lock in the sequence. Its buffer, switched off
    inside the run, kicked vmid by 6 mV at tt, and the ladder's recovery over
    about 1 us moved the ring's gain through the steering pair.
    """
    return bit_sources("trk_centre", 0) + bit_sources("trk_hold", 1)


def tracking_start(prefix):
    """The .ic term that puts the held trk at vmid's share of the ladder."""
    return f"v({prefix}trk)={{{LADDER[1]}*vdd}}"


def oscillator_edges(waves):
    """Rising zero crossings of the oscillator's differential output.

    The behavioural oscillator sits at zero until its kick, where the
    simulator's noise crosses zero every few steps, so a rise counts only
    after a swing below -VCO_HYSTERESIS.
    """
    return measure.rising_edges(waves["time"], waves["vco"], 0.0, hysteresis=VCO_HYSTERESIS)


def settled_edges(edges, least=COUNT_RISES):
    """Oscillator rises after the ring's start-up, at least least of them.

    Started from a fixed share of vdd, the ring's frequency comes within
    0.1 % of its settled value after up to 21 rises, so the first
    SETTLE_RISES are never counted.
    """
    if edges.size < SETTLE_RISES + least:
        raise LoopError(f"{edges.size} oscillator rises, {SETTLE_RISES + least} needed to count after the start-up")
    return edges[SETTLE_RISES:]


def reference_edges(first, cycles, step_at=None, step=0.0):
    """Rising edges of the reference from first, every edge from index step_at on later by step."""
    edges = first + numpy.arange(cycles) / F_REF
    if step_at is not None:
        edges[step_at:] += step
    return edges


def reference_source(edges):
    """The reference's source: a 50 ps edge at each listed rise, high for half a period."""
    points = ["0 0"]
    for edge in edges:
        points.append(f"{edge:.6e} 0 {edge + 50e-12:.6e} {{vdd}} {edge + 0.5 / F_REF:.6e} {{vdd}} "
                      f"{edge + 0.5 / F_REF + 50e-12:.6e} 0")
    return "vref_src ref_src 0 pwl(" + "\n+ ".join(points) + ")"


def loop_deck(work, record, stage, band, trim, stop, release=None, edges=None, *, vctrl,
              fit=None, gate=True, probes=None, reset_word=None):
    """The closed-loop deck.

    The loop starts with the filter's nodes at vctrl through .ic, the pump's
    preset buffer off (psel 00) and the pump frozen. vctrl is one voltage for
    every node, or the voltages of C1's node, vctrl_cp and vctrl. With
    release None the pump stays frozen and no reference runs. Otherwise the
    reference rises at each of edges and the pump is released at release.
    fit holds the fitted stand-ins' parameters, gate opens the clock gate,
    probes names the vectors written to record, and reset_word is the word
    the divider counts until the first reference edge.
    """
    if vctrl is None:
        raise LoopError("a loop deck needs its starting filter voltage")
    nodes = tuple(vctrl) if isinstance(vctrl, (tuple, list)) else (vctrl,) * 3
    if len(nodes) != 3:
        raise LoopError(f"the filter has three nodes, {len(nodes)} voltages were given")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    core = core_netlist(work, stage, fit)
    vvp = build_modulator(work, stage, reset_word)
    period = 1 / (RATIO * F_REF)
    step = period / STEPS_CYCLE
    probes = probes or PROBES
    lines = [f"* quiltra closed loop, stage {stage}",
             f".include {header}",
             f".include {netlist}",
             f".include {kit_cells(work)}"]
    if "divider" not in STAGES[stage]:
        lines.append(f".include {ROOT}/cells/top/divider.spice")
    for standin in STAGES[stage].values():
        lines.append(f".include {ROOT}/model/beh/{standin}.spice")
    lines.append(f".include {core}")
    lines.append("""
* Supplies of the core, and of the bench's own stimulus buffers
vvdda vdda 0 {vdd}
vvddd vddd 0 {vdd}
vvddo vddo 0 {vdd}
vvddb vddb 0 {vdd}
vvssa vssa 0 0
vvssd vssd 0 0
vvsso vsso 0 0
""")

    # Reference through a kit buffer
    if release is None:
        lines.append("vref_src ref_src 0 0")
    else:
        if edges is None or len(edges) == 0:
            raise LoopError("a released loop needs its reference edges")
        lines.append(reference_source(edges))
    lines.append("xref_buf ref_src 0 0 vddb vddb ref_in sky130_fd_sc_hd__buf_4")

    # Static and timed control bits
    bits = {"arm": 0, "bypass": 0, "gate_en": int(gate)}
    bits.update({f"band{k}": (band >> k) & 1 for k in range(4)})
    bits.update({f"trim{k}": (trim >> k) & 1 for k in range(4)})
    text = "".join(bit_sources(name, value) for name, value in bits.items())
    text += bit_sources("en", 1)
    text += bit_sources("psel0", 0) + bit_sources("psel1", 0)
    # The detector stays in reset until release, just before the first divider
    # edge that the reference must meet, because divider edges with no
    # reference would leave DN set and pair every later edge with the wrong one.
    text += timed_bit("rst_n", low_until=T_RELEASE if release is None else release)
    text += timed_bit("div_rst_n", low_until=T_SETTLE)
    text += tracking_bits()
    text += timed_bit("freeze", high_until=release) if release is not None else bit_sources("freeze", 1)
    lines.append(text)

    # Modulator RTL
    args = f'"{vvp}" "+nint={NINT}" "+frac={FRAC}" "+frac_en=1"'
    if "divider" in STAGES[stage]:
        divider = (fit or {}).get("divider_model", {"delay": 1e-9, "edge": 50e-12})
        lines.append(f"""
* The counter's output delay and edge are the divider's own at this corner
.model divider_beh_rtl d_cosim simulation="ivlng" delay={divider['delay']:.4e} sim_args=[{args}]
.model divider_beh_dac dac_bridge(out_low=0 out_high={{vdd}} t_rise={divider['edge']:.4e} t_fall={divider['edge']:.4e})
rbeh_ref beh_ref ref_in 1
rbeh_rst beh_rst_n rst_n 1
""")
        lines.append("".join(f"rw{k} w{k} 0 100k\n" for k in range(5)))
    else:
        lines.append(f"""
.model mod_rtl d_cosim simulation="ivlng" sim_args=[{args}]
* Thresholds are equal because a bridge input between them reads as unknown,
* and Verilog takes 0 to x and x to 1 as two rising edges.
.model mod_adc adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p)
.model mod_dac dac_bridge(out_low=0 out_high={{vdd}} out_undef=0 t_rise=100p t_fall=100p)
amod_in  [rst_n ref_in] [rst_d ref_d] mod_adc
amod     [rst_d ref_d] [w4_d w3_d w2_d w1_d w0_d] mod_rtl
amod_out [w4_d w3_d w2_d w1_d w0_d] [w4_a w3_a w2_a w1_a w0_a] mod_dac
""")
        lines.append("".join(f"xw{k}_buf w{k}_a 0 0 vddb vddb w{k} sky130_fd_sc_hd__buf_1\n" for k in range(5)))

    # Initial conditions
    # The filter's nodes hold their .ic because the operating point converges
    # with the resets low, and the frozen pump keeps them.
    ring = "vco" not in STAGES[stage]
    conditions = [f"v(xcore.{node})={volts:.5f}" for node, volts in zip(("xlf.nzero", "vctrl_cp", "vctrl"), nodes)]
    conditions.append(tracking_start("xcore."))
    initial = ring_start("xcore.xvco.", "xcore.", conditions) if ring else f".ic {' '.join(conditions)}"
    vectors = " ".join(probes.values())
    saved = " ".join(sorted(set(re.findall(r"[vi]\([^)]*\)", vectors))))
    lines.append(f"""
* Core and pad
xcore ref_in pad div_out vlo vhi miss closed
+ en arm freeze psel0 psel1 gate_en rst_n div_rst_n bypass trk_centre trk_hold
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 w0 w1 w2 w3 w4
+ vdda vssa vddd vssd vddo vsso quiltra_core
cpad pad vsso 1p

{initial}
* Only the probed vectors are kept, since the whole core's run takes gigabytes
.save {saved}
* KLU is about a fifth faster here than Sparse, and no noise analysis runs.
* XSPICE devices cut trtol to 1 by default, which took a third more steps, each
* rejected one in four times; the steps stay bounded by tmax.
.option method=trap klu xtrtol=7
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.control
set num_threads=1
run
rusage all
wrdata {record} {vectors}
.endc
.end
""")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_ngspice(work, name, text, columns):
    """Run one deck in the run folder and read what it wrote."""
    return run_parallel(work, [(name, text, columns)])[0]


def run_parallel(work, jobs):
    """Run (name, deck text, columns) jobs, PARALLEL at a time.

    Returns (waveforms, CPU seconds) for each job, in order.
    """
    results = [None] * len(jobs)
    pending = list(enumerate(jobs))
    running = []
    while pending or running:
        while pending and len(running) < PARALLEL:
            index, (name, text, columns) = pending.pop(0)
            deck = work / f"{name}.sp"
            deck.write_text(text)
            record = work / f"{name}.txt"
            if record.exists():
                record.unlink()
            stream = open(work / f"{name}.log", "w")
            # The whole transistor loop is the longest single run, so it asks
            # for a higher priority than the runs queued beside it. Where the
            # user may not raise it, nice warns and runs it as is.
            priority = ["nice", "-n", str(LONGEST_NICE)] if name == LONGEST_RUN else []
            process = subprocess.Popen(priority + ["ngspice", "-b", str(deck)], stdout=stream,
                                       stderr=subprocess.STDOUT, cwd=work, stdin=subprocess.DEVNULL)
            running.append((index, name, columns, process, stream))
        index, name, columns, process, stream = running.pop(0)
        process.wait()
        stream.close()
        results[index] = finish_run(work, name, columns, process.returncode)
    return results


def finish_run(work, name, columns, returncode):
    """Check one finished run's log and read its record."""
    log = work / f"{name}.log"
    output = log.read_text(errors="replace")
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line]
    if returncode != 0 or errors:
        raise LoopError(f"ngspice failed on {name}.sp (exit {returncode}): "
                        f"{'; '.join(errors[:3]) or 'see ' + str(log)}")
    cpu = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", output)
    counts = {key: re.findall(rf"{label} = (\d+)", output)
              for key, label in (("accepted", "Accepted timepoints"), ("rejected", "Rejected timepoints"),
                                 ("iterations", "Transient iterations"))}
    if all(counts.values()):
        STEPS.append((name, *(int(counts[key][-1]) for key in ("accepted", "rejected", "iterations"))))
    waves = measure.read_columns(work / f"{name}.txt", columns)
    return waves, float(cpu[-1]) if cpu else float("nan")


OP_CONVERGED = "converged without the pseudo-transient start"


def operating_point_note(work, name):
    """How the named run found its operating point."""
    output = (work / f"{name}.log").read_text(errors="replace").lower()
    if "pseudo" in output or "transient op" in output:
        return "fell back to the pseudo-transient start"
    return OP_CONVERGED


def loop_job(work, name, *arguments, probes=None, **options):
    """A loop deck as a job for run_parallel."""
    probes = probes or PROBES
    return (name, loop_deck(work, work / f"{name}.txt", *arguments, probes=probes, **options), list(probes))


# ------------------------------------------------------------------------------
# Calibration and fit
# ------------------------------------------------------------------------------

def oscillator_deck(work, record, stage, band, vctrl, stop, divider=False):
    """The oscillator with its loop loads at a preset vctrl.

    The oscillator drives what it drives in the core: the divider's first cell,
    whose outputs go into a converter, and the output path's converter. With
    divider set the whole divider runs at the integer modulus, loaded as in
    the core, for the divider fit.
    """
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    period = 1 / (RATIO * F_REF)
    step = period / STEPS_CYCLE
    vco = STAGES[stage].get("vco", "vco")
    bias = STAGES[stage].get("bias_beta", "bias_beta")
    lines = [f"* quiltra oscillator {'and divider ' if divider else ''}with loop loads, stage {stage}",
             f".include {header}",
             f".include {netlist}"]
    for standin in {vco, bias} - {"vco", "bias_beta"}:
        lines.append(f".include {ROOT}/model/beh/{standin}.spice")
    bits = "".join(bit_sources(f"band{k}", (band >> k) & 1) for k in range(4))
    bits += tracking_bits()
    lines.append(f".include {kit_cells(work)}")
    start = ring_start("xvco.", "", [tracking_start("")]) if vco == "vco" else f".ic {tracking_start('')}"
    if divider:
        lines.append(f".include {ROOT}/cells/top/divider.spice")
        bits += "".join(bit_sources(f"w{k}", (NINT >> k) & 1) for k in range(5))
        load = f"""xdiv vco_p vco_n w0 w1 w2 w3 w4 div_out ib_cml ib_c2c1 rst_n vdda vssa vddd vssd divider
* the detector's input, as a kit gate
xdiv_load div_out vssd vssd vddd vddd div_load sky130_fd_sc_hd__buf_1
cw_div div_out vssd 6f"""
        vectors = "v(vco_p)-v(vco_n) v(vco_p) v(div_out)"
    else:
        load = f"""xc0  vco_p vco_n low low c0_p c0_n mod0 ib_cml rst_n vdda vssa div23_cml
xc2c c0_p c0_n ck1 ib_c2c1 vdda vssa cml2cmos_fast
cw_ck1 ck1 vssd 5f"""
        vectors = "v(vco_p)-v(vco_n) v(vco_p)"
    lines.append(f"""
vvdda vdda 0 {{vdd}}
vvddd vddd 0 {{vdd}}
vvssa vssa 0 0
vvssd vssd 0 0
vvddb vddb 0 {{vdd}}
ven en 0 {{vdd}}
vlow low 0 0
vrst rst_n 0 pwl(0 0 5n 0 5.05n {{vdd}})
{bits}
* Preset control voltage behind the filter's output resistor
vpreset preset 0 {vctrl:.4f}
rpreset preset vctrl 8k
xbias en ib_cp ib_cml ib_c2c1 ib_c2c2 ib_vco vmid vwin_lo vwin_hi vdda vssa {bias}
* The pump's reference diode, which takes the reference the pump would sink
xpump_diode ib_cp ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5

* The tracking cell as in the core, so that trk is where the core holds it
xtrk vctrl vmid trk_hold trk_centre en trk vdda vssa vco_track
cw_trk trk vssa 3f
xvco vctrl trk vmid band0 band1 band2 band3 en ib_vco vco_p vco_n vdda vssa {vco}
{load}
xosc vco_p vco_n osc ib_c2c2 rst_n vdda vssa cml2cmos
cw_vco_p vco_p vssa 8f
cw_vco_n vco_n vssa 8f
cw_osc osc vssd 8f

{start}
.option method=trap klu
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.control
set num_threads=1
run
rusage time
wrdata {record} {vectors}
.endc
.end
""")
    return "\n".join(lines)


FROZEN = {}
CPU = []
STEPS = []
OPERATING_POINTS = []


def ring_start(ring, outputs, conditions=()):
    """.ic lines that start the ring on its orbit, at the third stage's rising crossing.

    The loop deck runs the modulator through d_cosim, which cannot run again
    after a reset, so the start is a fixed share of vdd rather than the
    replica's swing that the block decks read from a first operating point.
    The oscillator deck starts alike, so that SETTLE_RISES holds for both.
    """
    terms = blocks.orbit_conditions(ring, outputs) + list(conditions)
    return f".param icm={{{RING_CENTRE}*vdd}} ia={{{RING_SWING}*vdd}}\n.ic {' '.join(terms)}"


def frozen_point(work, stage, band, vctrl):
    """Oscillator frequency, centre and half swing with vctrl preset, run once per point."""
    key = (stage, band, round(vctrl, 4))
    if key not in FROZEN:
        FROZEN[key] = frozen_run(work, stage, band, vctrl)
    return FROZEN[key]


def frozen_frequency(work, stage, band, vctrl):
    return frozen_point(work, stage, band, vctrl)["frequency"]


def frozen_run(work, stage, band, vctrl):
    return frozen_runs(work, stage, [(band, vctrl)])[0]


def frozen_prefetch(work, stage, points):
    """Run the first PARALLEL of points (band, vctrl) not yet run, side by side, where the first needs a run."""
    band, vctrl = points[0]
    if (stage, band, round(vctrl, 4)) in FROZEN:
        return
    keys, pending = set(), []
    for band, vctrl in points:
        key = (stage, band, round(vctrl, 4))
        if key not in FROZEN and key not in keys:
            keys.add(key)
            pending.append((band, vctrl))
    pending = pending[:PARALLEL]
    for (band, vctrl), result in zip(pending, frozen_runs(work, stage, pending)):
        FROZEN[(stage, band, round(vctrl, 4))] = result


def frozen_runs(work, stage, points):
    """Frequency, centre and half swing of each point (band, vctrl), run side by side."""
    # long enough for the settled count at 0.8 of the target
    stop = (SETTLE_RISES + COUNT_RISES + 8) / (0.8 * RATIO * F_REF)
    jobs = []
    for band, vctrl in points:
        name = f"cal_b{band}_v{vctrl:.3f}"
        jobs.append((name, oscillator_deck(work, work / f"{name}.txt", stage, band, vctrl, stop), ["vco", "vco_p"]))
    return [frozen_figures(waves, cpu) for waves, cpu in run_parallel(work, jobs)]


def frozen_figures(waves, cpu):
    CPU.append(("calibration", cpu))
    edges = oscillator_edges(waves)
    # A band far below the target has too few rises for the settled count,
    # and only the search's comparison reads it, so its second half is counted.
    whole = edges.size >= SETTLE_RISES + COUNT_RISES
    if not whole and edges.size < 8:
        raise LoopError(f"{edges.size} oscillator rises in a calibration run")
    edges = settled_edges(edges) if whole else edges[edges.size // 2:]
    settled = waves["time"] > edges[0]
    high, low = numpy.percentile(waves["vco_p"][settled], [99, 1])
    return {"frequency": measure.frequency(edges, len(edges) - 1), "centre": float(numpy.mean(waves["vco_p"][settled])),
            "swing": float(high - low) / 2, "settled": whole}


def calibrate(frequency_of, log, target=RATIO * F_REF, edges=None, prefetch=None):
    """Band search at vmid, nearer neighbour, gain at the window edges.

    frequency_of(band, vctrl) gives the oscillator's frequency; frequency falls
    as the band code rises. edges are vwin_lo, vmid and vwin_hi. The pump code
    is the one at or below the computed current. Returns band, pump code,
    vctrl and Kv. prefetch, where given, is handed the points (band, vctrl)
    likely to be asked next, the one needed now first, and may run some of
    them at once.
    """
    low, middle, high = edges or window(1.8)
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        if prefetch:
            # Guess that no later bit is set either, which the search meets near its end
            guesses = [(band | (1 << later), middle) for later in range(bit, -1, -1)]
            prefetch(guesses + [(band, middle), (band, low), (band, high)])
        found = frequency_of(trial, middle)
        log(f"search band {trial:2d}: {found / 1e9:.4f} GHz at vmid")
        if found >= target:
            band = trial
    if prefetch:
        prefetch([(band, middle)] + ([(band + 1, middle)] if band < 15 else []) + [(band, low), (band, high)])
    frequencies = {band: frequency_of(band, middle)}
    if band < 15:
        frequencies[band + 1] = frequency_of(band + 1, middle)
    band = min(frequencies, key=lambda b: abs(frequencies[b] - target))
    log(f"band {band}: {frequencies[band] / 1e9:.4f} GHz at vmid, target {target / 1e9:.5f} GHz")
    if prefetch:
        prefetch([(band, low), (band, high)])

    points = [(v, frequency_of(band, v)) for v in (low, high)]
    points.insert(1, (middle, frequencies[band]))
    volts, freqs = numpy.array(points).T
    fit = numpy.polyfit(volts, freqs, 2)
    if not freqs[0] < target < freqs[2]:
        raise LoopError(f"band {band} spans {freqs[0] / 1e9:.4f} to {freqs[2] / 1e9:.4f} GHz "
                        f"and misses {target / 1e9:.4f} GHz")
    roots = numpy.roots(fit - numpy.array([0, 0, target]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and low <= r.real <= high]
    if len(roots) != 1:
        raise LoopError(f"no single vctrl in the window gives {target / 1e9:.4f} GHz")
    vctrl = roots[0]
    kv = numpy.polyval(numpy.polyder(fit), vctrl)
    icp = 2 * numpy.pi * F_CROSS * (target / F_REF) / (R1 * kv)
    trim = int(numpy.clip(numpy.floor(icp / ICP_UNIT + 1e-9) - 1, 0, 15))
    log(f"kv {kv / 1e6:.1f} MHz/V, kv/f {kv / target:.3f} /V, vctrl {vctrl:.4f} V, "
        f"pump {icp * 1e6:.1f} uA -> trim {trim} ({(trim + 1) * 5} uA)")
    return band, trim, vctrl, kv


def oscillator_fit(points, band, vmid):
    """vco_beh parameters from the band's points: {vctrl: {frequency, centre, swing}}.

    The curve is the quadratic through the points, about vmid.
    """
    if len(points) < 3 or vmid not in points:
        raise LoopError(f"the oscillator fit needs three points with vmid, got {sorted(points)}")
    unsettled = [v for v in points if not points[v].get("settled", True)]
    if unsettled:
        raise LoopError(f"the oscillator fit has points counted inside the start-up at {unsettled}")
    volts = numpy.array(sorted(points))
    freqs = numpy.array([points[v]["frequency"] for v in volts])
    kv2, kv1, f0 = numpy.polyfit(volts - vmid, freqs, 2)
    return {"f0": f0, "kv1": kv1, "kv2": kv2, "vfit": vmid, "code0": band,
            "cm": points[vmid]["centre"], "swing": points[vmid]["swing"]}


def divider_fit(work, stage, band, vctrl, vdd, log):
    """Count, output delay and edge of the transistor divider at this corner.

    The delay is from the oscillator's rising crossing to the divider's output
    edge, within one oscillator period; the whole periods of the chain's
    latency are not seen from outside and are left out of the stand-in.
    """
    period = 1 / (RATIO * F_REF)
    stop = T_SETTLE + (SETTLE_RISES + (DIVIDER_CYCLES + 2) * NINT) * period
    name = "divider_fit"
    text = oscillator_deck(work, work / f"{name}.txt", stage, band, vctrl, stop, divider=True)
    waves, cpu = run_ngspice(work, name, text, ["vco", "vco_p", "div"])
    CPU.append((name, cpu))
    vco_edges = oscillator_edges(waves)
    divider_edges = measure.rising_edges(waves["time"], waves["div"], vdd / 2)
    # The divider's first cell can miscount while the ring's swing grows
    divider_edges = divider_edges[divider_edges > settled_edges(vco_edges, DIVIDER_CYCLES * NINT)[0]]
    if divider_edges.size < DIVIDER_CYCLES:
        raise LoopError(f"{divider_edges.size} divider edges in the divider fit, {DIVIDER_CYCLES} needed")
    # The first period may still hold the divider's start-up
    counts = measure.cycle_counts(vco_edges, divider_edges)[1:]
    if numpy.any(counts != NINT):
        raise LoopError(f"the divider counted {list(counts)} at modulus {NINT}")
    place = numpy.searchsorted(vco_edges, divider_edges) - 1
    delay = float(numpy.mean(divider_edges - vco_edges[place]))
    high = measure.rising_edges(waves["time"], waves["div"], 0.8 * vdd)
    low = measure.rising_edges(waves["time"], waves["div"], 0.2 * vdd)
    low = low[low > T_SETTLE][:high[high > T_SETTLE].size]
    edge = float(numpy.mean(high[high > T_SETTLE][:low.size] - low)) / 0.6
    log(f"divider fit: {len(counts)} periods of {NINT}, delay {delay * 1e12:.0f} ps after the oscillator "
        f"edge, 0 to 100 % edge {edge * 1e12:.0f} ps; {cpu:.0f} s of CPU")
    # The oscillator's crossing reaches the counter at once and its output
    # bridge takes half its edge to cross vdd/2.
    return {"delay": max(delay - edge / 2 - 1e-12, 1e-12), "edge": edge}


# ------------------------------------------------------------------------------
# Preset
# ------------------------------------------------------------------------------

def newton_preset(work, name, stage, band, trim, vctrl, log, fit=None, gate=True, reset_word=None):
    """One Newton step of the filter's voltage onto the target, from the frozen core at vctrl and NEWTON_STEP above.

    vctrl is one voltage or the filter's three node voltages, which move
    together. Returns the refined voltage (or voltages) and the first divider
    edge after T_RELEASE and T_FIRST there, taken between the two runs' edges.
    """
    nodes = numpy.atleast_1d(numpy.asarray(vctrl, dtype=float))
    jobs = [(f"{name}_{k}", nodes + shift) for k, shift in enumerate((0.0, NEWTON_STEP))]
    (f0, edge0), (f1, edge1) = frozen_cores(work, [(run, tuple(v) if v.size > 1 else float(v[0]))
                                                  for run, v in jobs], stage, band, trim, fit, gate, reset_word)
    slope = (f1 - f0) / NEWTON_STEP
    if not slope > 0:
        raise LoopError(f"the frozen core does not speed up with vctrl: {f0:.6g} Hz at {nodes[-1]:.4f} V, "
                        f"{f1:.6g} Hz at {nodes[-1] + NEWTON_STEP:.4f} V")
    target = RATIO * F_REF
    shift = -(f0 - target) / slope
    refined = nodes + shift
    edge = edge0 + (edge1 - edge0) * shift / NEWTON_STEP
    log(f"{name}: {f0 / 1e9:.6f} GHz at vctrl {nodes[-1]:.5f} V, {f1 / 1e9:.6f} GHz {NEWTON_STEP * 1e3:.0f} mV "
        f"above, {shift * 1e3:+.2f} mV for {target / 1e9:.6f} GHz ({(f0 / target - 1) * 1e6:+.0f} ppm before)")
    return (tuple(refined) if refined.size > 1 else float(refined[0])), edge


def frozen_cores(work, jobs, stage, band, trim, fit, gate, reset_word=None):
    """Frozen pre-runs (name, vctrl) side by side: (frequency, first divider edge after release) of each."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    decks = [loop_job(work, run, stage, band, trim, T_PRERUN, vctrl=v, fit=fit, gate=gate, reset_word=reset_word)
             for run, v in jobs]
    values = []
    for (run, _), (waves, cpu) in zip(jobs, run_parallel(work, decks)):
        CPU.append((run, cpu))
        OPERATING_POINTS.append((run, operating_point_note(work, run)))
        oscillator = oscillator_edges(waves)
        oscillator = settled_edges(oscillator)
        divider = measure.rising_edges(waves["time"], waves["div"], vdd / 2)
        later = divider[divider > T_RELEASE + T_FIRST]
        if later.size == 0:
            raise LoopError(f"no divider edge after {(T_RELEASE + T_FIRST) * 1e9:.1f} ns in {run}")
        values.append((measure.frequency(oscillator, oscillator.size - 1), later[0]))
    return values


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def released(target_edge, first_reference):
    """The release of detector and pump, T_FIRST before the divider edge the reference meets first.

    No other divider edge falls between the two, since a divider period is
    longer than T_FIRST, and the first reference edge must come after it.
    """
    release = target_edge - T_FIRST
    if first_reference < release + 0.2e-9:
        raise LoopError(f"the first reference edge at {first_reference * 1e9:.3f} ns comes before the release at "
                        f"{release * 1e9:.3f} ns")
    return release


def timeline(target_edge, level=0.0, step=True):
    """Reference edges, release and stop of a closed-loop run.

    The reference starts so that the output's phase lies START_ERROR behind
    its locked place, with the divider leading: the modulator's level (see
    quantisation_level) moves the first edge. SETTLE_CYCLES later come the
    two lock windows, and with step the reference then moves PHASE_STEP later
    for RESPONSE_CYCLES, the last of which is the run's last edge.
    """
    windows = measure.LOCK_WINDOW * measure.LOCK_WINDOWS
    step_at = SETTLE_CYCLES + windows
    cycles = step_at + (RESPONSE_CYCLES if step else 1)
    edges = reference_edges(target_edge + START_ERROR - REF_BUFFER + level, cycles, step_at if step else None,
                            PHASE_STEP)
    release = released(target_edge, edges[0])
    return edges, release, edges[-1] + 0.75 / F_REF, step_at


def closed_loop(work, stage, band, trim, vctrl, target_edge, level, log, fit=None, gate=True, step=True):
    """The closed loop from vctrl with the divider leading, with or without the step once locked."""
    edges, release, stop, step_at = timeline(target_edge, level, step)
    log(f"divider edge at {target_edge * 1e9:.3f} ns, reference from {edges[0] * 1e9:.3f} ns, "
        f"{'step at cycle ' + str(step_at) + ', ' if step else ''}run to {stop * 1e6:.3f} us")
    name = f"loop_{stage}"
    probes = dict(PROBES, **WORD_PROBES)
    waves, cpu = run_ngspice(work, name, *loop_job(work, name, stage, band, trim, stop, release, edges,
                                                  vctrl=vctrl, fit=fit, gate=gate, probes=probes)[1:])
    CPU.append((name, cpu))
    OPERATING_POINTS.append((name, operating_point_note(work, name)))
    log(f"{name}: {cpu:.0f} s of ngspice CPU, operating point {operating_point_note(work, name)}")
    return waves, edges, release, step_at


def edges_of(waves, vdd, start):
    """Reference, divider and oscillator rising edges, the reference's from start on."""
    reference = measure.rising_edges(waves["time"], waves["ref"], vdd / 2)
    divider = measure.rising_edges(waves["time"], waves["div"], vdd / 2)
    oscillator = oscillator_edges(waves)
    return reference[reference > start], divider, oscillator


def lock_figures(waves, edges, release, step_at, log):
    """Lock error over the two windows before step_at, with the state and power there.

    The reference's rising edges at ref_in are those of the source, delayed
    by the kit buffer, and each must be found. The state holds the filter's
    integrator voltage and the mean phase error of the last window, for a
    run that starts from it, and the buffer delay.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    reference, divider, oscillator = edges_of(waves, vdd, edges[0] - 0.25 / F_REF)
    if reference.size < step_at:
        raise LoopError(f"{reference.size} reference edges in the run, {step_at} expected")
    buffer_delay = reference[0] - edges[0]
    if not 0 < buffer_delay < 2e-9:
        raise LoopError(f"the reference's buffer delay reads {buffer_delay * 1e12:.0f} ps")
    windows = reference[step_at - measure.LOCK_WINDOW * measure.LOCK_WINDOWS:step_at]
    _, corrected = measure.output_errors(reference[:step_at], divider, oscillator, RATIO)
    log(f"output phase at release {(corrected[0] - numpy.mean(corrected[-measure.LOCK_WINDOW:])) * 1e12:+.0f} ps "
        f"from its place in the last lock window")
    error, means, details = measure.lock_figure(windows, divider, oscillator, RATIO)
    start, stop = windows[0], windows[-1] + 1 / F_REF
    moved = measure.pump_moved(waves["time"], waves["vcp"], release, stop, PUMP_MOVED)
    parts = {name: measure.mean_power(waves["time"], [(vdd, -waves[name])], start, stop)
             for name in ("idda", "iddd", "iddo")}
    last = (waves["time"] > stop - measure.LOCK_WINDOW / F_REF) & (waves["time"] < stop)
    state = {"vctrl": float(numpy.mean(waves["nzero"][last])), "phase": means[-1], "buffer": buffer_delay}
    log("window means " + ", ".join(f"{m * 1e12:.1f} ps" for m in means) + "; less the modulator's pattern "
        + ", ".join(f"{m * 1e12:.1f} ps" for m in details["corrected_means"])
        + f"; mean divider period {details['period_error']:+.2e} of the reference's")
    log(f"vctrl_cp moved {moved * 1e3:.1f} mV peak to peak under the pump after release")
    log("power by supply " + ", ".join(f"{k} {v * 1e3:.2f} mW" for k, v in parts.items()))
    log(f"end state: filter integrator {state['vctrl']:.4f} V, phase error {state['phase'] * 1e12:.1f} ps, "
        f"reference buffer {buffer_delay * 1e12:.0f} ps")
    return error, sum(parts.values()), state, (start, stop)


def ripple_spur(waves, span, kv, log):
    """Reference spur from vctrl's ripple over the lock windows, as a check of the model's figure."""
    inside = (waves["time"] >= span[0]) & (waves["time"] <= span[1])
    cycles = int(round((span[1] - span[0]) * F_REF))
    amplitude = measure.ripple_amplitude(waves["time"][inside], waves["vctrl"][inside], 1 / F_REF, cycles - 1)
    level = measure.spur_dbc(kv, amplitude, F_REF)
    log(f"vctrl ripple at the reference {amplitude * 1e6:.2f} uV over the lock windows, {level:.1f} dBc "
        f"at {kv / 1e6:.0f} MHz/V")
    return level


def step_response(waves, edges, step_at, cycles):
    """The whole loop's response to its step, less the modulator's pattern and the pre-step mean.

    The output's phase error (the detector's less the modulator's
    quantisation) is taken over the last lock window and the cycles after
    the step; its mean over the window is the locked level.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    reference, divider, oscillator = edges_of(waves, vdd, edges[0] - 0.25 / F_REF)
    if reference.size < step_at + cycles:
        raise LoopError(f"{reference.size} reference edges, {step_at + cycles} needed for the response")
    span = reference[step_at - measure.LOCK_WINDOW:step_at + cycles]
    _, corrected = measure.output_errors(span, divider, oscillator, RATIO)
    locked = float(numpy.mean(corrected[:measure.LOCK_WINDOW]))
    return corrected[measure.LOCK_WINDOW:] - locked


def count_check(waves, start, stop):
    """Divider periods between start and stop whose count differs from the word that started them."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    oscillator = oscillator_edges(waves)
    divider = measure.rising_edges(waves["time"], waves["div"], vdd / 2)
    periods = divider[(divider > start) & (divider < min(stop, oscillator[-1]))]
    counts = measure.cycle_counts(oscillator, periods)
    words = measure.words_at(waves["time"], [waves[f"w{k}"] for k in range(5)], vdd / 2, periods[:-1])
    return measure.count_errors(counts, words), counts, words


def locked_state(waves, edges, step_at, period, log):
    """The settling run's state at the last reference edge before step_at where the modulator is back at reset.

    period is the number of reference edges after which the MASH's every
    accumulator and carry is at its reset value, so a modulator started from
    reset with the count of that edge's divider period as its reset word
    continues the run's pattern exactly. Returns the filter's node voltages
    (C1's node, vctrl_cp, vctrl) half a nanosecond before that edge, the
    detector's error there, the count, and the reference buffer's delay.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    if period is None or period > measure.LOCK_WINDOW * measure.LOCK_WINDOWS:
        raise LoopError(f"the modulator's state repeats every {period} cycles, which no lock window holds")
    index = period * ((step_at - 1) // period)
    reference, divider, oscillator = edges_of(waves, vdd, edges[0] - 0.25 / F_REF)
    span = reference[:index + 2]
    paired = measure.paired_edges(span, divider)
    count = int(measure.cycle_counts(oscillator, paired[index:index + 2])[0])
    at = reference[index] - 0.5e-9
    nodes = tuple(float(numpy.interp(at, waves["time"], waves[name])) for name in ("nzero", "vcp", "vctrl"))
    state = {"nodes": nodes, "error": float(paired[index] - reference[index]), "count": count,
             "buffer": float(reference[0] - edges[0])}
    log(f"state at reference edge {index}: filter nodes " + ", ".join(f"{v:.5f}" for v in nodes)
        + f" V, detector error {state['error'] * 1e12:.1f} ps, count {count}")
    return state


def transistor_pair(work, band, trim, state, log):
    """Ten reference cycles on transistors from the settling run's locked state, without and with the step.

    The pair continues the settling run: the filter starts at its node
    voltages, the modulator's pattern goes on from the same state, and the
    reference meets the divider with the same error. The nodes move together
    by a Newton step on the frozen transistor core first, because the
    transistor oscillator does not run exactly as its behavioural fit.
    Returns the step response (with minus without, per reference cycle),
    the count errors of both runs, the sign errors of the response, the
    drift of the run without the step, and that run's waves, power and span
    of reference edges.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    nodes, target = newton_preset(work, "prerun_short", "transistor", band, trim, state["nodes"], log,
                                  reset_word=state["count"])
    settled_reference = target - state["error"] - state["buffer"]
    starts = {"short_base": 0.0, "short_step": PHASE_STEP}
    probes = dict(PROBES, **WORD_PROBES)
    jobs = []
    for name, shift in starts.items():
        edges = reference_edges(settled_reference + shift, SHORT_CYCLES + 1)
        release = released(target, edges[0])
        stop = edges[-1] + 0.5 / F_REF
        jobs.append(loop_job(work, name, "transistor", band, trim, stop, release, edges, vctrl=nodes, probes=probes,
                             reset_word=state["count"]))
    results = run_parallel(work, jobs)
    runs = {}
    count_errors = 0
    for (name, shift), (waves, cpu) in zip(starts.items(), results):
        CPU.append((name, cpu))
        OPERATING_POINTS.append((name, operating_point_note(work, name)))
        first = settled_reference + shift
        reference, divider, oscillator = edges_of(waves, vdd, first - 0.5 / F_REF)
        runs[name] = (reference, divider, oscillator)
        errors, counts, words = count_check(waves, target - 0.1e-9, waves["time"][-1])
        count_errors += errors
        log(f"{name}: {cpu:.0f} s of ngspice CPU, counts {' '.join(map(str, counts))}, "
            f"words {' '.join(map(str, words))}, {errors} count errors")
    response = measure.step_response(runs["short_base"][:2], runs["short_step"][:2], SHORT_CYCLES)
    signs = measure.sign_errors(response, -PHASE_STEP)
    reference, divider, oscillator = runs["short_base"]
    errors, corrected = measure.output_errors(reference[:SHORT_CYCLES], divider, oscillator, RATIO)
    drift = float(corrected[-1] - corrected[0])
    log("transistor step response (ps): " + " ".join(f"{r * 1e12:.1f}" for r in response))
    log(f"run without the step: detector error {errors[0] * 1e12:.1f} ps at its first edge, output phase moved "
        f"{drift * 1e12:+.1f} ps over its {SHORT_CYCLES} cycles")

    # Power in lock, from the second reference edge of the run without the step
    waves = results[0][0]
    span = (reference[1], reference[SHORT_CYCLES - 1])
    parts = {name: measure.mean_power(waves["time"], [(vdd, -waves[name])], *span) for name in ("idda", "iddd", "iddo")}
    log("power by supply in lock " + ", ".join(f"{k} {v * 1e3:.2f} mW" for k, v in parts.items()))
    base = {"power": sum(parts.values()), "waves": waves, "span": span}
    return response, count_errors, signs, drift, base


# ------------------------------------------------------------------------------
# Model comparison
# ------------------------------------------------------------------------------

class LoopFit(threading.Thread):
    """What the model's step pair reads, measured at this corner beside the loop's own runs.

    The chosen band's curve comes from calibration. The pump at every code,
    the filter and the detector come from the model bench's block decks; the
    divider's delay from the divider fit, which divider_job runs first in
    this thread where it is given. Nothing else of the model is fitted here,
    because the pair starts in lock with the band and code forced.
    """

    def __init__(self, band, curve, divider_job=None):
        super().__init__(daemon=True)
        self.band = band
        self.curve = curve
        self.divider_job = divider_job
        self.divider = None
        self.divider_problem = None
        self.corner = None
        self.volts = None
        self.figures = None
        self.problem = None
        self.cpu = 0.0

    def run(self):
        if self.divider_job is not None:
            try:
                self.divider = self.divider_job()
            except Exception as problem:  # noqa: BLE001
                self.divider_problem = self.problem = problem
                return
        try:
            corner = blocks.Corner()
            volts = list(window(corner.vdd))
            roles = blocks.filter_devices(corner)
            decks = {"fit_filter": blocks.filter_deck(corner, roles),
                     "fit_pump": blocks.pump_deck(corner, volts[1]),
                     "fit_detector": blocks.detector_deck(corner, DETECTOR_OSC)}
            # One deck at a time, since this thread runs beside one of the bench's own
            results = {name: blocks.run_deck(corner.work, name, text) for name, text in decks.items()}
            self.cpu = sum(cpu for _, cpu in results.values())
            self.figures = {name: value for name, (value, _) in results.items()}
            self.corner, self.volts = corner, volts
        except Exception as problem:  # noqa: BLE001
            self.problem = problem

    def parameters(self, divider):
        """The step pair's parameters, once the thread has ended, with the divider fit's result."""
        return step_parameters(self.corner, self.volts, self.band, self.curve, self.figures,
                               divider["delay"] + divider["edge"] / 2)


DETECTOR_OSC = 1.25e-9      # oscillator period of the detector deck's miss run


def step_parameters(corner, volts, band, curve, figures, divider_delay):
    """The model's parameters for a step pair in one band, from block figures.

    Quantities the pair never reads (other bands, temperature, bias start,
    preset, the divider's highest frequency) take neutral values: every band
    carries the chosen band's curve, and the divider counts every edge.
    """
    need = blocks.need
    p = {"corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "window": volts,
         "vco": [tuple(curve)] * 16, "vco_tc": 0.0, "bias_start": 0.0,
         "preset_g": 1e-3, "preset_offset": 0.0, "div_fmax": 1e12, "div_delay": divider_delay}
    p["i_up"] = need(figures["fit_pump"], *[f"iup{c}" for c in range(16)])
    p["i_dn"] = need(figures["fit_pump"], *[f"idn{c}" for c in range(16)])
    (p["leak"],) = need(figures["fit_pump"], "leak")
    p["leak_double"] = 1e6
    p["reset_width"], miss_delay = need(figures["fit_detector"], "reset_width", "miss_delay")
    p["miss_edges"] = int(numpy.ceil(miss_delay / DETECTOR_OSC))
    p["filter"] = dict(zip(("r1", "c1", "c2", "r3", "c3"),
                           need(figures["fit_filter"], "r1", "c1", "c2", "r3", "c3")))
    if not curve[0] < curve[1] < curve[2]:
        raise LoopError(f"band {band} does not rise with vctrl: {curve}")
    return p


def model_response(work, band, trim, cycles, log, fitter, divider):
    """The model's response to the step, a pair started in its own lock, or None where it cannot run."""
    # A failure here must not void the transistor figures, and signoff voids a
    # run that prints an error line, so it leaves only the model's figures unprinted.
    fitter.join()
    if fitter.problem is not None:
        log(f"model fit failed, so the model's figures are not printed: "
            f"{type(fitter.problem).__name__}: {fitter.problem}")
        return None
    try:
        import fit as model_fit
        import rnm_sim
        parameters = fitter.parameters(divider)
        params = work / "params_fit.svh"
        params.write_text(model_fit.params_text(parameters))
        vlock = model_fit.lock_voltage(parameters["window"], parameters["vco"][band], RATIO * F_REF)
        CPU.append(("model fit decks", fitter.cpu))
        log(f"model fit: lock at {vlock:.4f} V in band {band}, code {trim}")
        started = resource.getrusage(resource.RUSAGE_CHILDREN)
        plain, stepped = rnm_sim.step_pair(work / "model_pair", params, NINT, FRAC, band, trim, vlock,
                                           -PHASE_STEP, cycles)
        ended = resource.getrusage(resource.RUSAGE_CHILDREN)
        CPU.append(("model step pair (Icarus)", ended.ru_utime + ended.ru_stime - started.ru_utime - started.ru_stime))
    except Exception as problem:  # noqa: BLE001
        log(f"model step pair failed, so the model's figures are not printed: {type(problem).__name__}: {problem}")
        return None
    return numpy.asarray(stepped, dtype=float) - numpy.asarray(plain, dtype=float)


def correction_error(model, transistor, cycles=SHORT_CYCLES):
    """Difference of the mean correction per cycle over the first cycles, as a share of the transistors'."""
    model = numpy.asarray(model, dtype=float)
    transistor = numpy.asarray(transistor, dtype=float)
    if model.size < cycles or transistor.size < cycles:
        raise measure.MeasureError(f"responses of {model.size} and {transistor.size} cycles, {cycles} needed")
    ours, theirs = model[0] - model[cycles - 1], transistor[0] - transistor[cycles - 1]
    if theirs == 0 or numpy.sign(ours) != numpy.sign(theirs):
        raise measure.MeasureError(f"the corrections {ours:.3e} s and {theirs:.3e} s do not share a sign")
    return float(abs(ours / theirs - 1))


def plot(waves, path, stage, step_at=None):
    """Lock transient: vctrl and the detector's phase error."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    vdd = float(os.environ["SIGNOFF_VDD"])
    reference = measure.rising_edges(waves["time"], waves["ref"], vdd / 2)
    divider = measure.rising_edges(waves["time"], waves["div"], vdd / 2)
    errors = measure.nearest_errors(reference, divider)
    running = numpy.convolve(errors, numpy.ones(16) / 16, mode="valid")
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(waves["time"][::20] * 1e6, waves["vctrl"][::20], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(reference * 1e6, errors * 1e12, ".", markersize=2, color="0.6", label="each cycle")
    bottom.plot(reference[15:] * 1e6, running * 1e12, linewidth=1.2, label="mean of 16 cycles")
    if step_at is not None and reference.size > step_at:
        bottom.axvline(reference[step_at] * 1e6, color="grey", linewidth=0.5, linestyle="--")
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("divider - reference (ps)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower right", fontsize=7)
    kind = {"transistor": "transistor schematic",
            "settling": "behavioural oscillator and divider"}.get(stage, f"bring-up stage {stage}")
    top.set_title(f"Closed loop at {os.environ.get('SIGNOFF_CORNER', '?')}, ratio {RATIO}, {kind}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="closed-loop runs of the synthesiser")
    parser.add_argument("--stage", choices=STAGES, help="run the whole loop with this stage's stand-ins")
    parser.add_argument("--plot", help="write the lock transient here, not to the run folder")
    options = parser.parse_args()

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        print(f"error: {', '.join(missing)} not set; run through signoff", file=sys.stderr)
        return 2
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            print(f"error: {name} names a missing file", file=sys.stderr)
            return 2
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in CORNERS:
        print(f"error: no run plan for corner '{corner}'", file=sys.stderr)
        return 1
    stage = options.stage or os.environ.get("QUILTRA_LOOP_STAGE") or "settling"
    if stage not in STAGES:
        print(f"error: no stage '{stage}'", file=sys.stderr)
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    edges = window(vdd)

    def log(message):
        print(f"# {message}", flush=True)

    calibration_stage = "transistor" if stage == "settling" else stage
    figures = {}
    try:
        band, trim, vctrl, kv = calibrate(lambda b, v: frozen_frequency(work, calibration_stage, b, v), log,
                                          edges=edges,
                                          prefetch=lambda points: frozen_prefetch(work, calibration_stage, points))
        points = {v: FROZEN[(calibration_stage, band, round(v, 4))] for v in edges}
        curve = [points[v]["frequency"] for v in edges]
        whole = stage != "settling"
        fit = None
        if whole:
            # The whole loop reads the divider fit only through the model, so
            # the fit runs beside the loop's own run, after the pre-runs.
            fitter = LoopFit(band, curve, lambda: divider_fit(work, calibration_stage, band, vctrl, vdd, log))
        else:
            fitter = LoopFit(band, curve)
            fitter.start()
            divider = divider_fit(work, calibration_stage, band, vctrl, vdd, log)
            fitter.join()
            fit = {"vco": oscillator_fit(points, band, edges[1]), "divider_model": divider}
            log("oscillator fit: " + ", ".join(f"{k} {v:.5g}" for k, v in fit["vco"].items()))
        start, target = newton_preset(work, f"prerun_{stage}", stage, band, trim, vctrl, log, fit=fit, gate=whole)
        level = quantisation_level(work)
        _, period = modulator_pattern(work, SETTLE_CYCLES + measure.LOCK_WINDOW * measure.LOCK_WINDOWS)
        log(f"the modulator's pattern from reset sits {level * 1e12:+.1f} ps from the first divider edge "
            f"over the lock windows")
        if whole:
            fitter.start()
        try:
            waves, reference, release, step_at = closed_loop(work, stage, band, trim, start, target, level, log,
                                                             fit=fit, gate=whole, step=whole)
        finally:
            # No ngspice of the fitter's may outlive the bench
            if fitter.is_alive():
                fitter.join()
        if whole:
            if fitter.divider_problem is not None:
                raise fitter.divider_problem
            divider = fitter.divider
        plot(waves, options.plot or work / "lock_transient.png", stage, step_at if whole else None)
        error, power, state, span = lock_figures(waves, reference, release, step_at, log)
        run_name = ("whole transistor loop, the two windows before its step" if stage == "transistor" else
                    "settling run, behavioural oscillator and divider fitted at this corner, other blocks transistors"
                    if stage == "settling" else f"bring-up stage {stage}")
        figures["lock_error_ps"] = (error * 1e12, run_name)

        if whole:
            figures["power_mw"] = (power * 1e3, run_name)
            figures["ripple_spur_dbc"] = (ripple_spur(waves, span, kv, log), run_name)
            errors, counts, words = count_check(waves, target - 0.1e-9, waves["time"][-1])
            log(f"divider periods after release: {counts.size}, {errors} count errors")
            response = step_response(waves, reference, step_at, RESPONSE_CYCLES)
            log("transistor step response (ps): " + " ".join(f"{r * 1e12:.1f}" for r in response))
            step_name = (f"whole transistor loop, {RESPONSE_CYCLES} cycles after its step, less the locked "
                         f"level and the modulator's pattern")
            figures["short_count_errors"] = (errors, "whole transistor loop, every divider period after release")
            figures["short_sign_errors"] = (measure.sign_errors(response[:SHORT_CYCLES], -PHASE_STEP),
                                            f"first {SHORT_CYCLES} cycles of the " + step_name)
            edges, divider_edges, oscillator = edges_of(waves, vdd, reference[0] - 0.25 / F_REF)
            _, corrected = measure.output_errors(edges[step_at - SHORT_CYCLES:step_at], divider_edges, oscillator,
                                                 RATIO)
            figures["short_drift_ps"] = (float(corrected[-1] - corrected[0]) * 1e12,
                                         f"whole transistor loop, the last {SHORT_CYCLES} cycles before its step")
            cycles = RESPONSE_CYCLES
        else:
            locked = locked_state(waves, reference, step_at, period, log)
            response, count_errors, sign_errors, drift, base = transistor_pair(work, band, trim, locked, log)
            step_name = "ten reference cycles on transistors, without and with a 1 ns step, from the locked state"
            pair_name = "ten reference cycles on transistors from the locked state, without the step"
            figures["power_mw"] = (base["power"] * 1e3, pair_name)
            figures["ripple_spur_dbc"] = (ripple_spur(base["waves"], base["span"], kv, log), pair_name)
            figures["short_count_errors"] = (count_errors, step_name)
            figures["short_sign_errors"] = (sign_errors, step_name)
            figures["short_drift_ps"] = (drift * 1e12, "the ten transistor cycles without the step")
            cycles = SHORT_CYCLES

        model = model_response(work, band, trim, cycles, log, fitter, divider)
        if model is not None:
            log("model step response (ps): " + " ".join(f"{r * 1e12:.1f}" for r in model))
            share = measure.model_error(model, response, -PHASE_STEP)
            figures["model_error_pct"] = (share * 100, f"model step pair of {cycles} cycles against the {step_name}")
            figures["correction_error_pct"] = (correction_error(model, response) * 100,
                                               f"mean correction of the first {SHORT_CYCLES} cycles, model step "
                                               f"pair against the {step_name}")
    except (LoopError, measure.MeasureError) as problem:
        report(figures, log)
        print(f"error: {problem}", file=sys.stderr)
        return 1
    fallbacks = [name for name, note in OPERATING_POINTS if note != OP_CONVERGED]
    figures["pseudo_transient_runs"] = (len(fallbacks), "loop decks of this run" + (
        f" ({', '.join(fallbacks)} fell back)" if fallbacks else ""))
    report(figures, log)
    return 0


def report(figures, log):
    """Print the CPU and steps of every run, then each figure with the run that made it."""
    for name, cpu in CPU:
        log(f"cpu {name} {cpu:.0f} s")
    for name, accepted, rejected, iterations in STEPS:
        log(f"steps {name}: {accepted} accepted, {rejected} rejected, {iterations} Newton iterations")
    log(f"cpu total {sum(cpu for _, cpu in CPU):.0f} s of ngspice and Icarus")
    for name, (value, run) in figures.items():
        log(f"{name} from the {run}")
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
