# ------------------------------------------------------------------------------
# test_bench_measures.py    known-answer tests of the benches' control measures
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "measure"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")
FAILURE = re.compile(r"^\s*error\b|failed!", re.IGNORECASE)


class Run:
    """The printed output of one ngspice run, stdout and stderr together."""

    def __init__(self, text):
        self.text = text
        self.lines = text.split("\n")

    def figure(self, name):
        """The number printed as 'name = number', or None."""
        found = None
        for line in self.lines:
            match = FIGURE.match(line)
            if match and match[1] == name:
                try:
                    found = float(match[2])
                except ValueError:
                    found = None
        return found

    @property
    def failed(self):
        return any(FAILURE.search(line) for line in self.lines)

    def has(self, words):
        return any(words in line for line in self.lines)


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, TMPDIR="/tmp"))
    return Run(done.stdout + "\n" + done.stderr)


def pwl(name, node, points, reference="0"):
    """A PWL voltage source through the (time, volts) points, five to a line."""
    words = [f"{time:.6e} {volts:.6g}" for time, volts in points]
    rows = [" ".join(words[start:start + 5]) for start in range(0, len(words), 5)]
    return f"{name} {node} {reference} pwl(" + "\n+ ".join(rows) + ")"


def toggles(crossings, start_high=False, high=1.8, edge=20e-12):
    """PWL points of a logic signal that crosses mid-rail at each given time."""
    level = high if start_high else 0.0
    points = [(0.0, level)]
    for time in crossings:
        points += [(time - edge / 2, level), (time + edge / 2, high - level)]
        level = high - level
    return points


def pulses(rises, width):
    """Crossing times of high pulses of one width starting at each rise."""
    return [time for rise in rises for time in (rise, rise + width)]


# ------------------------------------------------------------------------------
# Pad duty cycle (output bench)
# ------------------------------------------------------------------------------

