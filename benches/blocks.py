# ------------------------------------------------------------------------------
# blocks.py    block measurement decks of the model bench
# ------------------------------------------------------------------------------
"""ngspice decks that measure each analog block at the corner being judged.

Every deck includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST and instantiates the
cells by port name, so that a cell that gains or renames a port only needs
its net in the block's table below.
"""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
DIVIDER_LEVEL = ROOT / "cells/top/divider.spice"
PARALLEL = int(os.environ.get("QUILTRA_MODEL_JOBS", "4"))

# Oscillator decks
# The floor lies 22 to 37 % below each band at vwin_lo at ss_hot and
# 125 degC (band 0 at 0.96 GHz, band 15 at 0.21 GHz), the slowest of every
# corner and temperature, to leave room for a retuned band.
VCO_FLOOR  = (0.70e9, 0.13e9)  # Hz, band 0 and band 15
VCO_RISE   = 0.9                # a higher vctrl gives at least this share of the frequency before
VCO_SETTLE = 24                 # rises skipped at the start, 16 to 0.1 % and half again
VCO_COUNT  = 8                  # periods counted
VCO_SPARE  = 2                  # floor periods of start-up
VCO_STEPS  = 40                 # time steps per period, at least

# Tracking gain deck, frequencies as shares of the band's at vmid
TRK_F_FIRST = 0.6               # sizes the first run, at the lowest trk
TRK_F_TOP   = 1.35              # highest expected, sets the time step
TRK_STEPS   = 50                # time steps per period there

# Ring start on its orbit, at the third stage's rising crossing, from the
# replica's DC swing (vdda - load_bias): the common mode lies ORBIT_CENTRE of
# it above load_bias and the first two stages ORBIT_SWING of it either side.
ORBIT_CENTRE = 0.4
ORBIT_SWING  = 0.18

# Pump compliance, at the ends of the DAC
COMPLIANCE_CODES = (0, 15)

# Divider decks, in output periods
DIV_RELEASE = 2.05e-9           # s, end of the reset
DIV_SETTLE  = 4                 # periods skipped after the reset
DIV_COUNT   = 11                # periods that must each count the modulus
DIV_SPARE   = 2

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class BlockError(Exception):
    """A deck that failed or a figure that it did not print."""


# ------------------------------------------------------------------------------
# Nets of each block, by port name
# ------------------------------------------------------------------------------
# A port that is not listed stops the deck, so a renamed port is never left
# floating.

BIAS_NETS = {"en": "en", "ib_cp": "ib_cp", "ib_cml": "ib_cml", "ib_c2c1": "ib_c2c1", "ib_c2c2": "ib_c2c2",
             "ib_vco": "ib_vco", "vmid": "vmid", "vwin_lo": "vwin_lo", "vwin_hi": "vwin_hi",
             "vdda": "vdda", "vssa": "vssa"}

VCO_NETS = {"vctrl": "vctrl", "trk": "trk", "vmid": "vmid", "band0": "band0", "band1": "band1", "band2": "band2", "band3": "band3",
            "en": "en", "ib": "ib_vco", "vco_p": "vco_p", "vco_n": "vco_n", "vdda": "vdda", "vssa": "vssa",
            "rst_n": "rst_n"}

# centred, as through calibration
TRACK_NETS = {"vctrl": "vctrl", "vmid": "vmid", "hold": "low", "centre": "en", "en": "en", "trk": "trk",
              "vdda": "vdda", "vssa": "vssa"}

CML_NETS = {"in_p": "vco_p", "in_n": "vco_n", "p": "low", "mod_in": "low", "out_p": "c0_p", "out_n": "c0_n",
            "mod_out": "mod0", "ib": "ib_cml", "vdda": "vdda", "vssa": "vssa", "rst_n": "rst_n"}

C2C_DIV_NETS = {"in_p": "c0_p", "in_n": "c0_n", "out": "ck1", "ib": "ib_c2c1", "vdda": "vdda", "vssa": "vssa",
                "rst_n": "rst_n"}

C2C_OSC_NETS = {"in_p": "vco_p", "in_n": "vco_n", "out": "osc", "ib": "ib_c2c2", "vdda": "vdda", "vssa": "vssa",
                "rst_n": "rst_n"}

FILTER_NETS = {"vctrl_cp": "vctrl_cp", "vctrl": "vctrl", "vssa": "vssa"}

CP_NETS = {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "miss": "miss", "freeze": "freeze",
           "preset": "preset", "psel0": "psel0", "psel1": "psel1",
           "trim0": "trim0", "trim1": "trim1", "trim2": "trim2", "trim3": "trim3", "ib": "ib_cp",
           "vmid": "vmid", "vwin_lo": "vwin_lo", "vwin_hi": "vwin_hi", "vctrl_cp": "vctrl_cp",
           "vlo": "vlo", "vhi": "vhi", "vdda": "vdda", "vssa": "vssa", "rst_n": "rst_n"}

PFD_NETS = {"ref": "ref", "div": "div", "arm": "arm", "osc": "osc", "up": "up", "upb": "upb", "dn": "dn",
            "dnb": "dnb", "miss": "miss", "vddd": "vddd", "vssd": "vssd", "rst_n": "rst_n"}

DIVIDER_NETS = {"vco_p": "vco_p", "vco_n": "vco_n", "w0": "w0", "w1": "w1", "w2": "w2", "w3": "w3", "w4": "w4",
                "div_out": "div_out", "ib_cml": "ib_cml", "ib_c2c": "ib_c2c1", "vdda": "vdda", "vssa": "vssa",
                "vddd": "vddd", "vssd": "vssd", "rst_n": "rst_n"}


