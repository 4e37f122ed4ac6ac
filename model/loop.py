#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py    closed loop of the synthesiser in ngspice
# ------------------------------------------------------------------------------
"""Closed-loop run of the synthesiser.

Run by signoff as the `loop` bench, with SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CORNER set. The script calibrates the
band, the pump code and the starting vctrl on the corner's own transistors,
then runs the loop from that preset with a phase error and prints
lock_error_ps and power_mw.

    python3 model/loop.py [--stage NAME] [--plot PNG]
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Design values
# ------------------------------------------------------------------------------

F_REF       = 100e6       # reference, Hz
NINT        = 11          # ratio 11.9375
FRAC        = 0xF000
RATIO       = NINT + FRAC / 65536
VMID        = 1.025       # window centre, V
WINDOW      = (0.80, 1.25)
R1          = 6e3         # filter zero resistor, ohm
F_CROSS     = 2e6         # crossover, Hz
ICP_UNIT    = 5e-6        # pump DAC step, A
PHASE_STEP  = 1e-9        # starting phase error, s (divider leads)
T_RUN       = 2e-6        # closed-loop run after release, s
T_SETTLE    = 20e-9       # oscillator start-up before any count, s
COUNT_CYCLES = 16         # reference periods counted in calibration
STEPS_CYCLE = 50          # time steps per oscillator period, at least
CORNERS_RUN = ("tt",)     # corners at which the whole transistor loop runs

# Bring-up stages: which blocks run as behavioural stand-ins
STAGES = {
    "behavioural": {"bias_beta": "bias_beh", "pfd": "pfd_beh", "cp": "cp_beh", "vco": "vco_beh",
                    "divider": "divider_beh"},
    "pump":        {"bias_beta": "bias_beh", "vco": "vco_beh", "divider": "divider_beh"},
    "oscillator":  {"bias_beta": "bias_beh", "divider": "divider_beh"},
    "divider":     {"bias_beta": "bias_beh"},
    "transistor":  {},
}


class LoopError(Exception):
    """A run that failed or a figure that could not be measured."""


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def core_netlist(work, stage):
    """Write the core with the stage's behavioural stand-ins swapped in."""
    text = (ROOT / "cells/top/quiltra_core.spice").read_text()
    for block, standin in STAGES[stage].items():
        text, count = re.subn(rf"^([x+].*\s){block}[ \t]*$", rf"\g<1>{standin}", text, flags=re.MULTILINE)
        if count != 1:
            raise LoopError(f"core netlist has {count} instances of {block}")
    path = work / f"quiltra_core_{stage}.spice"
    path.write_text(text)
    return path


def build_modulator(work, stage):
    """Compile the modulator RTL (and for bring-up the behavioural divider)."""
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


KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BENCH_CELLS = {"sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_4"}
LEVELS = ("cells/top/divider.spice", "cells/top/quiltra_core.spice")


def kit_cells(work):
    """Copy the kit cells that the bench's stimulus and the levels above the leaves use.

    signoff supplies only those that listed cells instantiate.
    """
    try:
        library = KIT_CELLS.read_text()
    except OSError as error:
        raise LoopError(f"cannot read the kit's cells: {error}") from None
    names = set(BENCH_CELLS)
    for level in LEVELS:
        names |= set(re.findall(r"\bsky130_fd_sc_hd__\w+", (ROOT / level).read_text()))
    found = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt {name} .*?^\.ends", library, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if match is None:
            raise LoopError(f"{name} is not in {KIT_CELLS}")
        found.append(match.group(0))
    path = work / "bench_cells.spice"
    path.write_text("\n\n".join(found) + "\n")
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