# The pad is a 1 GHz pulse through 50 ohm into 1 pF. The mid-rail crossings of
# a pulse with 10 ps edges are its width plus 10 ps apart, and the RC delays
# both edges alike. The driver current is 1.8 mA in rload plus 1 mA/V times
# the pad voltage, whose mean over whole periods is 1.8 V times the duty.
def duty_deck(duty=0.47, inverted=False, cycles=0, step=5e-12, vco=True):
    levels = "1.8 0" if inverted else "0 1.8"
    count = f" {cycles}" if cycles else ""
    lines = [
        "duty known answer",
        "vddo vddo 0 1.8",
        "rload vddo 0 1k",
        "gdrv vddo 0 pad 0 1m",
        f"vsrc src 0 pulse({levels} 0.1n 10p 10p {duty * 1e-9 - 10e-12:.6e} 1n{count})",
        "rpad src pad 50",
        "cpad pad 0 1p",
        "vosc vco_p 0 pulse(1.2 1.8 0 0.1n 0.1n 0.4n 1n)" if vco else "rosc vco_q 0 1k",
        ".control",
        "set num_threads=1",
        f"tran {step:g} 42n 0 {step:g}",
        'set fo = "1e9"',
        'set code_s = "7"',
        'set vc_s = "0.61"',
        f".include {MEASURE / 'duty.inc'}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def test_duty_of_a_known_pulse(tmp_path):
    run = run_deck(tmp_path, "duty", duty_deck())
    assert not run.failed, run.text
    assert run.figure("duty_cycle_pct") == pytest.approx(47.0, abs=0.02)
    assert run.figure("fosc_ghz") == pytest.approx(1.0, abs=1e-4)
    assert run.figure("idd_ma") == pytest.approx(1.8 + 1.8 * 0.47, abs=0.002)
    assert run.figure("swing_v") == pytest.approx(0.6, abs=1e-3)
    assert run.figure("band") == 7
    assert run.figure("vctrl_v") == pytest.approx(0.61)


def test_duty_of_swapped_edges(tmp_path):
    run = run_deck(tmp_path, "swapped", duty_deck(inverted=True))
    assert not run.failed, run.text
    assert run.figure("duty_cycle_pct") == pytest.approx(53.0, abs=0.02)
    assert run.figure("idd_ma") == pytest.approx(1.8 + 1.8 * 0.53, abs=0.002)


def test_duty_at_the_bench_step(tmp_path):
    # The bench takes 50 steps a period. Linear interpolation of the pad's RC
    # edges then reads about 0.1 % of duty low, which bounds its resolution.
    run = run_deck(tmp_path, "coarse", duty_deck(step=20e-12))
    assert not run.failed, run.text
    assert run.figure("duty_cycle_pct") == pytest.approx(47.0, abs=0.15)


def test_duty_needs_enough_edges(tmp_path):
    # 30 pulses leave 14 rising edges after the 16 cycles that are skipped
    run = run_deck(tmp_path, "few", duty_deck(cycles=30))
    assert run.has("error: the pad made only 14 rising edges")
    assert run.figure("duty_cycle_pct") is None
    assert run.figure("idd_ma") is None


def test_duty_needs_every_vector(tmp_path):
    run = run_deck(tmp_path, "missing", duty_deck(vco=False))
    assert run.has("error: the transient lacks")
    assert run.figure("duty_cycle_pct") is None
    assert run.figure("swing_v") is None


# ------------------------------------------------------------------------------
# Reset state (start bench)
# ------------------------------------------------------------------------------

def reset_deck(levels, lists, supply=1.6):
    """An operating point with each node held at its level, then the check."""
    lines = ["reset state known answer", f"vdda vdda 0 {supply}"]
    lines += [f"v{number} {node} 0 {volts}" for number, (node, volts) in enumerate(levels.items())]
    lines += [f"r{number} {node} 0 1meg" for number, node in enumerate(levels)]
    lines += [".control", "set num_threads=1", "op", lists, f".include {MEASURE / 'reset_state.inc'}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


SMALL_LISTS = "set cml_pos = ( xa.p xb.p )\nset cml_neg = ( xa.n xb.n )\nset cmos_nodes = ( xc.q d )"


def small_levels(**changes):
    # Both CML pairs 0.5 V apart, one each way, and both CMOS nodes near a rail
    levels = {"xa.p": 1.5, "xa.n": 1.0, "xb.p": 1.0, "xb.n": 1.5, "xc.q": 0.05, "d": 1.55}
    return levels | {name.replace("_", "."): volts for name, volts in changes.items()}


def test_reset_state_all_set(tmp_path):
    run = run_deck(tmp_path, "set", reset_deck(small_levels(), SMALL_LISTS))
    assert not run.failed, run.text
    assert run.figure("op_unset_nodes") == 0


@pytest.mark.parametrize("changes, unset", [
    ({"xa_p": 1.29}, 1),             # 0.29 V apart
    ({"xa_p": 1.31}, 0),             # 0.31 V apart
    ({"xb_n": 0.71, "xb_p": 1.0}, 1),  # 0.29 V apart, complement low
    ({"xc_q": 0.35}, 1),             # 0.22 of 1.6 V from ground
    ({"xc_q": 0.30}, 0),             # 0.19 of 1.6 V from ground
    ({"d": 1.25}, 1),                # 0.22 of 1.6 V from the supply
    ({"d": 1.30}, 0),                # 0.19 of 1.6 V from the supply
    ({"xa_p": 1.1, "d": 0.8}, 2),
])
def test_reset_state_counts_unset_nodes(tmp_path, changes, unset):
    run = run_deck(tmp_path, "unset", reset_deck(small_levels(**changes), SMALL_LISTS))
    assert not run.failed, run.text
    assert run.figure("op_unset_nodes") == unset


@pytest.mark.parametrize("lists", [
    "set cml_pos = ( xa.p xb.p )\nset cml_neg = ( xa.n xz.n )\nset cmos_nodes = ( xc.q d )",
    "set cml_pos = ( xa.p xb.p )\nset cml_neg = ( xa.n xb.n )\nset cmos_nodes = ( xc.q xd.q )",
    "set cml_pos = ( xa.p xb.p )\nset cml_neg = ( xa.n )\nset cmos_nodes = ( xc.q d )",
    "set cml_pos = ( )\nset cml_neg = ( )\nset cmos_nodes = ( )",
], ids=["missing pair side", "missing node", "unequal pair lists", "nothing to check"])
def test_reset_state_needs_every_node(tmp_path, lists):
    run = run_deck(tmp_path, "missing", reset_deck(small_levels(), lists))
    assert run.has("nodes of the reset check are missing")
    assert run.figure("op_unset_nodes") is None


def start_lists():
    """The start bench's own node lists, from its control block."""
    text = (ROOT / "benches" / "start.sp").read_text()
    lists = re.search(r"(?ms)^set cml_pos = .*?(?=^\.include)", text)[0]
    joined = re.sub(r"\n\+", " ", re.sub(r"(?m)^\*.*\n", "", lists))
    names = {name: words.split() for name, words in re.findall(r"set (\w+) = \(([^)]*)\)", joined)}
    return lists, names


def test_reset_state_of_the_start_bench_lists(tmp_path):
    lists, names = start_lists()
    assert [len(names[key]) for key in ("cml_pos", "cml_neg", "cmos_nodes")] == [6, 6, 35]
    levels = {name: 1.8 for name in names["cml_pos"] + names["cmos_nodes"]} | {name: 1.2 for name in names["cml_neg"]}
    levels |= {name: 0.0 for name in names["cmos_nodes"][::2]}
    run = run_deck(tmp_path, "bench", reset_deck(levels, lists, supply=1.8))
    assert not run.failed, run.text
    assert run.figure("op_unset_nodes") == 0
    run = run_deck(tmp_path, "bench_one", reset_deck(levels | {"xconv.q": 0.9, "xdut.xc0.mb": 1.6}, lists, supply=1.8))
    assert run.figure("op_unset_nodes") == 2
    assert run.has("unset node xconv.q")
    assert run.has("unset latch xdut.xc0.m")


# ------------------------------------------------------------------------------
# Counts after release (start and divider benches)
# ------------------------------------------------------------------------------

# The oscillator edges fall on multiples of TP, so the first after release at
# 6.3 TP is edge 1 at 7 TP. ck1 rises 0.3 TP after every second oscillator edge
# and is high for one TP, and div_out rises 0.6 TP after an oscillator edge.
TP = 1e-9
RELEASE = 6.3 * TP


def count_sources(first, periods, last_ck1=None, early=True):
    """div_out ending the first count after release on oscillator edge first,
    then the given periods, with ck1's last rise before it on edge last_ck1."""
    last_ck1 = first if last_ck1 is None else last_ck1
    osc = [RELEASE + (0.7 + index) * TP for index in range(200)]
    ck1_rises = [osc[index - 1] + 0.3 * TP for index in range(1, last_ck1 + 1) if (last_ck1 - index) % 2 == 0]
    div_rises = [osc[first - 1] + 0.6 * TP]
    for period in periods:
        div_rises.append(div_rises[-1] + period * TP)
    before = [3e-9] if early else []
    return [pwl("vck1", "xdut.ck1", toggles(pulses([3.3e-9] + ck1_rises, TP))),
            pwl("vdiv", "div_out", toggles(pulses(before + div_rises, 2 * TP)))], div_rises[-1]


def restart_deck(first, periods, last_ck1=None, ck1=True):
    sources, end = count_sources(first, periods, last_ck1)
    lines = ["restart counts known answer", *sources[ck1 ^ 1:], "rl div_out 0 1meg",
             ".control", "set num_threads=1",
             "setplot const", f"let tpv = {TP:g}", f"let trv = {RELEASE / TP:g}*tpv", "let modulus = 11",
             f"tran 10p {end + 3 * TP:.6e} 0 10p",
             f".include {MEASURE / 'restart_counts.inc'}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_restart_counts_known_sequence(tmp_path):
    run = run_deck(tmp_path, "eleven", restart_deck(11, [11, 11]))
    assert not run.failed, run.text
    assert run.has("counts after release: 11 11 11")
    assert run.figure("restart_count_errors") == 0


@pytest.mark.parametrize("first, periods, counts, errors", [
    (11, [10, 11], "11 10 11", 1),
    (11, [11, 12], "11 11 12", 1),
    (10, [11, 11], "10 11 11", 1),
    (12, [11, 11], "12 11 11", 1),
    (11, [12, 10], "11 12 10", 2),
    (11, [10, 12], "11 10 12", 2),
    (9, [6, 22], "9 6 22", 3),
])
def test_restart_counts_each_wrong_period(tmp_path, first, periods, counts, errors):
    run = run_deck(tmp_path, "wrong", restart_deck(first, periods))
    assert not run.failed, run.text
    assert run.has(f"counts after release: {counts}")
    assert run.figure("restart_count_errors") == errors


def test_restart_first_count_takes_ck1_rising_edges(tmp_path):
    # ck1 falls one TP after each rise. A count from its falling edges, or from
    # a rise after div_out, would not read 11.
    run = run_deck(tmp_path, "ck1", restart_deck(11, [11, 11], last_ck1=11))
    assert run.has("counts after release: 11 11 11")
    run = run_deck(tmp_path, "ck1_early", restart_deck(11, [11, 11], last_ck1=9))
    assert run.has("counts after release: 9 11 11")
    assert run.figure("restart_count_errors") == 1


def test_restart_counts_too_few_edges(tmp_path):
    run = run_deck(tmp_path, "few", restart_deck(11, [11]))
    assert run.has("only 2 divider edges after release")
    assert run.figure("restart_count_errors") == 3


def test_restart_counts_need_ck1(tmp_path):
    run = run_deck(tmp_path, "no_ck1", restart_deck(11, [11, 11], ck1=False))
    assert run.has("error: the transient lacks")
    assert run.figure("restart_count_errors") is None


# ------------------------------------------------------------------------------
# Divider sequence (divider bench)
# ------------------------------------------------------------------------------

MODULI = [8, 5, 6, 16, 7]


def divider_deck(first, periods, moduli=None, ck1=True, vddd=True, stop_after=None):
    """Counts against moduli. vdda draws 1.8 mA and vddd 0.9 mA in the window,
    and vdda 10 mA more before the window opens at the first divider edge."""
    moduli = [first, *periods] if moduli is None else moduli
    sources, end = count_sources(first, periods)
    window = RELEASE + (first - 0.3) * TP
    stop = end + 3 * TP if stop_after is None else stop_after
    lines = ["divider counts known answer", *sources[ck1 ^ 1:], "rl div_out 0 1meg",
             "vdda vdda 0 1.8", "ra vdda 0 1k",
             f"ia vdda 0 pwl(0 10m {window - 2 * TP:.6e} 10m {window - 1.9 * TP:.6e} 0)"]
    lines += ["vddd vddd 0 1.8", "rd vddd 0 2k"] if vddd else []
    lines += [".control", "set num_threads=1", "setplot const", f"let tpv = {TP:g}",
              f"let trv = {RELEASE / TP:g}*tpv", f"set ta_text = \"{window:.6e}\"",
              "set moduli = ( " + " ".join(map(str, moduli)) + " )",
              f"tran 10p {stop:.6e} 0 10p",
              f".include {MEASURE / 'divider_counts.inc'}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_divider_counts_known_sequence(tmp_path):
    run = run_deck(tmp_path, "sequence", divider_deck(MODULI[0], MODULI[1:]))
    assert not run.failed, run.text
    assert run.figure("count_errors") == 0
    assert run.figure("counts_checked") == 5
    assert run.figure("idd_ma") == pytest.approx(2.7, abs=0.005)


@pytest.mark.parametrize("periods, message", [
    ([4, 6, 16, 7], "period 2 counted 4 expected 5"),
    ([5, 6, 16, 6], "period 5 counted 6 expected 7"),
    ([5, 6, 17, 7], "period 4 counted 17 expected 16"),
])
def test_divider_one_period_off_is_one_error(tmp_path, periods, message):
    run = run_deck(tmp_path, "off", divider_deck(MODULI[0], periods, moduli=MODULI))
    assert not run.failed, run.text
    assert run.has(message)
    assert run.figure("count_errors") == 1
    assert run.figure("counts_checked") == 5


@pytest.mark.parametrize("periods", [[6, 5, 16, 7], [5, 6, 7, 16]])
def test_divider_swapped_periods_are_two_errors(tmp_path, periods):
    run = run_deck(tmp_path, "swapped", divider_deck(MODULI[0], periods, moduli=MODULI))
    assert run.figure("count_errors") == 2


@pytest.mark.parametrize("first", [7, 9])
def test_divider_first_count_wrong(tmp_path, first):
    run = run_deck(tmp_path, "first", divider_deck(first, MODULI[1:], moduli=MODULI))
    assert run.has(f"first period after release counted {first} expected 8")
    assert run.figure("count_errors") == 1


def test_divider_periods_past_the_run_are_errors(tmp_path):
    deck = divider_deck(MODULI[0], MODULI[1:3], moduli=MODULI)
    run = run_deck(tmp_path, "short", deck)
    assert not run.failed, run.text
    assert run.figure("count_errors") == 2
    assert run.figure("counts_checked") == 3


def test_divider_without_an_edge_fails(tmp_path):
    run = run_deck(tmp_path, "none", divider_deck(MODULI[0], MODULI[1:], stop_after=12e-9))
    assert run.has("error: the divider made no edge")
    assert run.figure("count_errors") is None
    assert run.figure("idd_ma") is None


@pytest.mark.parametrize("missing", ["ck1", "vddd"])
def test_divider_needs_every_vector(tmp_path, missing):
    run = run_deck(tmp_path, "missing", divider_deck(MODULI[0], MODULI[1:], **{missing: False}))
    assert run.has("error: the transient lacks")
    assert run.figure("count_errors") is None


# ------------------------------------------------------------------------------
# Pad pulses (gate bench)
# ------------------------------------------------------------------------------

# Clock period 1 ns, reference 10 ns, reset released at 10 ns, the sweep from
# 79 ns. The clock runs at the pad from 12 to 37 ns, the reference is selected
# from 40 to 71 ns and runs from 41 to 66 ns, and the clock returns at 80 ns.
def gate_crossings(reset_pulses=2, clock_shorts=(), reference_high=4.8, sweep_shorts=(0.46,), clock_halves=50):
    crossings = pulses([2e-9 + 2e-9 * index for index in range(reset_pulses)], 0.5e-9)
    clock = [12e-9 + 0.5e-9 * index for index in range(clock_halves)]
    for position, width in zip((9, 31), clock_shorts):
        clock[position] = clock[position - 1] + width * 1e-9
    crossings += clock
    crossings += pulses([41e-9, 51e-9, 61e-9], reference_high * 1e-9)
    sweep = [80e-9 + 0.5e-9 * index for index in range(16)]
    for position, width in zip((5, 11), sweep_shorts):
        sweep[position] = sweep[position - 1] + width * 1e-9
    return crossings + sweep


def gate_deck(crossings, sel=True):
    lines = ["pad pulses known answer", "vddo vddo 0 1.8", pwl("vpad", "pad", toggles(crossings)), "rpad pad 0 1meg",
             "vp_tper p_tper 0 1n", "vp_tref p_tref 0 10n", "vp_trst p_trst 0 10n", "vp_swp p_sweep 0 79n"]
    if sel:
        lines.append(pwl("vsel", "sel", toggles([40e-9, 71e-9])))
    lines += [".tran 20p 92n 0 20p", ".control", "set num_threads=1", "run",
              f".include {MEASURE / 'pad_pulses.inc'}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_pad_pulses_known_shares(tmp_path):
    run = run_deck(tmp_path, "known", gate_deck(gate_crossings(reference_high=4.2)))
    assert not run.failed, run.text
    assert run.figure("reset_pad_pulses") == 2
    assert run.figure("min_pulse_pct") == pytest.approx(42.0, abs=0.01)
    assert run.figure("sweep_min_pulse_pct") == pytest.approx(46.0, abs=0.01)


@pytest.mark.parametrize("count", [0, 1, 3])
def test_pad_pulses_under_reset(tmp_path, count):
    run = run_deck(tmp_path, "reset", gate_deck(gate_crossings(reset_pulses=count)))
    assert run.figure("reset_pad_pulses") == count


@pytest.mark.parametrize("shorts", [(0.39, 0.41), (0.41, 0.39)])
def test_pad_pulses_shortest_in_either_order(tmp_path, shorts):
    run = run_deck(tmp_path, "order", gate_deck(gate_crossings(clock_shorts=shorts, sweep_shorts=(0.44, 0.47))))
    assert not run.failed, run.text
    assert run.figure("min_pulse_pct") == pytest.approx(39.0, abs=0.01)
    assert run.figure("sweep_min_pulse_pct") == pytest.approx(44.0, abs=0.01)


@pytest.mark.parametrize("shorts", [(0.44, 0.45), (0.45, 0.44)])
def test_pad_pulses_shortest_in_the_sweep_in_either_order(tmp_path, shorts):
    run = run_deck(tmp_path, "sweep", gate_deck(gate_crossings(clock_shorts=(0.43,), sweep_shorts=shorts)))
    assert not run.failed, run.text
    assert run.figure("min_pulse_pct") == pytest.approx(43.0, abs=0.01)
    assert run.figure("sweep_min_pulse_pct") == pytest.approx(44.0, abs=0.01)


def test_pad_pulses_need_forty_after_reset(tmp_path):
    crossings = [time for time in gate_crossings(clock_halves=10) if time < 70e-9]
    run = run_deck(tmp_path, "few", gate_deck(crossings))
    assert run.has("error: the pad made only 15 pulses")
    assert run.figure("min_pulse_pct") is None


def test_pad_pulses_need_a_sweep_pulse(tmp_path):
    crossings = [time for time in gate_crossings() if time < 70e-9]
    run = run_deck(tmp_path, "no_sweep", gate_deck(crossings))
    assert run.has("error: no pad pulse during the enable sweep")
    assert run.figure("min_pulse_pct") == pytest.approx(48.0, abs=0.01)
    assert run.figure("sweep_min_pulse_pct") is None


def test_pad_pulses_need_the_select(tmp_path):
    run = run_deck(tmp_path, "no_sel", gate_deck(gate_crossings(), sel=False))
    assert run.has("error: the transient lacks")
    assert run.figure("min_pulse_pct") is None


# ------------------------------------------------------------------------------
# Oscillator point (vco bench)
# ------------------------------------------------------------------------------

# vd rises every 0.5 ns from 1 ns for 12 edges, then every 0.4 ns, so rises 10
# to 34 span 24 periods in 9.8 ns (5.5 to 15.3 ns). vco_p swings 1.2 to 1.8 V,
# 0.2 V higher before 5.1 ns and 0.2 V lower after 15.6 ns, and vdda draws
# 1.8 mA with 10 mA more outside 5.2 to 15.6 ns.
def point_rises(total=40):
    rises = [1e-9 + 0.5e-9 * index for index in range(12)]
    while len(rises) < total:
        rises.append(rises[-1] + 0.4e-9)
    return rises[:total]


def point_deck(rises, vdda=True):
    crossings = pulses(rises, 0.2e-9)
    lines = ["oscillator point known answer",
             pwl("vp", "vco_p", toggles(crossings, high=0.6), reference="bump_p"),
             "vbump bump_p base 0 pwl(0 0.2 5.0n 0.2 5.1n 0 15.6n 0 15.7n -0.2)", "vbase base 0 1.2",
             pwl("vn", "vco_n", toggles(crossings, start_high=True, high=0.6), reference="base"),
             "rp vco_p 0 1meg", "rn vco_n 0 1meg"]
    if vdda:
        lines += ["vdda vdda 0 1.8", "ra vdda 0 1k", "ia vdda 0 pwl(0 10m 5.1n 10m 5.2n 0 15.6n 0 15.7n 10m)"]
    # the cell's own supply draws 1 mA at 1.6 V, and the replica's gate sits 0.5 V under it
    lines += ["vosc vosc 0 1.6", "rosc vosc 0 1.6k", "vbias xdut.load_bias 0 1.1"]
    lines += [".control", "set num_threads=1", "setplot const",
              "let fmap = unitvec(48)", "let imap = unitvec(48)", "let amap = unitvec(48)",
              "let pmap = unitvec(48)", "let rmap = unitvec(48)",
              "let settle = 10", "let count = 24", "let failures = 0",
              "let code = 5", "let point = 1", "let vnow = 1.0",
              "tran 5p 22n 0 5p",
              f".include {MEASURE / 'vco_point.inc'}",
              "let f_slot = fmap[16]", "let i_slot = imap[16]", "let a_slot = amap[16]",
              "let p_slot = pmap[16]", "let r_slot = rmap[16]",
              "let f_other = fmap[15] + fmap[17]",
              'echo "f_slot = $&f_slot"', 'echo "i_slot = $&i_slot"', 'echo "a_slot = $&a_slot"',
              'echo "p_slot = $&p_slot"', 'echo "r_slot = $&r_slot"',
              'echo "f_other = $&f_other"', 'echo "point_failures = $&failures"',
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_vco_point_known_answer(tmp_path):
    run = run_deck(tmp_path, "point", point_deck(point_rises()))
    assert not run.failed, run.text
    assert run.figure("f_slot") == pytest.approx(24 / 9.8e-9, rel=1e-4)
    assert run.figure("i_slot") == pytest.approx(2.8e-3, rel=1e-3)
    assert run.figure("a_slot") == pytest.approx(0.6, abs=1e-3)
    assert run.figure("p_slot") == pytest.approx(1.6e-3, rel=1e-3)
    assert run.figure("r_slot") == pytest.approx(0.5, abs=1e-6)
    assert run.figure("f_other") == 2
    assert run.figure("point_failures") == 0


def test_vco_point_too_few_rises(tmp_path):
    run = run_deck(tmp_path, "few", point_deck(point_rises(total=33)))
    assert run.has("error: no oscillation at band 5 vctrl 1")
    assert run.figure("f_slot") == 0
    assert run.figure("point_failures") == 1


def test_vco_point_needs_the_supply_current(tmp_path):
    run = run_deck(tmp_path, "no_vdda", point_deck(point_rises(), vdda=False))
    assert run.has("error: the transient lacks")
    assert run.figure("f_slot") == 0
    assert run.figure("point_failures") == 1


# ------------------------------------------------------------------------------
# Band figures (vco bench)
# ------------------------------------------------------------------------------

# Every band spans 0.4 GHz over the 0.45 V window, with its middle point in
# the middle, and each top lies 0.1 GHz below the one before, so adjacent
# bands overlap by 75 %. Steps of 0.24 and 0.22 GHz overlap by 40 and 45 %.
# No point lies within 0.04 GHz of 1.2 GHz but the two planted middles.
# Current is (1 + 0.1 slot) mA and swing (0.3 + 0.001 slot) V.
def band_maps(steps=None, changes=None, top=2.2):
    steps = {3: 0.24, 11: 0.22} if steps is None else steps
    tops = [top]
    for band in range(15):
        tops.append(tops[-1] - steps.get(band, 0.1))
    frequencies = [top - 0.2 * point for top in tops for point in range(3)]
    frequencies[22], frequencies[25] = 1.215, 1.19
    for slot, value in (changes or {}).items():
        frequencies[slot] = value
    currents = [1e-3 + 1e-4 * slot for slot in range(48)]
    swings = [0.3 + 0.001 * slot for slot in range(48)]
    return [value * 1e9 for value in frequencies], currents, swings


# The cell's power is (2 + 0.1 slot) mW and the replica's DC swing 1 V.
POWERS = [2e-3 + 1e-4 * slot for slot in range(48)]
REPLICA = [1.0] * 48


def inside(frequencies):
    """Slots from 0.8 to 1.2 GHz."""
    return [slot for slot, value in enumerate(frequencies) if 0.8e9 <= value <= 1.2e9]


def bands_deck(maps, failures=0, window=0.45, powers=POWERS, replica=REPLICA):
    frequencies, currents, swings = maps
    lines = ["band figures known answer", "r1 a 0 1k", "v1 a 0 1", ".control", "set num_threads=1", "op"]
    for name, values in (("fmap", frequencies), ("imap", currents), ("amap", swings), ("pmap", powers),
                         ("rmap", replica)):
        if values:
            lines.append(f"compose {name} values " + " ".join(f"{value:.9g}" for value in values))
    lines += [f"let window = {window}", f"let failures = {failures}",
              f".include {MEASURE / 'vco_figures.inc'}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_vco_bands_known_answer(tmp_path):
    run = run_deck(tmp_path, "bands", bands_deck(band_maps()))
    assert not run.failed, run.text
    assert run.figure("f_b0_hi_ghz") == pytest.approx(2.2)
    assert run.figure("f_b0_lo_ghz") == pytest.approx(1.8)
    assert run.figure("kv_b0_mhz_per_v") == pytest.approx(400 / 0.45, rel=1e-5)
    assert run.figure("kvf_b0_per_v") == pytest.approx(400 / 0.45 / 2000, rel=1e-5)
    assert run.figure("f_b8_lo_ghz") == pytest.approx(0.86)
    assert run.figure("f_b8_mid_ghz") == pytest.approx(1.19)
    assert run.figure("f_b8_hi_ghz") == pytest.approx(1.26)
    assert run.figure("kvf_b8_per_v") == pytest.approx(400 / 0.45 / 1190, rel=1e-5)
    assert run.figure("f_b15_lo_ghz") == pytest.approx(0.04)
    assert run.figure("f_low_ghz") == pytest.approx(0.04)
    assert run.figure("f_high_ghz") == pytest.approx(2.2)
    assert run.figure("band_overlap_pct") == pytest.approx(40.0, abs=1e-6)
    assert run.figure("band_order_errors") == 0
    assert run.figure("idd_ma") == pytest.approx(3.5, rel=1e-6)
    assert run.figure("idd_at_ghz") == pytest.approx(1.19)
    first = min(inside(band_maps()[0]))
    assert run.figure("swing_min_vpp") == pytest.approx(0.3 + 0.001 * first)
    assert run.figure("swing_shortfall_pct") == pytest.approx(100 * (0.7 - 0.001 * first))
    # band 8's middle (1.19 GHz) is nearest, and 1.2 GHz lies a seventh of the way to its top (1.26 GHz)
    assert run.figure("power_band") == 8
    assert run.figure("power_mw") == pytest.approx(4.5 - 0.1 / 7, rel=1e-6)


@pytest.mark.parametrize("steps", [{3: 0.22, 11: 0.24}, {3: 0.24, 11: 0.22}])
def test_vco_bands_least_overlap_in_either_order(tmp_path, steps):
    run = run_deck(tmp_path, "overlap", bands_deck(band_maps(steps=steps)))
    assert run.figure("band_overlap_pct") == pytest.approx(40.0, abs=1e-6)


def test_vco_bands_gap_is_negative_overlap(tmp_path):
    # a 0.5 GHz step leaves 0.1 GHz between bands 6 and 7
    run = run_deck(tmp_path, "gap", bands_deck(band_maps(steps={6: 0.5}, top=2.6)))
    assert run.figure("band_overlap_pct") == pytest.approx(-25.0, rel=1e-5)


@pytest.mark.parametrize("changes", [{2: 2.0, 1: 2.1}, {45: 0.5, 46: 0.4}],
                         ids=["upper band narrower", "lower band narrower"])
def test_vco_bands_narrower_span_sets_the_share(tmp_path, changes):
    # Band 0 (its bottom raised to 2.0 GHz) or band 15 (its top lowered to
    # 0.5 GHz) spans 0.2 GHz and shares 0.1 GHz with its neighbour.
    run = run_deck(tmp_path, "narrow", bands_deck(band_maps(steps={}, changes=changes)))
    assert run.figure("band_overlap_pct") == pytest.approx(50.0, rel=1e-5)
    assert run.figure("band_order_errors") == 0


@pytest.mark.parametrize("changes, errors", [
    ({27: 1.27}, 1),              # band 9 top above band 8's
    ({13: 1.7}, 1),               # band 4 middle equal to band 3's
    ({41: 0.35}, 1),              # band 13 bottom above band 12's
    ({27: 1.27, 41: 0.35}, 2),
])
def test_vco_bands_order_errors(tmp_path, changes, errors):
    run = run_deck(tmp_path, "order", bands_deck(band_maps(changes=changes)))
    assert run.figure("band_order_errors") == errors


@pytest.mark.parametrize("planted, slot, frequency", [
    ((1.215, 1.19), 25, 1.19),    # the nearer point below 1.2 GHz and later
    ((1.21, 1.185), 22, 1.21),    # the nearer point above 1.2 GHz and earlier
])
def test_vco_bands_current_at_the_nearest_point(tmp_path, planted, slot, frequency):
    run = run_deck(tmp_path, "nearest", bands_deck(band_maps(changes={22: planted[0], 25: planted[1]})))
    assert run.figure("idd_ma") == pytest.approx(1 + 0.1 * slot, rel=1e-6)
    assert run.figure("idd_at_ghz") == pytest.approx(frequency)


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_vco_bands_least_swing_in_either_order(tmp_path, order):
    frequencies, currents, swings = band_maps()
    slots = inside(frequencies)
    low, high = (slots[1], slots[-2]) if order == "forward" else (slots[-2], slots[1])
    swings[low], swings[high] = 0.21, 0.23
    # a point outside 0.8 to 1.2 GHz is not judged
    swings[0] = 0.1
    run = run_deck(tmp_path, "swing", bands_deck((frequencies, currents, swings)))
    assert run.figure("swing_min_vpp") == pytest.approx(0.21)


def test_vco_bands_largest_shortfall_from_the_replica(tmp_path):
    frequencies, currents, swings = band_maps()
    slots = inside(frequencies)
    replica = list(REPLICA)
    replica[slots[2]] = 2.0
    run = run_deck(tmp_path, "shortfall", bands_deck((frequencies, currents, swings), replica=replica))
    assert run.figure("swing_shortfall_pct") == pytest.approx(100 * (2.0 - swings[slots[2]]) / 2.0)


def test_vco_bands_no_point_in_range_prints_no_swing(tmp_path):
    frequencies, currents, swings = band_maps()
    shifted = [value * 40 for value in frequencies]
    run = run_deck(tmp_path, "outside", bands_deck((shifted, currents, swings)))
    assert run.has("error: no point lies from 0.8 to 1.2 GHz")
    assert not run.has("swing_min_vpp =")


def test_vco_bands_power_needs_a_bracketing_band(tmp_path):
    frequencies, currents, swings = band_maps()
    # every band below 1.2 GHz, so the nearest middle (band 0's) has no point above it
    lowered = [value * 0.5 for value in frequencies]
    run = run_deck(tmp_path, "nopower", bands_deck((lowered, currents, swings)))
    assert run.has("error: band 0 does not bracket 1.2 GHz")
    assert not run.has("power_mw =")
    assert run.has("swing_min_vpp =")


def test_vco_bands_print_nothing_after_a_failed_point(tmp_path):
    run = run_deck(tmp_path, "failed", bands_deck(band_maps(), failures=2))
    assert run.has("error: 2 points did not oscillate")
    assert run.figure("f_low_ghz") is None
    assert run.figure("band_overlap_pct") is None


@pytest.mark.parametrize("missing", ["swing map", "frequency point"])
def test_vco_bands_need_whole_maps(tmp_path, missing):
    frequencies, currents, swings = band_maps()
    maps = (frequencies, currents, []) if missing == "swing map" else (frequencies[:47], currents, swings)
    run = run_deck(tmp_path, "missing", bands_deck(maps))
    assert run.has("error: the band maps or the window are missing")
    assert run.figure("f_low_ghz") is None


# ------------------------------------------------------------------------------
# Bias start-up (bias bench)
# ------------------------------------------------------------------------------

# The current is 0 until the enable edge at 100 ns, overshoots to 60 uA by
# 120 ns, then holds an offset from the 50 uA operating point until it steps
# to 50.5 uA at 340.1 ns, settled 240.1 ns after the enable edge.
def step_deck(offset=-2e-6, tail=(), end=50.5e-6, meter=True):
    points = [(0, 0), (100e-9, 0), (120e-9, 60e-6), (200e-9, 50e-6 + offset), (340e-9, 50e-6 + offset),
              (340.1e-9, 50.5e-6)]
    points += list(tail) + [(2.9e-6, end)]
    current = " ".join(f"{time:.6e} {amps:.6e}" for time, amps in points)
    lines = ["bias step known answer", f"ib 0 cp pwl({current})"]
    lines += ["vm_cp cp 0 0"] if meter else ["rcp cp 0 1k"]
    lines += [".control", "set num_threads=1", 'set ib_op = "50"', "let t_enable = 100n",
              "tran 2n 3000n 0 2n", f".include {MEASURE / 'startup_step.inc'}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("offset", [-2e-6, 2e-6], ids=["from below", "from above"])
def test_startup_step_known_answer(tmp_path, offset):
    run = run_deck(tmp_path, "step", step_deck(offset))
    assert not run.failed, run.text
    assert run.figure("startup_step_ns") == pytest.approx(240.1, abs=0.1)


@pytest.mark.parametrize("blip, settled", [(50.9e-6, 240.1), (51.1e-6, 510.1), (49.1e-6, 240.1), (48.9e-6, 510.1)])
def test_startup_step_two_percent_band(tmp_path, blip, settled):
    # a blip from 600 to 610 ns, 1.8 or 2.2 % off either way
    tail = [(600e-9, 50.5e-6), (600.1e-9, blip), (610e-9, blip), (610.1e-9, 50.5e-6)]
    run = run_deck(tmp_path, "blip", step_deck(tail=tail))
    assert run.figure("startup_step_ns") == pytest.approx(settled, abs=0.1)


def test_startup_step_reports_the_run_when_unsettled(tmp_path):
    run = run_deck(tmp_path, "unsettled", step_deck(end=51.5e-6))
    assert run.has("note: no settling within the step run")
    assert run.figure("startup_step_ns") == pytest.approx(2900, abs=0.1)


def test_startup_step_needs_the_current(tmp_path):
    run = run_deck(tmp_path, "no_meter", step_deck(meter=False))
    assert run.has("error: the transient lacks i(vm_cp)")
    assert run.figure("startup_step_ns") is None


# The current and vmid climb from zero and reach their last values at 80 ns,
# against an operating point of 20 uA and 1.0 V.
def ramp_deck(current=20e-6, vmid=1.0, node="vmid"):
    lines = ["bias ramp known answer", f"ib 0 cp pwl(0 0 80n {current:.6e})", "vm_cp cp 0 0",
             f"vmid {node} 0 pwl(0 0 80n {vmid:.6g})", f"rmid {node} 0 1meg",
             ".control", "set num_threads=1", 'set ib_op = "20"', 'set vmid_op = "1.0"',
             "tran 1n 100n 0 1n", f".include {MEASURE / 'startup_ramp.inc'}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_startup_ramp_known_answer(tmp_path):
    run = run_deck(tmp_path, "ramp", ramp_deck(current=20.3e-6, vmid=1.004))
    assert not run.failed, run.text
    assert run.figure("ib_end") == pytest.approx(20.3, rel=1e-5)
    assert run.figure("vmid_end") == pytest.approx(1.004, rel=1e-5)
    assert run.figure("startup_ramp_ok") == 1


@pytest.mark.parametrize("current, vmid, passed", [
    (20.38e-6, 1.0, 1), (20.42e-6, 1.0, 0), (19.62e-6, 1.0, 1), (19.58e-6, 1.0, 0),
    (20e-6, 1.0045, 1), (20e-6, 1.0055, 0), (20e-6, 0.9955, 1), (20e-6, 0.9945, 0),
])
def test_startup_ramp_bounds_either_way(tmp_path, current, vmid, passed):
    run = run_deck(tmp_path, "bounds", ramp_deck(current, vmid))
    assert not run.failed, run.text
    assert run.figure("startup_ramp_ok") == passed


def test_startup_ramp_needs_vmid(tmp_path):
    run = run_deck(tmp_path, "no_vmid", ramp_deck(node="vref"))
    assert run.has("error: the transient lacks")
    assert run.figure("startup_ramp_ok") is None


# ------------------------------------------------------------------------------
# Divider frequency sweep (divider_fmax bench)
# ------------------------------------------------------------------------------

# div_out rises at 10 periods of the step's clock and then after each of the
# periods 8 5 8 7, high for 2 and 3 periods in turn, so its falling edges are
# spaced unlike its rising edges. slip moves the edges after the third rise.
SWEEP_PERIODS = [8, 5, 8, 7]


def sweep_source(node):
    rises = [10.0]
    for period in SWEEP_PERIODS:
        rises.append(rises[-1] + period)
    words = ["0 0"]
    for index, rise in enumerate(rises):
        shift = "+slip" if index >= 3 else ""
        for time, level in ((rise - 0.02, 0), (rise + 0.02, 1.8), (rise + 2 + index % 2 - 0.02, 1.8),
                            (rise + 2 + index % 2 + 0.02, 0)):
            words.append(f"{{({time:.2f}{shift})*tp}} {level}")
    rows = [" ".join(words[start:start + 4]) for start in range(0, len(words), 4)]
    return f"vdiv {node} 0 pwl(" + "\n+ ".join(rows) + ")"


def sweep_deck(steps, node="div_out"):
    """steps: (frequency text, slip in periods, run length in periods)."""
    lines = ["divider sweep known answer", ".param tp = 1n", ".param slip = 0",
             sweep_source(node), f"rl {node} 0 1meg",
             ".control", "set num_threads=1", "set periods = ( " + " ".join(map(str, SWEEP_PERIODS)) + " )",
             "set f_pass = 0", "set stop = 0"]
    for frequency, slip, length in steps:
        lines += ["if $stop = 0", f"set f = {frequency}", "setplot const", "let tpv = 1e-9/$f",
                  "let trv = 6.3*tpv", 'set tp_text = "$&tpv"', "alterparam tp = $tp_text",
                  f"alterparam slip = {slip}", "reset", f"let tstop = {length}*tpv",
                  "tran 10p $&tstop 0 10p", f".include {MEASURE / 'sweep_counts.inc'}", "end"]
    lines += [f".include {MEASURE / 'sweep_fmax.inc'}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_sweep_every_step_passes(tmp_path):
    run = run_deck(tmp_path, "pass", sweep_deck([("1.0", 0, 44), ("2.0", 0, 44), ("4.0", 0, 44)]))
    assert not run.failed, run.text
    assert run.has("sweep 1 GHz: 0 errors in 4 periods")
    assert run.has("sweep 4 GHz: 0 errors in 4 periods")
    assert run.figure("f_max_ghz") == 4.0


@pytest.mark.parametrize("slip, message", [(1, "period 4 counted 9 expected 8"), (-1, "period 4 counted 7 expected 8")])
def test_sweep_stops_at_a_slipped_period(tmp_path, slip, message):
    run = run_deck(tmp_path, "slip", sweep_deck([("1.0", 0, 44), ("2.0", 0, 44), ("3.0", slip, 44), ("4.0", 0, 44)]))
    assert not run.failed, run.text
    assert run.has(message)
    assert run.has("sweep 3 GHz: 1 errors in 4 periods")
    assert not run.has("sweep 4 GHz")
    assert run.figure("f_max_ghz") == 2.0


def test_sweep_keeps_the_step_before_the_first_failure(tmp_path):
    run = run_deck(tmp_path, "first", sweep_deck([("1.0", 0, 44), ("2.0", 1, 44), ("3.0", 0, 44)]))
    assert run.figure("f_max_ghz") == 1.0
    assert not run.has("sweep 3 GHz")


def test_sweep_periods_past_the_run_are_errors(tmp_path):
    # a run of 36 periods reaches rises 1 to 4 only
    run = run_deck(tmp_path, "short", sweep_deck([("1.0", 0, 44), ("2.0", 0, 36)]))
    assert not run.failed, run.text
    assert run.has("sweep 2 GHz: 1 errors in 3 periods")
    assert run.figure("f_max_ghz") == 1.0


def test_sweep_without_an_edge_fails(tmp_path):
    run = run_deck(tmp_path, "none", sweep_deck([("1.0", 0, 9), ("2.0", 0, 44)]))
    assert run.has("sweep 1 GHz: 4 errors in 0 periods")
    assert run.has("error: no frequency of the sweep counted correctly")
    assert run.figure("f_max_ghz") is None


def test_sweep_needs_div_out(tmp_path):
    run = run_deck(tmp_path, "missing", sweep_deck([("1.0", 0, 44)], node="div_q"))
    assert run.has("error: the transient lacks v(div_out)")
    assert run.figure("f_max_ghz") is None


# ------------------------------------------------------------------------------
# Modulus words (mod_cosim bench)
# ------------------------------------------------------------------------------

# A 10 ns reference sampled 50 steps a cycle. The word of cycle k is set from
# k*10.1 ns to k*10.3 ns and sampled at (k + 0.5)*10 ns. The two skipped cycles
# hold 3, which no counted word may be.
WORDS = [6, 12, 16, 5, 11, 9, 13, 8]


def word_deck(words, skipped=(3, 3), bits=5, cycles=None, levels=None):
    every = list(skipped) + list(words)
    cycles = len(words) if cycles is None else cycles
    lines = ["modulus words known answer", "vddd vddd 0 1.8"]
    for bit in range(bits):
        points = [(0.0, 1.8 * (every[0] >> bit & 1))]
        for cycle, word in enumerate(every):
            volts = (levels or {}).get((cycle, bit), 1.8 * (word >> bit & 1))
            points += [(cycle * 10e-9 + 0.1e-9, points[-1][1]), (cycle * 10e-9 + 0.3e-9, volts)]
        lines += [pwl(f"vw{bit}", f"w{bit}", points), f"rw{bit} w{bit} 0 1meg"]
    lines += [".control", "set num_threads=1", "let ncycle = 8", "let nskip = 2", "let nstep = 50",
              f"let tstop = {len(skipped) + cycles + 1}*10n", "tran 0.2n $&tstop 0 0.2n",
              f".include {MEASURE / 'word_samples.inc'}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("words", [WORDS, WORDS[::-1]], ids=["forward", "reversed"])
def test_words_known_answer(tmp_path, words):
    run = run_deck(tmp_path, "words", word_deck(words))
    assert not run.failed, run.text
    assert run.figure("mean_m") == pytest.approx(10.0)
    assert run.figure("m_min") == 5
    assert run.figure("m_max") == 16


def test_words_mean_weighs_each_bit(tmp_path):
    run = run_deck(tmp_path, "weights", word_deck([5, 6, 7, 8, 9, 10, 12, 16]))
    assert run.figure("mean_m") == pytest.approx(73 / 8)


@pytest.mark.parametrize("words, message", [
    ([6, 12, 16, 4, 11, 9, 13, 8], "word 4 to 16"),
    ([6, 12, 17, 5, 11, 9, 13, 8], "word 5 to 17"),
], ids=["word below 5", "word above 16"])
def test_words_out_of_range_fail(tmp_path, words, message):
    run = run_deck(tmp_path, "range", word_deck(words))
    assert run.has(f"error: 8 samples, 0 bits between the logic levels, {message}")
    assert run.figure("mean_m") is None


def test_words_bit_between_levels_fails(tmp_path):
    run = run_deck(tmp_path, "between", word_deck(WORDS, levels={(5, 2): 0.9}))
    assert run.has("error: 8 samples, 1 bits between the logic levels")
    assert run.figure("mean_m") is None


def test_words_too_few_cycles_fail(tmp_path):
    run = run_deck(tmp_path, "short", word_deck(WORDS, cycles=6))
    assert run.has("error: 7 samples")
    assert run.figure("mean_m") is None


def test_words_need_every_bit(tmp_path):
    run = run_deck(tmp_path, "missing", word_deck(WORDS, bits=4))
    assert run.has("error: the transient lacks a word bit or vddd")
    assert run.figure("mean_m") is None


# ------------------------------------------------------------------------------
# Band search trial frequency (output bench)
# ------------------------------------------------------------------------------

# vd rises every 0.5 ns from 1 ns for 6 edges, then every 0.4 ns, so rises 5
# to 9 span 4 periods in 1.7 ns.
def trial_deck(total=12, node="vco_n"):
    rises = [1e-9 + 0.5e-9 * index for index in range(6)]
    while len(rises) < total:
        rises.append(rises[-1] + 0.4e-9)
    crossings = pulses(rises[:total], 0.2e-9)
    lines = ["trial frequency known answer",
             pwl("vp", "vco_p", toggles(crossings, high=0.6)), "rp vco_p 0 1meg",
             pwl("vn", node, toggles(crossings, start_high=True, high=0.6)), f"rn {node} 0 1meg",
             ".control", "set num_threads=1", "tran 5p 8n 0 5p",
             f".include {MEASURE / 'trial_frequency.inc'}", 'echo "trial_hz = $&f_run"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_trial_frequency_known_answer(tmp_path):
    run = run_deck(tmp_path, "trial", trial_deck())
    assert not run.failed, run.text
    assert run.figure("trial_hz") == pytest.approx(4 / 1.7e-9, rel=1e-4)


def test_trial_frequency_too_few_rises_is_zero(tmp_path):
    run = run_deck(tmp_path, "few", trial_deck(total=9))
    assert not run.failed, run.text
    assert run.figure("trial_hz") == 0


def test_trial_frequency_needs_both_sides(tmp_path):
    run = run_deck(tmp_path, "missing", trial_deck(node="vco_q"))
    assert run.has("error: the transient lacks v(vco_p) or v(vco_n)")
    assert run.figure("trial_hz") == 0
