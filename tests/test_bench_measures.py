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


def pwl(name, node, points):
    """A PWL voltage source through the (time, volts) points, five to a line."""
    words = [f"{time:.6e} {volts:.6g}" for time, volts in points]
    rows = [" ".join(words[start:start + 5]) for start in range(0, len(words), 5)]
    return f"{name} {node} 0 pwl(" + "\n+ ".join(rows) + ")"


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