def loop_deck(work, record, stage, band, trim, vctrl, stop, release=None, first_reference=None):
    """The closed-loop deck.

    With release None the pump stays frozen and no reference runs, which serves
    calibration. Otherwise the reference starts at first_reference and the
    pump is released at release.
    """
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    core = core_netlist(work, stage)
    vvp = build_modulator(work, stage)
    period = 1 / (RATIO * F_REF)
    step = period / STEPS_CYCLE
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
    bits = {"arm": 0, "preset": 0, "bypass": 0, "gate_en": 1}
    bits.update({f"band{k}": (band >> k) & 1 for k in range(4)})
    bits.update({f"trim{k}": (trim >> k) & 1 for k in range(4)})
    text = "".join(bit_sources(name, value) for name, value in bits.items())
    text += bit_sources("en", 1)
    text += timed_bit("rst_n", low_until=2e-9)
    text += timed_bit("freeze", high_until=release) if release is not None else bit_sources("freeze", 1)
    lines.append(text)

    # Modulator RTL
    args = f'"{vvp}" "+nint={NINT}" "+frac={FRAC}" "+frac_en=1"'
    if "divider" in STAGES[stage]:
        lines.append(f".model divider_beh_rtl d_cosim simulation=\"ivlng\" sim_args=[{args}]")
        lines.append("rbeh_ref beh_ref ref_in 1\nrbeh_rst beh_rst_n rst_n 1")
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

    # A balanced ring sits at its DC point in simulation until something unbalances it
    kick = "" if "vco" in STAGES[stage] else ".ic v(xcore.xvco.ring1_p)=1.7 v(xcore.xvco.ring1_n)=1.0"
    hold = (f"pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 50e-12:.6e} 0)" if release is not None
            else "{vdd}")
    lines.append(f"""
* Core and pad
xcore ref_in pad div_out vlo vhi miss closed
+ en arm freeze preset gate_en rst_n bypass
+ band0 band1 band2 band3 trim0 trim1 trim2 trim3 w0 w1 w2 w3 w4
+ vdda vssa vddd vssd vddo vsso quiltra_core
cpad pad vsso 1p

* Preset of vctrl
* ngspice falls back to its pseudo-transient start for this core, which drops
* .ic, so a bench source holds the pump node at the fitted vctrl through a
* switch until the pump is released. It is open for the whole measured run.
vpreset_level preset_level 0 {vctrl:.4f}
vpreset_gate preset_gate 0 {hold}
spreset preset_level xcore.vctrl_cp preset_gate 0 preset_switch
.model preset_switch sw(vt=0.9 vh=0.1 ron=10 roff=1e12)
.ic v(xcore.vctrl_cp)={vctrl:.4f} v(xcore.vctrl)={vctrl:.4f} v(xcore.xlf.nzero)={vctrl:.4f}
{kick}
* KLU is about a fifth faster here than Sparse, and no noise analysis runs.
* XSPICE devices cut trtol to 1 by default, which took a third more steps, each
* rejected one in four times; the steps stay bounded by tmax.
.option method=trap klu xtrtol=7
* The core's operating point needs finer gmin and source stepping at ff_cold,
* because of the CML latches and TSPC loops of the divider.
.option itl1=1000 gminsteps=200 srcsteps=200
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.control
set num_threads=1
run
rusage time
wrdata {record} v(ref_in) v(div_out) v(xcore.vco_p)-v(xcore.vco_n) v(xcore.vctrl) i(vvdda) i(vvddd) i(vvddo) v(pad)
.endc
.end
""")
    return "\n".join(lines)


COLUMNS = ["ref", "div", "vco", "vctrl", "idda", "iddd", "iddo", "pad"]


def run_deck(work, name, *arguments, **options):
    """Run one loop deck and return its waveforms and CPU seconds."""
    return run_ngspice(work, name, loop_deck(work, work / f"{name}.txt", *arguments, **options), COLUMNS)


def run_ngspice(work, name, text, columns):
    """Run one deck in the run folder and read what it wrote."""
    deck = work / f"{name}.sp"
    record = work / f"{name}.txt"
    deck.write_text(text)
    log = work / f"{name}.log"
    if record.exists():
        record.unlink()
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=stream, stderr=subprocess.STDOUT,
                                cwd=work, stdin=subprocess.DEVNULL)
    output = log.read_text(errors="replace")
    errors = [line for line in output.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "simulation(s) aborted" in line]
    if result.returncode != 0 or errors:
        raise LoopError(f"ngspice failed on {deck.name} (exit {result.returncode}): "
                        f"{'; '.join(errors[:3]) or 'see ' + str(log)}")
    cpu = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", output)
    waves = measure.read_columns(record, columns)
    return waves, float(cpu[-1]) if cpu else float("nan")


# ------------------------------------------------------------------------------
# Calibration
# ------------------------------------------------------------------------------

