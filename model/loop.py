#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    closed loop of the synthesiser in ngspice
# ------------------------------------------------------------------------------
"""Closed-loop runs of the synthesiser.

Run by signoff as the `loop` bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CORNER set. The script calibrates the
band, the pump code and the starting vctrl on the corner's own transistors
and runs the loop from those codes, with the filter at that vctrl and a
phase error. At tt the whole loop
is transistors; at ss_hot and ff_cold the oscillator and the divider are
behavioural, fitted at the corner in the same run. Ten reference cycles on
transistors alone, started in lock from that run's end, follow with and
without a phase step.

    python3 model/loop.py [--stage NAME] [--plot PNG]
"""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy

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
PHASE_STEP   = 1e-9        # phase error at the start and in the step pair, s (divider leads)
T_RUN        = 2e-6        # closed loop after release, s
T_SETTLE     = 20e-9       # oscillator start-up before any count, s
COUNT_CYCLES = 16          # reference periods counted in calibration
DIVIDER_CYCLES = 6         # divider periods of the divider fit
SHORT_CYCLES = 10          # reference cycles of the transistor pair
STEPS_CYCLE  = 50          # time steps per oscillator period, at least
PARALLEL     = int(os.environ.get("QUILTRA_LOOP_JOBS", "2"))   # ngspice processes at a time

# Run plan per corner: the whole transistor loop, or a settling run with a
# behavioural oscillator and divider fitted at the corner
WHOLE_LOOP_CORNERS = ("tt",)
SETTLING_CORNERS   = ("ss_hot", "ff_cold")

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