# ------------------------------------------------------------------------------
# Netlist access
# ------------------------------------------------------------------------------

def subckt_ports(text, name):
    """Port names of a subcircuit in a netlist, continuation lines included."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+((?:.*\n)(?:\+.*\n)*)", text,
                      flags=re.MULTILINE | re.IGNORECASE)
    if match is None:
        raise BlockError(f"subcircuit {name} is not in the netlist")
    words = match.group(1).replace("\n+", " ").split()
    return [word for word in words if "=" not in word]


def subckt_body(text, name):
    """Lines of a subcircuit's body, continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?$(.*?)^\.ends", text,
                      flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if match is None:
        raise BlockError(f"subcircuit {name} is not in the netlist")
    body = re.sub(r"\n\+", " ", match.group(1))
    lines = []
    for line in body.splitlines():
        line = line.split(";")[0].strip()
        if line and not line.startswith("*"):
            lines.append(line)
    return lines


def instance(label, cell, nets, text):
    """An instance line of cell with every port taken from nets."""
    ports = subckt_ports(text, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise BlockError(f"{cell} has ports {missing} that the deck does not wire")
    return f"x{label} {' '.join(nets[port] for port in ports)} {cell}"


def kit_cells(names):
    """Text of the kit cells that a deck uses beyond those the netlist holds."""
    try:
        library = KIT_CELLS.read_text()
    except OSError as error:
        raise BlockError(f"cannot read the kit's cells: {error}") from None
    found = []
    for name in sorted(names):
        match = re.search(rf"^\.subckt {name} .*?^\.ends", library, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if match is None:
            raise BlockError(f"{name} is not in {KIT_CELLS}")
        found.append(match.group(0))
    return "\n\n".join(found) + "\n"


class Corner:
    """The corner's files and values, from signoff's environment."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                     "SIGNOFF_TEMP") if not environ.get(name)]
        if missing:
            raise BlockError(f"{', '.join(missing)} not set; run through signoff")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BlockError(f"{path} is missing")
        self.work = Path(environ["SIGNOFF_DIR"])
        self.name = environ.get("SIGNOFF_CORNER", "")
        try:
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
        except ValueError as error:
            raise BlockError(f"corner value: {error}") from None
        self.text = self.netlist.read_text()

    def header_at(self, temp):
        """A copy of the header at another temperature."""
        text = self.header.read_text()
        text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.MULTILINE)
        if count != 1:
            raise BlockError(f"the header holds {count} .temp lines")
        path = self.work / f"header_{temp:g}.spice"
        path.write_text(text)
        return path

    def start(self, title, header=None):
        return [f"{title}", f".include {header or self.header}", f".include {self.netlist}"]


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def run_deck(work, name, text):
    """Run one deck; return its figures and CPU seconds."""
    deck = work / f"{name}.sp"
    log = work / f"{name}.log"
    deck.write_text(text)
    errors_path = work / f"{name}.err"
    with open(log, "w") as stream, open(errors_path, "w") as errors_stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], stdout=stream, stderr=errors_stream,
                                   cwd=work, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = log.read_text(errors="replace")
    both = output + errors_path.read_text(errors="replace")
    errors = [line.strip() for line in both.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)
              or "simulation(s) aborted" in line or "could not find a valid modelname" in line]
    if process.returncode != 0 or errors:
        raise BlockError(f"ngspice failed on {deck.name} (exit {process.returncode}): "
                         f"{'; '.join(errors[:3]) or 'see ' + str(log)}")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, usage.ru_utime + usage.ru_stime


def run_all(work, decks):
    """Run decks {name: text} at most PARALLEL at a time; return {name: (figures, cpu)}."""
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {name: pool.submit(run_deck, work, name, text) for name, text in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def need(figures, *names):
    """The named figures of a deck, failing on any that it did not print or that is not finite."""
    values = []
    for name in names:
        value = figures.get(name)
        if value is None or not numpy.isfinite(value):
            raise BlockError(f"figure {name} was not printed")
        values.append(value)
    return values


# ------------------------------------------------------------------------------
# Common pieces
# ------------------------------------------------------------------------------

def supplies():
    return """
vvdda vdda 0 {vdd}
vvssa vssa 0 0
vvddd vddd 0 {vdd}
vvssd vssd 0 0
"""


def level(name, value):
    return f"v{name} {name} 0 {'{vdd}' if value else '0'}\n"


def bias_instance(corner):
    """bias_beta with the diode loads of the blocks it feeds beyond the deck's own."""
    return instance("bias", "bias_beta", BIAS_NETS, corner.text)


def bias_loads(names):
    lines = []
    for name in names:
        lines.append(f"xld_{name} {name} {name} vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 "
                     f"ad=1.16 as=1.16 pd=8.58 ps=8.58")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

def vco_floor(band):
    """Lowest frequency that a band can take in the window, at any corner and temperature.

    The runs of the oscillator decks are sized by cycles of this frequency,
    so a count cannot run past the end of a run.
    """
    return VCO_FLOOR[0] * (VCO_FLOOR[1] / VCO_FLOOR[0]) ** (band / 15)


def oscillator_loads(corner, text, tracking):
    """Bias, filter, ring and the ring's core loads of an oscillator deck, started on its orbit.

    With tracking the tracking cell drives trk centred; otherwise the deck drives trk itself.
    """
    lines = [bias_instance(corner), bias_loads(["ib_cp"]), instance("lf", "loop_filter", FILTER_NETS, text)]
    if tracking:
        lines.append(instance("trk", "vco_track", TRACK_NETS, text))
    lines += [instance("vco", "vco", VCO_NETS, text), instance("c0", "div23_cml", CML_NETS, text),
              instance("c2c", "cml2cmos", C2C_DIV_NETS, text), instance("osc", "cml2cmos", C2C_OSC_NETS, text)]
    lines.append("""
* wire loads as in the core
cw_vctrl   vctrl    vssa 5f
cw_vctrlcp vctrl_cp vssa 5f
cw_trk     trk      vssa 3f
cw_vco_p   vco_p    vssa 8f
cw_vco_n   vco_n    vssa 8f
cw_osc     osc      vssd 8f
cw_ck1     ck1      vssd 5f
""")
    lines.append(".param icm=1 ia=0.2\n.ic " + " ".join(orbit_conditions("xvco.", "")))
    return lines


def vco_deck(corner, bands, volts, header=None, expected=None):
    """Bands one after another, each at control voltages from the lowest up, with the loop's loads.

    bands maps each band to a rough upper frequency, which sets the time
    step, in the order run. vctrl_cp is held by a source, and the filter
    cell, the divider's CML cell with its converter and the output converter
    load the oscillator as in the core. Each run is sized by VCO_RISE times
    the frequency expected there. Without expected, that is the same point of
    the band before, scaled by the step between that band's points (or
    between the two bands before, for the first point), and while no such
    step is known the first run of a band is sized by the first frequency of
    the band before it, each later run by the frequency before it, and the
    first run of the deck by its floor. expected maps bands to frequencies
    at the same volts (the corner's own, for a deck at another temperature),
    and the run takes them times the ratio that the same point of the band
    before measured to its own expected value (in the first band, the point
    before). The band's top, so scaled, also sets the time step where it is
    below the rough upper frequency. So volts must rise, and bands are best
    given from the slowest. A run too short for its count runs again at the
    floor. Prints b{band}_f0, b{band}_f1, ... in Hz and the highest and
    lowest vco_p b{band}_h0, b{band}_l0, ... in V, in the order of volts, and
    an error line for any point whose count does not fit its run.
    """
    if list(volts) != sorted(volts):
        raise BlockError("the oscillator deck takes its control voltages in rising order")
    if not bands:
        raise BlockError("the oscillator deck needs a band")
    text = corner.text
    names = " ".join(str(band) for band in bands)
    lines = corner.start(f"model bench oscillator bands {names}", header)
    lines.append(supplies())
    lines.append(level("en", 1) + level("rst_n", 1) + level("low", 0))
    first = next(iter(bands))
    lines.append("".join(level(f"band{k}", (first >> k) & 1) for k in range(4)))
    lines.append(f"vhold vctrl_cp 0 {volts[0]:.6f}")
    lines += oscillator_loads(corner, text, tracking=True)
    steps = []
    for band, f_guess in bands.items():
        bits = "".join(f"alter vband{k} dc = {corner.vdd if (band >> k) & 1 else 0}\n" for k in range(4))
        steps.append(f"""
* band {band}
setplot const
{bits}let fhigh = {f_guess:.6e}
let fmin = {vco_floor(band):.6e}
{"" if expected is None else top_guess(max(expected[band]), len(volts) - 1)}""")
        for index, volt in enumerate(volts):
            guess = None if expected is None else expected[band][index]
            steps.append(vco_point(band, index, volt, guess, bits))
    state = "".join(f"let fband{k} = 0\nlet rise{k} = 0\nlet share{k} = 0\n" for k in range(len(volts)))
    lines.append(f"""
.option method=trap klu
.control
set num_threads=1
let settle = {VCO_SETTLE}
let count = {VCO_COUNT}
let spare = {VCO_SPARE}
let steps = {VCO_STEPS}
let rlast = {VCO_SETTLE + VCO_COUNT}
let flow = 0
let fstart = 0
let flast = 0
let scale = 0
{state}{''.join(steps)}
.endc
.end
""")
    return "\n".join(lines)


def top_guess(top, last):
    """Control lines that lower fhigh to the band's expected top, by the last band's share there."""
    return f"""let ftop = scale*{top:.6e}
if share{last} > 0
  let ftop = share{last}*{top:.6e}
end
if ftop > 0 and ftop < fhigh
  let fhigh = ftop
end
"""


def vco_point(band, index, volt, expected=None, bits=""):
    """Control lines of one oscillator run; the state between runs lives in the const plot.

    A run shorter than the floor's is measured only when it holds a rise
    more than the count needs, and otherwise runs again at the floor. The
    counted rises lie inside the shorter run, whose waveform up to its end is
    the longer run's, so the length only sets the CPU time.

    rise{index} holds the step to this point from the one before in the
    last band (from the last band's first point, for the first), fband{index}
    the last band's frequency here, share{index} the last band's share of its
    expected frequency here, and scale the last measured share of any point,
    which sizes the points of the first band.
    """
    before = "fstart" if index == 0 else f"fband{index - 1}"
    if expected is None:
        guess = f"let fguess = rise{index}*{before}"
    else:
        guess = (f"let fguess = scale*{expected:.6e}\n"
                 f"if share{index} > 0\n  let fguess = share{index}*{expected:.6e}\nend")
    fallback = "fstart" if index == 0 else "flast"
    if index == 0:
        learn = "  if fstart > 0\n    let rise0 = fnow/fstart\n  end\n"
    else:
        learn = f"  let rise{index} = fnow/{before}\n"
    if expected is not None:
        learn += f"  let scale = fnow/{expected:.6e}\n  let share{index} = scale\n"
    return f"""
setplot const
alter vhold dc = {volt:.6f}
{guess}
let flow = {VCO_RISE}*{fallback}
if fguess > 0
  let flow = {VCO_RISE}*fguess
end
if flow < fmin
  let flow = fmin
end
let fnow = 0
let again = 1
while again > 0
  let tstep = 1/(steps*fhigh)
  let tstop = (settle + count + spare)/flow
  let short = flow gt fmin
{orbit(bits + f"alter vhold dc = {volt:.6f}")}  destroy all
  tran $&tstep $&tstop 0 $&tstep
  let vd = v(vco_p) - v(vco_n)
  let nv = length(time)
  let above = vd gt 0
  let rising = above[1,nv-1] gt above[0,nv-2]
  let rises = floor(mean(rising)*(nv-1) + 0.5)
  let found = 0
  if short = 0 or rises > rlast
    let tfirst = -1
    let tlast = -1
    meas tran tfirst when vd=0 rise=$&settle > /dev/null
    meas tran tlast when vd=0 rise=$&rlast > /dev/null
    if tfirst > 0 and tlast > tfirst
      let found = count/(tlast - tfirst)
      meas tran top max v(vco_p) from=$&tfirst to=$&tlast > /dev/null
      meas tran bottom min v(vco_p) from=$&tfirst to=$&tlast > /dev/null
      set top_s = "$&top"
      set bottom_s = "$&bottom"
    end
  end
  set found_s = "$&found"
  setplot const
  let fnow = $found_s
  let again = 0
  if fnow = 0 and short = 1
    let flow = fmin
    let again = 1
  end
end
if fnow > 0
  echo b{band}_f{index} = $&fnow
  echo b{band}_h{index} = $top_s
  echo b{band}_l{index} = $bottom_s
{learn}{"  let fstart = fnow" + chr(10) if index == 0 else ""}  let fband{index} = fnow
  let flast = fnow
  if fnow > fhigh
    let fhigh = fnow
  end
else
  echo error: fewer than $&rlast cycles at band {band} vctrl {volt:.4f} above $&flow Hz
end
"""


def track_deck(corner, band, trks, vctrl, f_mid, f_top=None):
    """One band with vctrl_cp held at vctrl and trk driven by a source at each of trks in turn.

    The loads are those of vco_deck, less the tracking cell. The trk source
    is named vhold, so each point is a vco_point with f_mid, the band's
    frequency at vctrl, as its expected frequency. The first run is sized by
    TRK_F_FIRST times f_mid and each later one by the point before. The time
    step is a TRK_STEPS part of the period at f_top (TRK_F_TOP times f_mid
    unless given), and a point faster than that has fewer steps a period.
    Prints b{band}_f0, b{band}_f1, ... in the order of trks.
    """
    if not trks:
        raise BlockError("the tracking deck needs a trk level")
    if not f_mid > 0:
        raise BlockError(f"the tracking deck needs an expected frequency, got {f_mid}")
    text = corner.text
    lines = corner.start(f"model bench tracking gain band {band}")
    lines.append(supplies())
    lines.append(level("en", 1) + level("rst_n", 1) + level("low", 0))
    lines.append("".join(level(f"band{k}", (band >> k) & 1) for k in range(4)))
    lines.append(f"vset vctrl_cp 0 {vctrl:.6f}")
    lines.append(f"vhold trk 0 {trks[0]:.6f}")
    lines += oscillator_loads(corner, text, tracking=False)
    points = "".join(vco_point(band, index, trk, f_mid) for index, trk in enumerate(trks))
    state = "".join(f"let fband{k} = 0\nlet rise{k} = 0\nlet share{k} = 0\n" for k in range(len(trks)))
    lines.append(f"""
.option method=trap klu
.control
set num_threads=1
let settle = {VCO_SETTLE}
let count = {VCO_COUNT}
let spare = {VCO_SPARE}
let steps = {TRK_STEPS}
let rlast = {VCO_SETTLE + VCO_COUNT}
let flow = 0
let fstart = 0
let flast = 0
let scale = {TRK_F_FIRST}
{state}
setplot const
let fhigh = {f_top or TRK_F_TOP * f_mid:.6e}
let fmin = {vco_floor(band):.6e}
{points}
.endc
.end
""")
    return "\n".join(lines)


def orbit_conditions(ring, outputs):
    """.ic terms of the ring's six nodes in parameters icm and ia.

    ring prefixes the oscillator's own nodes and outputs its vco_p and vco_n.
    """
    levels = {"ring1_p": "icm+ia", "ring1_n": "icm-ia", "ring2_p": "icm-ia", "ring2_n": "icm+ia"}
    terms = [f"v({ring}{node})={{{value}}}" for node, value in levels.items()]
    return terms + [f"v({outputs}vco_p)={{icm}}", f"v({outputs}vco_n)={{icm}}"]


def orbit(levels):
    """Control lines that set icm and ia from the replica's swing at this point.

    The reset that takes the new parameters also drops every alter, so levels
    are given again after it.
    """
    lines = ["op",
             "let replica_swing = v(vdda) - v(xvco.load_bias)",
             f"let icm = v(xvco.load_bias) + {ORBIT_CENTRE}*replica_swing",
             f"let ia = {ORBIT_SWING}*replica_swing",
             "alterparam icm = $&icm",
             "alterparam ia = $&ia",
             "reset"] + levels.splitlines()
    return "".join(f"  {line}\n" for line in lines)


def band_figures(figures, band):
    """The figures of one band of an oscillator deck, without the band's prefix."""
    prefix = f"b{band}_"
    return {name[len(prefix):]: value for name, value in figures.items() if name.startswith(prefix)}


# ------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------

def pump_deck(corner, vhold, header=None, compliance=None, codes=True):
    """Up and down current per code, and leakage with the switches off, at vctrl_cp = vhold.

    The references and the pump's bias come from bias_beta. The pump sources
    into vctrl_cp, so i(vhold) is positive for current that charges the filter.
    Prints iup{c}, idn{c} and leak in amperes. With compliance, a list of
    distances from the rail in volts, it also prints for each code of
    COMPLIANCE_CODES the up current at vdd less each distance (cup{c}_{k})
    and the down current at each distance above ground (cdn{c}_{k}), in the
    order given. With codes false it prints only the leakage, which is
    taken at code 15 either way.
    """
    text = corner.text
    lines = corner.start("model bench pump currents", header)
    lines.append(supplies())
    lines.append(level("en", 1) + level("rst_n", 1) + level("preset", 0) + level("psel0", 0) + level("psel1", 0))
    lines.append("vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}\nvmiss miss 0 0\nvfreeze freeze 0 0")
    lines.append("".join(f"vtrim{k} trim{k} 0 0\n" for k in range(4)))
    lines.append(f"vhold vctrl_cp 0 {vhold:.6f}")
    lines.append(bias_instance(corner))
    lines.append(bias_loads(["ib_cml", "ib_c2c1", "ib_c2c2", "ib_vco"]))
    lines.append(instance("cp", "cp", CP_NETS, text))
    steps = []
    for code in range(16 if codes else 0):
        bits = "".join(f"alter vtrim{k} dc = {corner.vdd if (code >> k) & 1 else 0}\n" for k in range(4))
        steps.append(f"""{bits}alter vup dc = {corner.vdd}
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = {corner.vdd}
op
let value = i(vhold)
echo iup{code} = $&value
alter vup dc = 0
alter vupb dc = {corner.vdd}
alter vdn dc = {corner.vdd}
alter vdnb dc = 0
op
let value = -i(vhold)
echo idn{code} = $&value
""")
    sweep = []
    for code in (COMPLIANCE_CODES if compliance else ()):
        sweep.append("".join(f"alter vtrim{k} dc = {corner.vdd if (code >> k) & 1 else 0}\n" for k in range(4)))
        sweep.append(f"alter vup dc = {corner.vdd}\nalter vupb dc = 0\nalter vdn dc = 0\nalter vdnb dc = {corner.vdd}\n")
        for index, distance in enumerate(compliance):
            sweep.append(f"alter vhold dc = {corner.vdd - distance:.6f}\nop\nlet value = i(vhold)\n"
                         f"echo cup{code}_{index} = $&value\n")
        sweep.append(f"alter vup dc = 0\nalter vupb dc = {corner.vdd}\nalter vdn dc = {corner.vdd}\nalter vdnb dc = 0\n")
        for index, distance in enumerate(compliance):
            sweep.append(f"alter vhold dc = {distance:.6f}\nop\nlet value = -i(vhold)\n"
                         f"echo cdn{code}_{index} = $&value\n")
        sweep.append(f"alter vhold dc = {vhold:.6f}\n")
    lines.append(f"""
.control
set num_threads=1
{''.join(steps)}{''.join(sweep)}{"".join(f"alter vtrim{k} dc = {corner.vdd}{chr(10)}" for k in range(4))}alter vdn dc = 0
alter vdnb dc = {corner.vdd}
alter vmiss dc = {corner.vdd}
alter vfreeze dc = {corner.vdd}
op
let value = i(vhold)
echo leak = $&value
.endc
.end
""")
    return "\n".join(lines)


def detector_deck(corner, t_osc):
    """Reset width and the miss delay of the detector, driving the pump.

    A reference and divider edge 20 ps apart at 10 ns, with arm low, give the
    reset width as the width of DN. Then arm rises, and a lone reference edge
    at 30 ns with no divider edge raises miss. Prints reset_width and
    miss_delay in seconds, with the oscillator period t_osc.
    """
    text = corner.text
    lines = corner.start("model bench detector")
    lines.append(corner_kit(["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1"], corner))
    lines.append(supplies())
    lines.append(level("en", 1) + level("rst_n", 1) + level("preset", 0) + level("psel0", 0) + level("psel1", 0))
    lines.append("vfreeze freeze 0 0\n" + "".join(level(f"trim{k}", k in (0, 2)) for k in range(4)))
    lines.append("vhold vctrl_cp 0 {0.569*vdd}")
    lines.append("""
vref_src ref_src 0 pwl(0 0 10n 0 10.05n {vdd} 15n {vdd} 15.05n 0 30n 0 30.05n {vdd} 35n {vdd} 35.05n 0)
vdiv_src div_src 0 pwl(0 0 10.02n 0 10.07n {vdd} 13n {vdd} 13.05n 0)
varm_src arm_src 0 pwl(0 0 20n 0 20.05n {vdd})
""")
    lines.append(f"vosc_src osc_src 0 pulse(0 {{vdd}} 0 50p 50p {t_osc / 2 - 50e-12:.6e} {t_osc:.6e})")
    lines.append("""
xbuf_ref ref_src vssd vssd vddd vddd ref sky130_fd_sc_hd__buf_1
xbuf_div div_src vssd vssd vddd vddd div sky130_fd_sc_hd__buf_1
xbuf_arm arm_src vssd vssd vddd vddd arm sky130_fd_sc_hd__buf_1
xinv_osc osc_src vssd vssd vddd vddd osc sky130_fd_sc_hd__inv_1
""")
    lines.append(bias_instance(corner))
    lines.append(bias_loads(["ib_cml", "ib_c2c1", "ib_c2c2", "ib_vco"]))
    lines.append(instance("pfd", "pfd", PFD_NETS, text))
    lines.append(instance("cp", "cp", CP_NETS, text))
    lines.append("""
.nodeset v(xpfd.up_i)=0 v(xpfd.dn_i)=0
.control
set num_threads=1
tran 5p 45n 0 5p
let vhalf = v(vddd)[0]/2
let tdr = -1
let tdf = -1
let tup = -1
let tmiss = -1
let mpre = 2
meas tran tdr when v(dn)=$&vhalf rise=1 td=9n
meas tran tdf when v(dn)=$&vhalf fall=1 td=9n
meas tran tup when v(up)=$&vhalf rise=1 td=29n
meas tran tmiss when v(miss)=$&vhalf rise=1 td=20n
meas tran mpre max v(miss) from=21n to=29.9n
if tdr > 0 and tdf > tdr and tup > 0 and tmiss > tup and mpre < vhalf
  let width = tdf - tdr
  let delay = tmiss - tup
  echo reset_width = $&width
  echo miss_delay = $&delay
else
  echo error: detector reset or miss not measured
end
.endc
.end
""")
    return "\n".join(lines)


OFFSET_EDGE   = 80e-12          # rise and fall of ref and div at the detector's pins
OFFSET_AT     = 2.5e-9          # comparison, after the detector's own start-up reset
OFFSET_WINDOW = (-0.5e-9, 4.0e-9)   # charge window about the comparison


def offset_deck(corner, codes, vhold):
    """Net pump charge of a comparison with reference and divider edges together, per code.

    Both edges come from ideal sources on the detector's pins, so they cross
    together, with vctrl_cp held at vhold and arm low. Each code runs alone.
    The operating point leaves UP and DN high, and the detector's own reset
    clears them within 1.5 ns, so the comparison at OFFSET_AT starts from the
    cleared state, which the deck checks. The charge into vctrl_cp is taken
    over OFFSET_WINDOW about the comparison, which holds the pulses and the
    pump's recovery, with the leakage (under 0.05 fC) left in. Prints
    q{code} in coulombs (positive charges the filter) and w{code}, the width
    of DN, in seconds.
    """
    if not codes:
        raise BlockError("the offset deck needs a code")
    text = corner.text
    start, stop = OFFSET_AT + OFFSET_WINDOW[0], OFFSET_AT + OFFSET_WINDOW[1]
    lines = corner.start("model bench pump offset")
    lines.append(corner_kit(["sky130_fd_sc_hd__inv_1"], corner))
    lines.append(supplies())
    lines.append(level("en", 1) + level("rst_n", 1) + level("preset", 0) + level("psel0", 0) + level("psel1", 0))
    lines.append(level("arm", 0) + "vfreeze freeze 0 0\n" + "".join(f"vtrim{k} trim{k} 0 0\n" for k in range(4)))
    pulse = f"pulse(0 {{vdd}} {OFFSET_AT:.6e} {OFFSET_EDGE:.6e} {OFFSET_EDGE:.6e} 1n 10n)"
    lines.append(f"vref ref 0 {pulse}\nvdiv div 0 {pulse}")
    lines.append("vosc_src osc_src 0 pulse(0 {vdd} 0 50p 50p 0.45n 1n)\n"
                 "xinv_osc osc_src vssd vssd vddd vddd osc sky130_fd_sc_hd__inv_1")

    # The charge is integrated on a capacitor, because meas integ of the
    # source's current misread the pulses in trial runs
    lines.append(f"vhold hold 0 {vhold:.6f}\nvsense vctrl_cp hold 0\nfcharge 0 qpump vsense 1\n"
                 f"ccharge qpump 0 1p\nrcharge qpump 0 1e12")
    lines.append(bias_instance(corner))
    lines.append(bias_loads(["ib_cml", "ib_c2c1", "ib_c2c2", "ib_vco"]))
    lines.append(instance("pfd", "pfd", PFD_NETS, text))
    lines.append(instance("cp", "cp", CP_NETS, text))

    runs = []
    for code in codes:
        bits = "".join(f"alter vtrim{k} dc = {corner.vdd if (code >> k) & 1 else 0}\n" for k in range(4))
        runs.append(f"""{bits}tran 10p {stop:.6e} 0 10p
let qa = -1e30
let qb = -1e30
let ua = 1e30
let da = 1e30
let tdr = -1
let tdf = -1
meas tran qa find v(qpump) at={start:.6e}
meas tran qb find v(qpump) at={stop:.6e}
meas tran ua find v(up) at={start:.6e}
meas tran da find v(dn) at={start:.6e}
meas tran tdr when v(dn)=$&vhalf rise=1 td={start:.6e}
meas tran tdf when v(dn)=$&vhalf fall=1 td={start:.6e}
if qa > -1e29 and qb > -1e29 and ua < 0.1*vhalf and da < 0.1*vhalf and tdr > 0 and tdf > tdr
  let q = (qb - qa)*1e-12
  let width = tdf - tdr
  echo q{code} = $&q
  echo w{code} = $&width
else
  echo error: no comparison from a cleared detector at code {code}
end
""")
    lines.append(f"""
.ic v(qpump)=0
.control
set num_threads=1
let vhalf = {corner.vdd / 2:.6f}
{''.join(runs)}.endc
.end
""")
    return "\n".join(lines)


def corner_kit(names, corner):
    """Kit cells that the netlist does not already hold."""
    wanted = [name for name in names if not re.search(rf"^\.subckt {name}\b", corner.text,
                                                      flags=re.MULTILINE | re.IGNORECASE)]
    return kit_cells(wanted) if wanted else ""


# ------------------------------------------------------------------------------
# Preset
# ------------------------------------------------------------------------------

def preset_deck(corner, t_release, stop):
    """Step of the preset across the window, pump frozen, on the filter cell.

    A bench switch holds vctrl_cp at vwin_lo until t_release, when the
    buffer is pointed at vwin_hi (or, on a pump with a single preset, at
    vmid). Prints v_from, v_to (where vctrl ends), offset (v_to less the
    reference it was pointed at) and settle, the time after t_release from
    which vctrl stays within 1 % of the step of its final value.
    """
    text = corner.text
    ports = subckt_ports(text, "cp")
    lines = corner.start("model bench preset")
    lines.append(supplies())
    lines.append(level("en", 1) + level("rst_n", 1) + level("freeze", 1) + level("miss", 0))
    lines.append(level("up", 0) + level("upb", 1) + level("dn", 0) + level("dnb", 1))
    lines.append("".join(level(f"trim{k}", k in (0, 2)) for k in range(4)))
    step = f"pwl(0 0 {t_release:.6e} 0 {t_release + 50e-12:.6e} {{vdd}})"
    if "psel0" in ports:
        target = "vwin_hi"
        lines.append(f"vpsel0 psel0 0 {{vdd}}\nvpsel1 psel1 0 {step}")
        lines.append("vpreset preset 0 0")
    elif "preset" in ports:
        target = "vmid"
        lines.append(f"vpreset preset 0 {step}")
        lines.append("vpsel0 psel0 0 0\nvpsel1 psel1 0 0")
    else:
        raise BlockError("cp has neither psel0 nor preset")
    lines.append(bias_instance(corner))
    lines.append(bias_loads(["ib_cml", "ib_c2c1", "ib_c2c2", "ib_vco"]))
    lines.append(instance("cp", "cp", CP_NETS, text))
    lines.append(instance("lf", "loop_filter", FILTER_NETS, text))
    lines.append(f"""
* oscillator input and routing
cw_vctrl   vctrl    vssa 5f
cw_vctrlcp vctrl_cp vssa 5f
* bench hold at vwin_lo until release
ehold hold_level 0 vwin_lo 0 1
vhold_gate hold_gate 0 pwl(0 1 {t_release:.6e} 1 {t_release + 50e-12:.6e} 0)
shold vctrl_cp hold_level hold_gate 0 hold_switch
.model hold_switch sw(vt=0.5 vh=0.1 ron=10 roff=1e15)
.control
set num_threads=1
tran 5n {stop:.6e} 0 5n
let from = -1
let target = -1
let late = -1
meas tran from find v(vwin_lo) at={t_release * 0.9:.6e}
meas tran target find v({target}) at={stop * 0.99:.6e}
meas tran late find v(vctrl) at={stop * 0.9:.6e}
let last = length(time) - 1
let to = v(vctrl)[last]
let band = abs(to - from)*0.01
let err = abs(v(vctrl) - to)
let tset = -1
if abs(late - to) < 0.1*band
  meas tran tset when err=$&band cross=LAST
end
if from > 0 and target > 0 and tset > {t_release:.6e}
  let settle = tset - {t_release:.6e}
  let offset = to - target
  echo v_from = $&from
  echo v_to = $&to
  echo offset = $&offset
  echo settle = $&settle
else
  echo error: preset did not settle within the run
end
.endc
.end
""")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------

def divider_deck(corner, frequency, modulus, currents, record, levels=None):
    """The divider level at one input frequency and a static modulus.

    The input swings each side between levels (low, high), the oscillator's
    own at its top frequency, else 0.6 V below vdd, through 300 ohm, with
    the output converter on the same nodes and bias currents set to what
    bias_beta gives at this corner. The run holds DIV_SETTLE, DIV_COUNT and
    DIV_SPARE output periods after the reset. Writes div_out to record.
    """
    text = corner.text
    levels_text = DIVIDER_LEVEL.read_text()
    period = 1 / frequency
    if levels is None:
        low, high = "{vdd-0.6}", "{vdd}"
    else:
        low, high = (f"{value:.4f}" for value in levels)
        if not levels[0] < levels[1]:
            raise BlockError(f"divider input levels {levels} do not rise")
    lines = corner.start(f"model bench divider at {frequency / 1e9:.4f} GHz")
    kit = set(re.findall(r"\bsky130_fd_sc_hd__\w+", levels_text)) | {"sky130_fd_sc_hd__inv_1"}
    lines.append(corner_kit(sorted(kit), corner))
    lines.append(f".include {DIVIDER_LEVEL}")
    lines.append(supplies())
    lines.append(f"vrst_src rst_src 0 pwl(0 0 {DIV_RELEASE - 50e-12:.4e} 0 {DIV_RELEASE:.4e} {{vdd}})\n"
                 "erst rst_n 0 rst_src 0 1")
    lines.append("".join(level(f"w{k}", (modulus >> k) & 1) for k in range(5)))
    lines.append(f"""
iib_cml  ib_cml  0 {currents['ib_cml']:.6e}
iib_c2c1 ib_c2c1 0 {currents['ib_c2c1']:.6e}
iib_c2c2 ib_c2c2 0 {currents['ib_c2c2']:.6e}
vosp osc_p 0 pulse({low} {high} 0 {0.3 * period:.6e} {0.3 * period:.6e} {0.2 * period:.6e} {period:.6e})
vosn osc_n 0 pulse({high} {low} 0 {0.3 * period:.6e} {0.3 * period:.6e} {0.2 * period:.6e} {period:.6e})
rosp osc_p vco_p 300
rosn osc_n vco_n 300
cw_vco_p vco_p vssa 8f
cw_vco_n vco_n vssa 8f
""")
    lines.append(instance("osc", "cml2cmos", C2C_OSC_NETS, text))
    lines.append(instance("div", "divider", DIVIDER_NETS, levels_text))
    stop = DIV_RELEASE + (DIV_SETTLE + DIV_COUNT + DIV_SPARE) * modulus * period
    step = period / 25
    lines.append(f"""
xload div_out vssd vssd vddd vddd div_load sky130_fd_sc_hd__inv_1
.option method=trap
.control
set num_threads=1
tran {step:.6e} {stop:.6e} 0 {step:.6e} uic
wrdata {record} v(div_out)
.endc
.end
""")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

def bias_deck(corner, t_enable, stop):
    """Start-up of bias_beta when en rises with the supply up.

    Prints each output current at the end of the run and start, the time
    from en to the last entry of ib_cp into 2 % of its final value.
    """
    lines = corner.start("model bench bias start-up")
    lines.append(corner_kit(["sky130_fd_sc_hd__buf_2"], corner))
    lines.append(supplies())
    lines.append(f"ven_src en_src 0 pwl(0 0 {t_enable:.6e} 0 {t_enable + 50e-12:.6e} {{vdd}})")
    lines.append("xben en_src vssa vssa vdda vdda en sky130_fd_sc_hd__buf_2")
    lines.append(bias_instance(corner))
    names = ["ib_cp", "ib_cml", "ib_c2c1", "ib_c2c2", "ib_vco"]
    for name in names:
        lines.append(f"xld_{name} d_{name} d_{name} vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 "
                     f"ad=1.16 as=1.16 pd=8.58 ps=8.58\nvm_{name} d_{name} {name} 0")
    echoes = "".join(f"let value = i(vm_{name})[last]\necho {name} = $&value\n" for name in names)
    lines.append(f"""
.control
set num_threads=1
tran 1n {stop:.6e} 0 1n
let last = length(time) - 1
let final = i(vm_ib_cp)[last]
let err = abs(i(vm_ib_cp) - final)
let band = 0.02*abs(final)
let tset = -1
meas tran tset when err=$&band cross=LAST
{echoes}
if tset > {t_enable:.6e} and final > 1e-6
  let start = tset - {t_enable:.6e}
  echo start = $&start
else
  echo error: bias did not start
end
.endc
.end
""")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

def filter_devices(corner):
    """The filter's devices, sorted into R1, C1, C2, R3 and C3 by where they connect."""
    ports = subckt_ports(corner.text, "loop_filter")
    if ports[:2] != ["vctrl_cp", "vctrl"]:
        raise BlockError(f"loop_filter ports {ports} do not begin with vctrl_cp vctrl")
    ground = ports[2]
    resistors, capacitors = [], []
    for line in subckt_body(corner.text, "loop_filter"):
        words = line.split()
        model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
        if model is None:
            raise BlockError(f"filter line not read: {line}")
        nodes = words[1:words.index(model)]
        params = " ".join(words[words.index(model) + 1:])
        if "cap" in model:
            capacitors.append((words[0], nodes[:2], model, params))
        elif "res" in model:
            resistors.append((words[0], nodes[:2], model, params, nodes[2:]))
        else:
            raise BlockError(f"filter device {words[0]} is neither resistor nor capacitor")
    roles = {"r1": [], "c1": [], "c2": [], "r3": [], "c3": []}
    zero = None
    for device in resistors:
        ends = set(device[1])
        if ends == {"vctrl_cp", "vctrl"}:
            roles["r3"].append(device)
        elif "vctrl_cp" in ends:
            roles["r1"].append(device)
            zero = (ends - {"vctrl_cp"}).pop()
        else:
            raise BlockError(f"filter resistor {device[0]} joins {device[1]}")
    for device in capacitors:
        ends = set(device[1])
        if ground not in ends:
            raise BlockError(f"filter capacitor {device[0]} does not return to {ground}")
        node = (ends - {ground}).pop()
        role = {"vctrl_cp": "c2", "vctrl": "c3", zero: "c1"}.get(node)
        if role is None:
            raise BlockError(f"filter capacitor {device[0]} sits on {node}")
        roles[role].append(device)
    empty = [role for role, devices in roles.items() if not devices]
    if empty or len(roles["r1"]) != 1 or len(roles["r3"]) != 1:
        raise BlockError(f"filter roles not found: {empty or 'resistors in parallel'}")
    return roles


def filter_deck(corner, roles):
    """Each filter device alone at the corner: C from 1 MHz AC, R from DC.

    Prints one figure per role, summing parallel capacitors.
    """
    lines = corner.start("model bench filter values")
    echoes = []
    for role, devices in roles.items():
        parts = []
        for index, device in enumerate(devices):
            node = f"n_{role}_{index}"
            if role.startswith("c"):
                lines.append(f"v{role}_{index} {node} 0 dc 0 ac 1")
                lines.append(f"x{role}_{index} {node} 0 {device[2]} {device[3]}")
                parts.append(f"imag(i(v{role}_{index}))")
            else:
                body = " 0" * len(device[4])
                lines.append(f"v{role}_{index} {node} 0 dc 0 ac 1")
                lines.append(f"x{role}_{index} {node} 0{body} {device[2]} {device[3]}")
                parts.append(f"real(i(v{role}_{index}))")
        if role.startswith("c"):
            echoes.append(f"let value = -({' + '.join(parts)})/(2*pi*1e6)\necho {role} = $&value")
        else:
            echoes.append(f"let value = -1/({parts[0]})\necho {role} = $&value")
    lines.append(f"""
.control
set num_threads=1
ac lin 1 1e6 1e6
{chr(10).join(echoes)}
.endc
.end
""")
    return "\n".join(lines)