def oscillator_deck(work, record, stage, band, vctrl, stop):
    """The oscillator with its loop loads at a preset vctrl, for calibration.

    The oscillator drives what it drives in the core: the divider's first cell,
    whose outputs go into a converter, and the output path's converter.
    """
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    period = 1 / (RATIO * F_REF)
    step = period / STEPS_CYCLE
    vco = STAGES[stage].get("vco", "vco")
    bias = STAGES[stage].get("bias_beta", "bias_beta")
    lines = [f"* quiltra oscillator calibration, stage {stage}",
             f".include {header}",
             f".include {netlist}"]
    for standin in {vco, bias} - {"vco", "bias_beta"}:
        lines.append(f".include {ROOT}/model/beh/{standin}.spice")
    bits = "".join(bit_sources(f"band{k}", (band >> k) & 1) for k in range(4))
    kick = "" if vco != "vco" else ".ic v(xvco.ring1_p)=1.7 v(xvco.ring1_n)=1.0"
    lines.append(f"""
vvdda vdda 0 {{vdd}}
vvddd vddd 0 {{vdd}}
vvssa vssa 0 0
vvssd vssd 0 0
ven en 0 {{vdd}}
vlow low 0 0
{bits}
* Preset control voltage behind the filter's output resistor
vpreset preset 0 {vctrl:.4f}
rpreset preset vctrl 8k
xbias en ib_cp ib_cml ib_c2c1 ib_c2c2 ib_vco vmid vwin_lo vwin_hi vdda vssa {bias}
* The pump's reference diode, which takes the reference the pump would sink
xpump_diode ib_cp ib_cp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5

xvco vctrl band0 band1 band2 band3 en ib_vco vco_p vco_n vdda vssa {vco}
xc0  vco_p vco_n low low c0_p c0_n mod0 ib_cml vdda vssa div23_cml
xc2c c0_p c0_n ck1 ib_c2c1 vdda vssa cml2cmos
xosc vco_p vco_n osc ib_c2c2 vdda vssa cml2cmos
cw_vco_p vco_p vssa 8f
cw_vco_n vco_n vssa 8f
cw_ck1 ck1 vssd 5f
cw_osc osc vssd 8f

{kick}
.option method=trap klu
.tran {step:.4e} {stop:.6e} 0 {step:.4e}
.control
set num_threads=1
run
wrdata {record} v(vco_p)-v(vco_n)
.endc
.end
""")
    return "\n".join(lines)


FROZEN = {}


def frozen_frequency(work, stage, band, vctrl):
    """Oscillator frequency with the pump frozen and vctrl preset, run once per point."""
    key = (stage, band, round(vctrl, 4))
    if key not in FROZEN:
        FROZEN[key] = frozen_run(work, stage, band, vctrl)
    return FROZEN[key]


def frozen_run(work, stage, band, vctrl):
    stop = T_SETTLE + COUNT_CYCLES / (RATIO * F_REF)
    name = f"cal_b{band}_v{vctrl:.3f}"
    waves, _ = run_ngspice(work, name, oscillator_deck(work, work / f"{name}.txt", stage, band, vctrl, stop), ["vco"])
    edges = measure.rising_edges(waves["time"], waves["vco"], 0.0)
    edges = edges[edges > T_SETTLE]
    return measure.frequency(edges, len(edges) - 1)