def build_modulator(work, stage):
    """Compile the modulator RTL (and for a behavioural divider its counter)."""
    if shutil.which("iverilog") is None:
        raise LoopError("iverilog is not installed")
    sources = [ROOT / "rtl" / name for name in ("quiltra_mod.sv", "mash111.sv", "mod_encoder.sv")]
    if "divider" in STAGES[stage]:
        top, sources = "divider_beh_cosim", [ROOT / "model/beh/divider_beh_cosim.sv"] + sources
    else:
        top, sources = "quiltra_mod_cosim", [ROOT / "rtl/quiltra_mod_cosim.sv"] + sources
    target = work / f"{top}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", top, f"-P{top}.NINT={NINT}", "-o", str(target)]
                            + [str(s) for s in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise LoopError(f"iverilog failed: {result.stderr.strip()}")
    return target


BENCH_CELLS = {"sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4"}
LEVELS = ("cells/top/divider.spice", "cells/top/quiltra_core.spice")


def kit_cells(work):
    """Copy the kit cells that the bench's stimulus and the levels above the leaves use.

    signoff supplies only those that listed cells instantiate.
    """
    names = set(BENCH_CELLS)
    for level in LEVELS:
        names |= set(re.findall(r"\bsky130_fd_sc_hd__\w+", (ROOT / level).read_text()))
    try:
        text = blocks.kit_cells(names)
    except blocks.BlockError as problem:
        raise LoopError(str(problem)) from None
    path = work / "bench_cells.spice"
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


def loop_deck(work, record, stage, band, trim, stop, release=None, first_reference=None, *, vctrl,
              fit=None, gate=True, probes=None):
    """The closed-loop deck.

    The loop starts with every filter node at vctrl through .ic, the pump's
    preset buffer off (psel 00) and the pump frozen. With release None the
    pump stays frozen and no reference runs. Otherwise the reference starts
    at first_reference and the pump is released at release. fit holds the
    fitted stand-ins' parameters, gate opens the clock gate, and probes names
    the vectors written to record.
    """
    if vctrl is None:
        raise LoopError("a loop deck needs its starting filter voltage")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    core = core_netlist(work, stage, fit)
    vvp = build_modulator(work, stage)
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
        lines.append(f"vref_src ref_src 0 pulse(0 {{vdd}} {first_reference:.6e} 50p 50p "
                     f"{0.5 / F_REF - 50e-12:.6e} {1 / F_REF:.6e})")
    lines.append("xref_buf ref_src 0 0 vddb vddb ref_in sky130_fd_sc_hd__buf_4")

    # Static and timed control bits
    bits = {"arm": 0, "bypass": 0, "gate_en": int(gate)}
    bits.update({f"band{k}": (band >> k) & 1 for k in range(4)})
    bits.update({f"trim{k}": (trim >> k) & 1 for k in range(4)})
    text = "".join(bit_sources(name, value) for name, value in bits.items())
    text += bit_sources("en", 1)
    text += bit_sources("psel0", 0) + bit_sources("psel1", 0)
    text += timed_bit("rst_n", low_until=2e-9)
    text += timed_bit("div_rst_n", low_until=T_SETTLE)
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
    # A balanced ring sits at its DC point in simulation until something
    # unbalances it. The filter's nodes hold their .ic because the operating
    # point converges with the resets low, and the frozen pump keeps them.
    conditions = [] if "vco" in STAGES[stage] else ["v(xcore.xvco.ring1_p)=1.7", "v(xcore.xvco.ring1_n)=1.0"]
    conditions += [f"v(xcore.{node})={vctrl:.5f}" for node in ("vctrl_cp", "vctrl", "xlf.nzero")]
    initial = f".ic {' '.join(conditions)}"
    vectors = " ".join(probes.values())
    saved = " ".join(sorted(set(re.findall(r"[vi]\([^)]*\)", vectors))))
    lines.append(f"""
* Core and pad
xcore ref_in pad div_out vlo vhi miss closed
+ en arm freeze psel0 psel1 gate_en rst_n div_rst_n bypass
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
rusage time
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
            process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=stream, stderr=subprocess.STDOUT,
                                       cwd=work, stdin=subprocess.DEVNULL)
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
    kick = "" if vco != "vco" else ".ic v(xvco.ring1_p)=1.7 v(xvco.ring1_n)=1.0"
    if divider:
        lines += [f".include {kit_cells(work)}", f".include {ROOT}/cells/top/divider.spice"]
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

xvco vctrl band0 band1 band2 band3 en ib_vco vco_p vco_n vdda vssa {vco}
{load}
xosc vco_p vco_n osc ib_c2c2 rst_n vdda vssa cml2cmos
cw_vco_p vco_p vssa 8f
cw_vco_n vco_n vssa 8f
cw_osc osc vssd 8f

{kick}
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
OPERATING_POINTS = []


def frozen_point(work, stage, band, vctrl):
    """Oscillator frequency, centre and half swing with vctrl preset, run once per point."""
    key = (stage, band, round(vctrl, 4))
    if key not in FROZEN:
        FROZEN[key] = frozen_run(work, stage, band, vctrl)
    return FROZEN[key]


def frozen_frequency(work, stage, band, vctrl):
    return frozen_point(work, stage, band, vctrl)["frequency"]


def frozen_run(work, stage, band, vctrl):
    stop = T_SETTLE + COUNT_CYCLES / (RATIO * F_REF)
    name = f"cal_b{band}_v{vctrl:.3f}"
    waves, cpu = run_ngspice(work, name, oscillator_deck(work, work / f"{name}.txt", stage, band, vctrl, stop),
                             ["vco", "vco_p"])
    CPU.append(("calibration", cpu))
    edges = measure.rising_edges(waves["time"], waves["vco"], 0.0)
    edges = edges[edges > T_SETTLE]
    settled = waves["time"] > T_SETTLE
    high, low = numpy.percentile(waves["vco_p"][settled], [99, 1])
    return {"frequency": measure.frequency(edges, len(edges) - 1), "centre": float(numpy.mean(waves["vco_p"][settled])),
            "swing": float(high - low) / 2}


def calibrate(frequency_of, log, target=RATIO * F_REF, edges=None):
    """Band search at vmid, nearer neighbour, gain at the window edges.

    frequency_of(band, vctrl) gives the oscillator's frequency; frequency falls
    as the band code rises. edges are vwin_lo, vmid and vwin_hi. The pump code
    is the one at or below the computed current. Returns band, pump code,
    vctrl and Kv.
    """
    low, middle, high = edges or window(1.8)
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        found = frequency_of(trial, middle)
        log(f"search band {trial:2d}: {found / 1e9:.4f} GHz at vmid")
        if found >= target:
            band = trial
    frequencies = {band: frequency_of(band, middle)}
    if band < 15:
        frequencies[band + 1] = frequency_of(band + 1, middle)
    band = min(frequencies, key=lambda b: abs(frequencies[b] - target))
    log(f"band {band}: {frequencies[band] / 1e9:.4f} GHz at vmid, target {target / 1e9:.5f} GHz")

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
    stop = T_SETTLE + (DIVIDER_CYCLES + 2) * NINT * period
    name = "divider_fit"
    text = oscillator_deck(work, work / f"{name}.txt", stage, band, vctrl, stop, divider=True)
    waves, cpu = run_ngspice(work, name, text, ["vco", "vco_p", "div"])
    CPU.append((name, cpu))
    vco_edges = measure.rising_edges(waves["time"], waves["vco"], 0.0)
    divider_edges = measure.rising_edges(waves["time"], waves["div"], vdd / 2)
    divider_edges = divider_edges[divider_edges > T_SETTLE]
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
# Closed loop
# ------------------------------------------------------------------------------

def divider_edge_after_release(work, name, stage, band, trim, vctrl, fit=None, gate=True):
    """Pre-run with the pump frozen, giving the first divider edge after the release time."""
    release_after = T_SETTLE + 20e-9
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves, cpu = run_ngspice(work, name, *loop_job(work, name, stage, band, trim, release_after + 15e-9,
                                                  vctrl=vctrl, fit=fit, gate=gate)[1:])
    CPU.append((name, cpu))
    OPERATING_POINTS.append((name, operating_point_note(work, name)))
    edges = measure.rising_edges(waves["time"], waves["div"], vdd / 2)
    later = edges[edges > release_after]
    if later.size == 0:
        raise LoopError(f"no divider edge in {name}")
    return later[0]


def closed_loop(work, stage, band, trim, vctrl, log, fit=None, gate=True):
    """Pre-run to find the divider's phase, then the closed loop from vctrl with the divider leading."""
    target = divider_edge_after_release(work, f"prerun_{stage}", stage, band, trim, vctrl, fit, gate)
    first_reference = target + PHASE_STEP
    release = target - 0.3e-9
    stop = first_reference + T_RUN
    log(f"divider edge at {target * 1e9:.3f} ns, reference from {first_reference * 1e9:.3f} ns, "
        f"run to {stop * 1e6:.3f} us")
    name = f"loop_{stage}"
    waves, cpu = run_ngspice(work, name, *loop_job(work, name, stage, band, trim, stop, release,
                                                  first_reference, vctrl=vctrl, fit=fit, gate=gate)[1:])
    CPU.append((name, cpu))
    OPERATING_POINTS.append((name, operating_point_note(work, name)))
    log(f"{name}: {cpu:.0f} s of ngspice CPU, operating point {operating_point_note(work, name)}")
    return waves, first_reference


def edges_of(waves, vdd, start):
    """Reference and divider rising edges, the reference's from start on."""
    reference = measure.rising_edges(waves["time"], waves["ref"], vdd / 2)
    divider = measure.rising_edges(waves["time"], waves["div"], vdd / 2)
    return reference[reference > start], divider


def lock_figures(waves, first_reference, log):
    """lock_error_ps, power and the state at the end of a closed-loop run.

    The state holds the filter's integrator voltage, the mean phase error of
    the last window and the delay of the reference's buffer.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    reference, divider = edges_of(waves, vdd, first_reference)
    buffer_delay = reference[0] - first_reference
    if not 0 < buffer_delay < 2e-9:
        raise LoopError(f"the reference's buffer delay reads {buffer_delay * 1e12:.0f} ps")
    reference = reference[reference > reference[0] + 0.5 / F_REF]
    divider = divider[divider > reference[0] - 0.5 / F_REF]
    error, means = measure.lock_error(reference, divider)
    window_time = 64 / F_REF
    stop = waves["time"][-1]
    parts = {name: measure.mean_power(waves["time"], [(vdd, -waves[name])], stop - window_time, stop)
             for name in ("idda", "iddd", "iddo")}
    last = waves["time"] > stop - 32 / F_REF
    state = {"vctrl": float(numpy.mean(waves["nzero"][last])), "phase": means[-1], "buffer": buffer_delay}
    log("window means " + ", ".join(f"{m * 1e12:.1f} ps" for m in means))
    log("power by supply " + ", ".join(f"{k} {v * 1e3:.2f} mW" for k, v in parts.items()))
    tail = measure.frequency(measure.rising_edges(waves["time"], waves["vco"], 0.0), 500)
    log(f"oscillator over the last 500 periods {tail / 1e9:.5f} GHz")
    log(f"end state: filter integrator {state['vctrl']:.4f} V, phase error {state['phase'] * 1e12:.1f} ps, "
        f"reference buffer {buffer_delay * 1e12:.0f} ps")
    return error, sum(parts.values()), state


def transistor_pair(work, band, trim, state, log):
    """Ten reference cycles on transistors from the locked state, without and with the step.

    Returns the step response (with minus without, per reference cycle), the
    divider count errors of both runs and the sign errors of the response.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    target = divider_edge_after_release(work, "prerun_short", "transistor", band, trim, state["vctrl"])
    settled_reference = target - state["phase"] - state["buffer"]
    starts = {"short_base": settled_reference, "short_step": settled_reference + PHASE_STEP}
    probes = dict(PROBES, **WORD_PROBES)
    jobs = []
    for name, first_reference in starts.items():
        release = min(target, first_reference) - 0.3e-9
        stop = first_reference + (SHORT_CYCLES + 0.5) / F_REF
        jobs.append(loop_job(work, name, "transistor", band, trim, stop, release, first_reference,
                             vctrl=state["vctrl"], probes=probes))
    results = run_parallel(work, jobs)
    edges = {}
    count_errors = 0
    for (name, first_reference), (waves, cpu) in zip(starts.items(), results):
        CPU.append((name, cpu))
        OPERATING_POINTS.append((name, operating_point_note(work, name)))
        reference, divider = edges_of(waves, vdd, first_reference - 0.5 / F_REF)
        edges[name] = (reference, divider)
        vco_edges = measure.rising_edges(waves["time"], waves["vco"], 0.0)
        periods = divider[(divider > target - 0.1e-9) & (divider < vco_edges[-1])]
        counts = measure.cycle_counts(vco_edges, periods)
        words = measure.words_at(waves["time"], [waves[f"w{k}"] for k in range(5)], vdd / 2, periods[:-1])
        errors = measure.count_errors(counts, words)
        count_errors += errors
        log(f"{name}: {cpu:.0f} s of ngspice CPU, counts {' '.join(map(str, counts))}, "
            f"words {' '.join(map(str, words))}, {errors} count errors")
    response = measure.step_response(edges["short_base"], edges["short_step"], SHORT_CYCLES)
    signs = measure.sign_errors(response, -PHASE_STEP)
    log("transistor step response (ps): " + " ".join(f"{r * 1e12:.1f}" for r in response))
    return response, count_errors, signs


class ModelFit(threading.Thread):
    """The model bench's fit at this corner, run beside the transistor runs.

    The fit takes its own block decks through the same header and netlist and
    needs nothing from the loop, so it starts after calibration and is joined
    when the model pair needs it. Its figures do not depend on the order.
    """

    def __init__(self):
        super().__init__(daemon=True)
        self.parameters = None
        self.problem = None
        self.seconds = 0.0

    def run(self):
        started = time.monotonic()
        try:
            import blocks
            import model_bench
            blocks.PARALLEL = PARALLEL
            corner = blocks.Corner()
            figures, _, temp_other, roles = model_bench.measure_blocks(corner)
            parameters = model_bench.fit_parameters(corner, figures, temp_other, roles)
            parameters["div_fmax"], _ = model_bench.divider_fmax(corner, parameters["currents"])
            self.parameters = parameters
        except Exception as problem:  # noqa: BLE001
            self.problem = problem
        self.seconds = time.monotonic() - started


def model_response(work, band, trim, log, fitter):
    """The model's response to the same step, each run started in its own lock, or None where it cannot run.

    The model takes the parameters that the model bench fits at this corner,
    from decks run here beside the transistor runs (fitter), and the band and
    pump code of the transistor runs.
    """
    # A failure here must not void the transistor figures, and signoff voids a
    # run that prints an error line, so it leaves only model_error_pct unprinted.
    fitter.join()
    if fitter.problem is not None:
        log(f"model fit failed, so model_error_pct is not printed: "
            f"{type(fitter.problem).__name__}: {fitter.problem}")
        return None
    try:
        import fit as model_fit
        import rnm_sim
        parameters = fitter.parameters
        params = work / "params_fit.svh"
        params.write_text(model_fit.params_text(parameters))
        vlock = model_fit.lock_voltage(parameters["window"], parameters["vco"][band], RATIO * F_REF)
        log(f"model fit: {fitter.seconds:.0f} s of wall time beside the transistor runs, "
            f"lock at {vlock:.4f} V in band {band}")
        started = resource.getrusage(resource.RUSAGE_CHILDREN)
        plain, stepped = rnm_sim.step_pair(work / "model_pair", params, NINT, FRAC, band, trim, vlock,
                                           -PHASE_STEP, SHORT_CYCLES)
        ended = resource.getrusage(resource.RUSAGE_CHILDREN)
        CPU.append(("model step pair (Icarus)", ended.ru_utime + ended.ru_stime - started.ru_utime - started.ru_stime))
    except Exception as problem:  # noqa: BLE001
        log(f"model step pair failed, so model_error_pct is not printed: {type(problem).__name__}: {problem}")
        return None
    return numpy.asarray(stepped, dtype=float) - numpy.asarray(plain, dtype=float)


def plot(waves, path, stage):
    """Lock transient: vctrl and the detector's phase error."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    vdd = float(os.environ["SIGNOFF_VDD"])
    reference = measure.rising_edges(waves["time"], waves["ref"], vdd / 2)
    divider = measure.rising_edges(waves["time"], waves["div"], vdd / 2)
    reference = reference[reference > reference[0] + 0.5 / F_REF]
    errors = measure.nearest_errors(reference, divider)
    running = numpy.convolve(errors, numpy.ones(32) / 32, mode="valid")
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    top.plot(waves["time"][::20] * 1e6, waves["vctrl"][::20], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    bottom.plot(reference * 1e6, errors * 1e12, ".", markersize=2, color="0.6", label="each cycle")
    bottom.plot(reference[31:] * 1e6, running * 1e12, linewidth=1.2, label="mean of 32 cycles")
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
    if corner not in WHOLE_LOOP_CORNERS + SETTLING_CORNERS:
        print(f"error: no run plan for corner '{corner}'", file=sys.stderr)
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    edges = window(vdd)
    stage = options.stage or ("transistor" if corner in WHOLE_LOOP_CORNERS else "settling")

    def log(message):
        print(f"# {message}", flush=True)

    calibration_stage = "transistor" if stage == "settling" else stage
    figures = {}
    try:
        band, trim, vctrl, kv = calibrate(lambda b, v: frozen_frequency(work, calibration_stage, b, v), log,
                                          edges=edges)
        fit = None
        if stage == "settling":
            points = {v: FROZEN[(calibration_stage, band, round(v, 4))] for v in edges}
            fit = {"vco": oscillator_fit(points, band, edges[1]),
                   "divider_model": divider_fit(work, calibration_stage, band, vctrl, vdd, log)}
            log("oscillator fit: " + ", ".join(f"{k} {v:.5g}" for k, v in fit["vco"].items()))
        fitter = ModelFit()
        fitter.start()
        waves, first_reference = closed_loop(work, stage, band, trim, vctrl, log, fit=fit,
                                             gate=(stage != "settling"))
        error, power, state = lock_figures(waves, first_reference, log)
        plot(waves, options.plot or work / "lock_transient.png", stage)
        run_name = ("whole transistor loop" if stage == "transistor" else
                    "settling run, behavioural oscillator and divider fitted at this corner, other blocks transistors"
                    if stage == "settling" else f"bring-up stage {stage}")
        figures["lock_error_ps"] = (error * 1e12, run_name)
        if stage == "transistor":
            figures["power_mw"] = (power * 1e3, run_name)

        response, count_errors, sign_errors = transistor_pair(work, band, trim, state, log)
        pair_name = "ten reference cycles on transistors, without and with a 1 ns step, from the locked state"
        figures["short_count_errors"] = (count_errors, pair_name)
        figures["short_sign_errors"] = (sign_errors, pair_name)
        model = model_response(work, band, trim, log, fitter)
        if model is not None:
            share = measure.model_error(model, response, -PHASE_STEP)
            log("model step response (ps): " + " ".join(f"{r * 1e12:.1f}" for r in model))
            figures["model_error_pct"] = (share * 100, "model step pair against " + pair_name)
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
    """Print the CPU of every run, then each figure with the run that made it."""
    for name, cpu in CPU:
        log(f"cpu {name} {cpu:.0f} s")
    log(f"cpu total {sum(cpu for _, cpu in CPU):.0f} s of ngspice and Icarus")
    for name, (value, run) in figures.items():
        log(f"{name} from the {run}")
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