def calibrate(frequency_of, log, target=RATIO * F_REF):
    """Band search at vmid, nearer neighbour, gain at the window edges.

    frequency_of(band, vctrl) gives the oscillator's frequency; frequency falls
    as the band code rises. Returns band, pump code, vctrl and Kv.
    """
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        found = frequency_of(trial, VMID)
        log(f"search band {trial:2d}: {found / 1e9:.4f} GHz at vmid")
        if found >= target:
            band = trial
    frequencies = {band: frequency_of(band, VMID)}
    if band < 15:
        frequencies[band + 1] = frequency_of(band + 1, VMID)
    band = min(frequencies, key=lambda b: abs(frequencies[b] - target))
    log(f"band {band}: {frequencies[band] / 1e9:.4f} GHz at vmid, target {target / 1e9:.5f} GHz")

    points = [(v, frequency_of(band, v)) for v in (WINDOW[0], WINDOW[1])]
    points.insert(1, (VMID, frequencies[band]))
    volts, freqs = numpy.array(points).T
    fit = numpy.polyfit(volts, freqs, 2)
    if not freqs[0] < target < freqs[2]:
        raise LoopError(f"band {band} spans {freqs[0] / 1e9:.4f} to {freqs[2] / 1e9:.4f} GHz "
                        f"and misses {target / 1e9:.4f} GHz")
    roots = numpy.roots(fit - numpy.array([0, 0, target]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and WINDOW[0] <= r.real <= WINDOW[1]]
    if len(roots) != 1:
        raise LoopError(f"no single vctrl in the window gives {target / 1e9:.4f} GHz")
    vctrl = roots[0]
    kv = numpy.polyval(numpy.polyder(fit), vctrl)
    icp = 2 * numpy.pi * F_CROSS * (target / F_REF) / (R1 * kv)
    trim = int(numpy.clip(round(icp / ICP_UNIT - 1), 0, 15))
    log(f"kv {kv / 1e6:.1f} MHz/V, kv/f {kv / target:.3f} /V, vctrl {vctrl:.4f} V, "
        f"pump {icp * 1e6:.1f} uA -> trim {trim} ({(trim + 1) * 5} uA)")
    return band, trim, vctrl, kv


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

def closed_loop(work, stage, band, trim, vctrl, log):
    """Pre-run to find the divider's phase, then the closed loop."""
    release_after = T_SETTLE + 20e-9
    waves, _ = run_deck(work, "prerun", stage, band, trim, vctrl, release_after + 15e-9)
    edges = measure.rising_edges(waves["time"], waves["div"], 0.9)
    later = edges[edges > release_after]
    if later.size == 0:
        raise LoopError("no divider edge in the pre-run")
    target = later[0]
    first_reference = target + PHASE_STEP
    release = target - 0.3e-9
    stop = first_reference + T_RUN
    log(f"divider edge at {target * 1e9:.3f} ns, reference from {first_reference * 1e9:.3f} ns, "
        f"run to {stop * 1e6:.3f} us")
    started = time.process_time()
    waves, cpu = run_deck(work, "loop", stage, band, trim, vctrl, stop, release, first_reference)
    log(f"loop deck CPU {cpu:.0f} s (ngspice), script {time.process_time() - started:.0f} s")
    return waves


def figures(waves, log):
    """lock_error_ps and power_mw from the closed-loop waveforms."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    reference = measure.rising_edges(waves["time"], waves["ref"], vdd / 2)
    divider = measure.rising_edges(waves["time"], waves["div"], vdd / 2)
    reference = reference[reference > reference[0] + 0.5 / F_REF]
    divider = divider[divider > reference[0] - 0.5 / F_REF]
    error, means = measure.lock_error(reference, divider)
    window = 64 / F_REF
    stop = waves["time"][-1]
    supplies = [(vdd, -waves[name]) for name in ("idda", "iddd", "iddo")]
    power = measure.mean_power(waves["time"], supplies, stop - window, stop)
    parts = {name: measure.mean_power(waves["time"], [(vdd, -waves[name])], stop - window, stop)
             for name in ("idda", "iddd", "iddo")}
    log("window means " + ", ".join(f"{m * 1e12:.1f} ps" for m in means))
    log("power by supply " + ", ".join(f"{k} {v * 1e3:.2f} mW" for k, v in parts.items()))
    tail = measure.frequency(measure.rising_edges(waves["time"], waves["vco"], 0.0), 500)
    log(f"oscillator over the last 500 periods {tail / 1e9:.5f} GHz")
    return error, power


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
    kind = "transistor schematic" if stage == "transistor" else f"bring-up stage {stage}"
    top.set_title(f"Closed loop at {os.environ.get('SIGNOFF_CORNER', '?')}, ratio {RATIO}, {kind}", fontsize=10)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="closed-loop run of the synthesiser")
    parser.add_argument("--stage", choices=STAGES, default="transistor")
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
    if corner not in CORNERS_RUN:
        print(f"error: the closed loop at {corner or 'an unnamed corner'} is not run here; one run takes "
              f"about 45 minutes of CPU, and the two-run substitute for the extreme corners is not built yet",
              file=sys.stderr)
        return 1

    def log(message):
        print(f"# {message}", flush=True)

    try:
        band, trim, vctrl, kv = calibrate(lambda b, v: frozen_frequency(work, options.stage, b, v), log)
        waves = closed_loop(work, options.stage, band, trim, vctrl, log)
        error, power = figures(waves, log)
        plot(waves, options.plot or work / "lock_transient.png", options.stage)
    except (LoopError, measure.MeasureError) as problem:
        print(f"error: {problem}", file=sys.stderr)
        return 1
    print(f"lock_error_ps = {error * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
