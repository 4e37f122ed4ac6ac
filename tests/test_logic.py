# ------------------------------------------------------------------------------
# test_logic.py    control logic: pump code, reset test, bench and fault
# ------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CTRL = [ROOT / "rtl" / name for name in (
    "quiltra_sync.sv", "quiltra_reset_sync.sv", "quiltra_gain.sv", "quiltra_lock.sv",
    "quiltra_watchdog.sv", "quiltra_regs.sv", "quiltra_seq.sv", "mash111.sv",
    "mod_encoder.sv", "quiltra_mod.sv", "quiltra_ctrl.sv")]
MODEL = [ROOT / "model" / "rnm" / "params_design.svh"] + sorted((ROOT / "model" / "rnm").glob("*_rnm.sv"))
GAIN_BENCH = ROOT / "tb" / "tb_quiltra_gain.sv"
LOGIC_BENCH = ROOT / "tb" / "tb_quiltra_logic.sv"
RESET_TEST = ROOT / "tb" / "tb_quiltra_reset.sv"
WATCHDOG_BENCH = ROOT / "tb" / "tb_quiltra_watchdog.sv"
WATCHDOG = [ROOT / "rtl" / name for name in ("quiltra_sync.sv", "quiltra_reset_sync.sv", "quiltra_watchdog.sv")]
FAULT = ROOT / "tests" / "faults" / "mode_write_not_commit.patch"

# Design values of the loop
CROSSOVER_HZ = 2.0e6
R1_OHM = 6.0e3
F_REF_HZ = 100.0e6
WINDOW_V = 0.45
GAIN_CYCLES = 256
PUMP_STEP_A = 5.0e-6


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not on PATH")
    return path


def compile_icarus(sources, top, output):
    command = [require("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", str(output)]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "sorry" not in result.stderr, result.stderr


def run_vvp(image, *plusargs, timeout=300):
    command = [require("vvp"), "-n", str(image), *plusargs]
    return subprocess.run(command, capture_output=True, text=True, timeout=timeout)


def figure(stdout, name):
    values = re.findall(rf"^{name} = (\d+)$", stdout, flags=re.MULTILINE)
    assert len(values) == 1, f"expected one {name} in:\n{stdout}"
    return int(values[0])


# ------------------------------------------------------------------------------
# Pump code
# ------------------------------------------------------------------------------

def expected_code(count_lo, count_hi, nround, ratio):
    """Largest code whose current is at or below 2 pi fc N / (R1 Kv)."""
    kv = (count_hi - count_lo) * nround * F_REF_HZ / (GAIN_CYCLES * WINDOW_V)
    current = 2.0 * math.pi * CROSSOVER_HZ * ratio / (R1_OHM * kv)
    return min(15, max(0, math.floor(current / PUMP_STEP_A + 1e-9) - 1))


@pytest.fixture(scope="module")
def gain_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("gain") / "tb_quiltra_gain.vvp"
    compile_icarus([ROOT / "rtl" / "quiltra_gain.sv", GAIN_BENCH], "tb_quiltra_gain", image)
    return image


def pump_code(image, count_lo, count_hi, nround, ratio):
    result = run_vvp(image, f"+count_lo={count_lo}", f"+count_hi={count_hi}",
                     f"+nround={nround}", f"+ratio={round(ratio * 65536)}", timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return figure(result.stdout, "valid"), figure(result.stdout, "code")


@pytest.mark.parametrize("count_lo, count_hi, nround, ratio, code", [
    (223, 289, 11, 10.9375, 6),     # 36.3 uA
    (200, 269, 8, 8.0, 5),          # 34.97 uA, just under code 6
    (200, 268, 8, 8.0, 6),          # 35.48 uA
    (300, 310, 12, 12.0, 15),       # beyond the top code
    (100, 600, 8, 8.0, 0),          # under the lowest code
])
def test_pump_code_known(gain_image, count_lo, count_hi, nround, ratio, code):
    assert expected_code(count_lo, count_hi, nround, ratio) == code
    assert pump_code(gain_image, count_lo, count_hi, nround, ratio) == (1, code)


def test_pump_code_tracks_ratio_and_gain(gain_image):
    # Twice the gain count halves the current, and a higher ratio raises it
    _, steep = pump_code(gain_image, 200, 340, 10, 10.0)
    _, shallow = pump_code(gain_image, 200, 270, 10, 10.0)
    assert (steep, shallow) == (expected_code(200, 340, 10, 10.0), expected_code(200, 270, 10, 10.0))
    assert steep < shallow
    _, low = pump_code(gain_image, 250, 320, 12, 11.6)
    _, high = pump_code(gain_image, 250, 320, 12, 12.0)
    assert low <= high


def test_pump_code_swapped_edges_fail(gain_image):
    assert pump_code(gain_image, 289, 223, 11, 10.9375)[0] == 0
    assert pump_code(gain_image, 250, 250, 11, 10.9375)[0] == 0


def test_pump_code_missing_input_fails(gain_image):
    result = run_vvp(gain_image, "+count_lo=223", "+nround=11", "+ratio=716800", timeout=60)
    assert result.returncode != 0
    assert "count_hi is missing" in result.stdout + result.stderr


def test_gain_constant_matches_design_values():
    source = (ROOT / "rtl" / "quiltra_gain.sv").read_text()
    constant = int(re.search(r"parameter int GAIN_CONSTANT = (\d+)", source).group(1))
    computed = 2.0 * math.pi * CROSSOVER_HZ * GAIN_CYCLES * WINDOW_V / (R1_OHM * F_REF_HZ * PUMP_STEP_A)
    assert constant == math.floor(computed * 256)


# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------

def test_rtl_has_no_initial_values():
    # The reset test relies on every flop starting at x
    for path in CTRL:
        text = re.sub(r"//.*", "", path.read_text())
        assert not re.search(r"\binitial\b", text), path.name
        assert not re.search(r"^\s*logic\b[^;(]*=", text, flags=re.MULTILINE), path.name


def test_reset_test_clean(tmp_path):
    image = tmp_path / "reset.vvp"
    compile_icarus(CTRL + [RESET_TEST], "tb_quiltra_reset", image)
    result = run_vvp(image, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "outputs unknown before reset: 41 of 41" in result.stdout
    assert figure(result.stdout, "unknown_outputs") == 0


def test_reset_test_counts_a_missing_reset(tmp_path):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    watchdog = copy / "quiltra_watchdog.sv"
    text = watchdog.read_text()
    term = "            backstop_hit <= 1'b0;\n"
    assert text.count(term) == 1
    watchdog.write_text(text.replace(term, ""))

    image = tmp_path / "reset.vvp"
    compile_icarus([copy / path.name for path in CTRL] + [RESET_TEST], "tb_quiltra_reset", image)
    result = run_vvp(image, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "unknown_outputs") > 0
    assert "ref_lost" in result.stdout


# ------------------------------------------------------------------------------
# Outage or pull-out
# ------------------------------------------------------------------------------

def watchdog_figures(tmp_path, edits=()):
    sources = WATCHDOG
    if edits:
        copy = tmp_path / "rtl"
        copy.mkdir()
        for source in WATCHDOG:
            text = source.read_text()
            for old, new in edits:
                if source.name == "quiltra_watchdog.sv":
                    assert text.count(old) == 1, old
                    text = text.replace(old, new)
            (copy / source.name).write_text(text)
        sources = [copy / source.name for source in WATCHDOG]
    image = tmp_path / "watchdog.vvp"
    compile_icarus(sources + [WATCHDOG_BENCH], "tb_quiltra_watchdog", image)
    result = run_vvp(image, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    names = ("outage_runs", "outage_as_pullout", "outage_latest", "short_runs_1", "short_as_pullout_1",
             "short_runs_2", "short_as_pullout_2", "present_runs", "present_as_outage", "present_undecided")
    return {name: figure(result.stdout, name) for name in names}


def test_watchdog_verdict_sweep(tmp_path):
    values = watchdog_figures(tmp_path)
    # Three or more missing edges are outages by the third cycle of the loss
    assert values["outage_runs"] == 120
    assert values["outage_as_pullout"] == 0
    assert values["outage_latest"] == 3
    # A present reference from 1.8 to 1/3 of the divider clock is a pull-out
    assert values["present_runs"] == 384
    assert values["present_as_outage"] == 0
    assert values["present_undecided"] == 0
    # One missing edge mostly hides in the sampling race, two mostly show
    assert (values["short_runs_1"], values["short_as_pullout_1"]) == (40, 36)
    assert (values["short_runs_2"], values["short_as_pullout_2"]) == (40, 4)


def test_watchdog_sweep_catches_a_single_still_cycle(tmp_path):
    # One still cycle comes with a present reference whenever clk_div is faster
    values = watchdog_figures(tmp_path, [("if (stall != 4'd0 && ref_seen == ref_last)",
                                          "if (ref_seen == ref_last)")])
    assert values["present_as_outage"] > 0


def test_watchdog_sweep_catches_the_backstop_alone(tmp_path):
    # The backstop's seven still cycles miss an outage of three or four edges
    values = watchdog_figures(tmp_path, [("if (stall != 4'd0 && ref_seen == ref_last)",
                                          "if (backstop_hit)")])
    assert values["outage_as_pullout"] > 0


# ------------------------------------------------------------------------------
# Logic bench
# ------------------------------------------------------------------------------

MISSES = ROOT / "tests" / "cases" / "logic_misses.txt"
TOP_MODEL = ROOT / "model" / "rnm" / "quiltra_top_rnm.sv"


@pytest.fixture(scope="module")
def bench_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("bench") / "tb_quiltra_logic.vvp"
    compile_icarus(MODEL + CTRL + [LOGIC_BENCH], "tb_quiltra_logic", image)
    return image


@pytest.fixture(scope="module")
def fault_image(tmp_path_factory):
    copy = tmp_path_factory.mktemp("fault")
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    lines = FAULT.read_text().splitlines()
    assert "deliberate test bug" in lines[0].lower()
    result = subprocess.run([require("patch"), "-p1", "-i", str(FAULT)], cwd=copy,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    image = copy / "tb_fault.vvp"
    compile_icarus(MODEL + [copy / "rtl" / path.name for path in CTRL] + [LOGIC_BENCH],
                   "tb_quiltra_logic", image)
    return image


def write_list(path, text):
    path.write_text(text)
    return f"+misses={path}"


def run_case(image, name, listing):
    result = run_vvp(image, f"+case={name}", listing)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout


def model_violations(stdout):
    values = re.findall(r"^  (?:pass|FAIL)  model checks +(\d+) violations", stdout, flags=re.MULTILINE)
    assert len(values) == 1, stdout
    return int(values[0])


def test_bench_case_passes(bench_image, tmp_path):
    stdout = run_case(bench_image, "integer_fractional", write_list(tmp_path / "none.txt", "# none\n"))
    assert figure(stdout, "cases") == 1
    assert figure(stdout, "failures") == 0
    assert figure(stdout, "listed_misses") == 0
    assert "misses: none" in stdout
    assert model_violations(stdout) == 0


def test_bench_unknown_case_fails(bench_image):
    result = run_vvp(bench_image, "+case=no_such_case", f"+misses={MISSES}")
    assert result.returncode != 0
    assert not re.search(r"^cases = ", result.stdout, flags=re.MULTILINE)


def test_bench_catches_the_fault(fault_image, tmp_path):
    stdout = run_case(fault_image, "integer_fractional", write_list(tmp_path / "none.txt", ""))
    failed = len(re.findall(r"^  FAIL  ", stdout, flags=re.MULTILINE))
    assert failed > 0
    assert figure(stdout, "failures") == failed
    # the miss must show as a figure, not as an error line that voids the run
    assert not re.search(r"^\s*(error|fatal)", stdout, flags=re.MULTILINE | re.IGNORECASE)
    assert figure(stdout, "listed_misses") == 0
    assert "misses: integer_fractional" in stdout


def test_model_checker_catches_the_fault(bench_image, fault_image, tmp_path):
    # The checker rebuilds the ratio from the register port, so a mode write
    # that the logic does not take as a change raises its own count.
    assert "ratio_change" not in re.sub(r"//.*", "", TOP_MODEL.read_text())
    listing = write_list(tmp_path / "none.txt", "")
    assert model_violations(run_case(bench_image, "integer_fractional", listing)) == 0
    stdout = run_case(fault_image, "integer_fractional", listing)
    assert model_violations(stdout) > 0
    assert "ratio change reached LOCKED without SEARCH" in stdout


def test_listed_miss_is_not_counted(fault_image, tmp_path):
    listing = write_list(tmp_path / "list.txt",
                         "# known\n\ninteger_fractional   mode write not taken as a change\n")
    stdout = run_case(fault_image, "integer_fractional", listing)
    assert figure(stdout, "failures") == 0
    assert figure(stdout, "listed_misses") == 1
    assert "misses: none" in stdout
    report = stdout[stdout.index("listed misses:"):stdout.index("listed_misses = ")]
    assert "integer_fractional: mode write not taken as a change" in report
    assert "FAIL  model checks" in report


def test_listed_pass_is_counted(bench_image, tmp_path):
    listing = write_list(tmp_path / "list.txt", "integer_fractional  stale entry\n")
    stdout = run_case(bench_image, "integer_fractional", listing)
    assert figure(stdout, "failures") == 1
    assert figure(stdout, "listed_misses") == 0
    assert "listed but not missed: integer_fractional" in stdout


def test_listed_unknown_case_is_counted(bench_image, tmp_path):
    listing = write_list(tmp_path / "list.txt", "no_such_case  renamed\nlock_veto  not run here\n")
    stdout = run_case(bench_image, "integer_fractional", listing)
    assert figure(stdout, "failures") == 1
    assert "listed case no_such_case is not a case of this bench" in stdout


@pytest.mark.parametrize("text", [None, "integer_fractional\n", "lock_veto  a\nlock_veto  b\n"])
def test_missing_or_garbled_list_fails(bench_image, tmp_path, text):
    path = tmp_path / "list.txt"
    if text is not None:
        path.write_text(text)
    result = run_vvp(bench_image, "+case=integer_fractional", f"+misses={path}")
    assert result.returncode != 0
    assert not re.search(r"^failures = ", result.stdout, flags=re.MULTILINE)
    result = run_vvp(bench_image, "+case=integer_fractional")
    assert result.returncode != 0
    assert "no list of misses" in result.stdout + result.stderr


def test_make_target_passes_the_project_list(bench_image):
    recipe = re.search(r"^logic-bench:.*\n((?:\t.*\n)+)", (ROOT / "Makefile").read_text(), flags=re.MULTILINE)
    assert recipe and "+misses=tests/cases/logic_misses.txt" in recipe.group(1)
    result = run_vvp(bench_image, "+case=no_such_case", f"+misses={MISSES}")
    assert f"list of misses {MISSES}" in result.stdout


def test_bench_catches_an_early_restart(tmp_path):
    # A first count of Nint after the divider restart lets the first divider
    # edge pair with the reference edge before it at 0.8 GHz.
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    sequencer = copy / "quiltra_seq.sv"
    text = sequencer.read_text()
    for old, new in (("mod_nint  <= nint + 4'd2;", "mod_nint  <= nint;"),
                     ("mod_nint  <= second_count;", "mod_nint  <= nint;")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    sequencer.write_text(text)

    image = tmp_path / "tb_early.vvp"
    compile_icarus(MODEL + [copy / path.name for path in CTRL] + [LOGIC_BENCH], "tb_quiltra_logic", image)
    result = run_vvp(image, "+case=loss_5us_8p0", write_list(tmp_path / "none.txt", ""))
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"FAIL  5 us outage \d no second loss", result.stdout), result.stdout
    assert "misses: loss_5us_8p0" in result.stdout


def patched_rtl(tmp_path, name, edits):
    copy = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", copy)
    path = copy / name
    text = path.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path.write_text(text)
    image = tmp_path / "tb_patched.vvp"
    compile_icarus(MODEL + [copy / source.name for source in CTRL] + [LOGIC_BENCH], "tb_quiltra_logic", image)
    return image


def hold_preset_times(cycles, drift=0.0):
    """Least and most time of the HOLD count over every ratio, with the word frozen at nround."""
    least, most = math.inf, 0.0
    for nint in range(8, 13):
        for frac in (range(0, 65536) if nint < 12 else (0,)):
            nround = nint + 1 if frac >= 0x8000 else nint
            period = nround / ((nint + frac / 65536.0) * F_REF_HZ * (1.0 + drift))
            least = min(least, cycles * period)
            most = max(most, cycles * period)
    return least, most


def test_hold_timeout_is_a_time_at_every_ratio():
    source = (ROOT / "rtl" / "quiltra_ctrl.sv").read_text()
    cycles = int(re.search(r"parameter int HOLD_TIMEOUT_CYCLES = (\d+)", source).group(1))
    watchdog = (ROOT / "rtl" / "quiltra_watchdog.sv").read_text()
    assert f"parameter int HOLD_TIMEOUT_CYCLES = {cycles}" in watchdog
    assert hold_preset_times(cycles, drift=0.01)[0] >= 10.0e-6
    assert hold_preset_times(cycles)[1] <= 11.5e-6
    # The old count of 1000 fired after 9.4 us at 8.5 less one step
    assert hold_preset_times(1000)[0] == pytest.approx(9.412e-6, abs=1e-9)


def test_hold_timeout_case_figures(bench_image, tmp_path):
    stdout = run_case(bench_image, "outage_11us_8p49", write_list(tmp_path / "none.txt", ""))
    assert figure(stdout, "failures") == 0
    preset = float(re.search(r"hold_preset ([\d.]+) us after the first missing edge", stdout).group(1))
    back = float(re.search(r"return at ([\d.]+) us", stdout).group(1))
    # 1075 periods of word 8 at 849 MHz, from a flag about one reference period late
    assert 10.12 <= preset <= 10.16
    assert back >= 11.0
    assert "word 8 ref_lost 1" in stdout


def test_hold_timeout_case_catches_a_cycle_count(tmp_path):
    # 1000 clk_div cycles of word 8 at 8.49 are only 9.4 us
    edits = [("parameter int HOLD_TIMEOUT_CYCLES = 1075", "parameter int HOLD_TIMEOUT_CYCLES = 1000")]
    image = patched_rtl(tmp_path, "quiltra_ctrl.sv", edits)
    stdout = run_case(image, "outage_11us_8p49", write_list(tmp_path / "none.txt", ""))
    assert re.search(r"FAIL  vmid preset after 10 us +hold_preset 9\.4", stdout), stdout
    assert "misses: outage_11us_8p49" in stdout


# ------------------------------------------------------------------------------
# Oscillator scales of the calibration failures and pull-outs
# ------------------------------------------------------------------------------

PARAMS = ROOT / "model" / "rnm" / "params_design.svh"
RANGE_MARGIN = 0.05
CURVE_LINE = re.compile(r"^(\s+)(\d+): vco_f = ([0-9.eE+-]+);$", flags=re.MULTILINE)


def band_curves(text):
    """Frequencies of each band at vwin_lo, vmid and vwin_hi, Hz."""
    values = {int(index): float(value) for _, index, value in CURVE_LINE.findall(text)}
    assert sorted(values) == list(range(48))
    return [[values[3 * band + point] for point in range(3)] for band in range(16)]


def pullout_scale(curves, target, start):
    """The bench's least fall of the scale, in 0.25 % steps, that moves the target out of band start and back."""
    for step in range(1, 320):
        scale = 1.0 - 0.0025 * step
        fast = max((band for band in range(16) if curves[band][1] * scale >= target), default=-1)
        ok = target >= curves[start][2] * scale * (1 + RANGE_MARGIN) and 0 <= fast < 15
        for band in (fast, fast + 1):
            ok = ok and curves[band][0] * scale * (1 + RANGE_MARGIN) <= target \
                and target * (1 + RANGE_MARGIN) <= curves[band][2] * scale \
                and target * (1 + RANGE_MARGIN) <= curves[band][0]
        if ok:
            return scale
    return 0.0


def bench_with_params(tmp_path, text):
    params = tmp_path / "params_design.svh"
    params.write_text(text)
    image = tmp_path / "tb_params.vvp"
    compile_icarus([params] + MODEL[1:] + CTRL + [LOGIC_BENCH], "tb_quiltra_logic", image)
    return image


def range_note(stdout):
    match = re.search(r"oscillator scaled by ([\d.]+), window edge ([\d.]+) GHz", stdout)
    assert match, stdout
    return float(match.group(1)), float(match.group(2))


@pytest.mark.parametrize("name, slow, target", [("calfail_slow", True, 1.2e9), ("calfail_fast", False, 0.8e9)])
def test_calfail_scale_known_answer(bench_image, tmp_path, name, slow, target):
    curves = band_curves(PARAMS.read_text())
    stdout = run_case(bench_image, name, write_list(tmp_path / "none.txt", ""))
    assert figure(stdout, "failures") == 0
    scale, reach = range_note(stdout)
    # vwin_hi of band 0 (2.030 GHz) when slow, vwin_lo of band 15 (0.362 GHz) when fast
    edge = max(row[2] for row in curves) if slow else min(row[0] for row in curves)
    assert reach * 1e9 == pytest.approx(edge, abs=1e5)
    expected = target / (edge * (1 + RANGE_MARGIN)) if slow else target * (1 + RANGE_MARGIN) / edge
    assert scale == pytest.approx(expected, abs=1e-4)
    assert scale == pytest.approx(0.5629 if slow else 2.3195, abs=2e-4)
    assert f"CHECK visited at band {0 if slow else 15}" in stdout


def test_calfail_scale_takes_every_band(tmp_path):
    # The fastest and slowest curves swapped in the table give the same edges
    text = PARAMS.read_text()
    curves = band_curves(text)
    swapped = {3 * band + point: curves[15 - band if band in (0, 15) else band][point]
               for band in range(16) for point in range(3)}
    text = CURVE_LINE.sub(lambda match: f"{match.group(1)}{match.group(2)}: vco_f = "
                                        f"{swapped[int(match.group(2))]:.9e};", text)
    assert band_curves(text)[0] == curves[15]
    image = bench_with_params(tmp_path, text)
    for name, reach in (("calfail_slow", 2.0303), ("calfail_fast", 0.3621)):
        result = run_vvp(image, f"+case={name}", write_list(tmp_path / "none.txt", ""))
        assert result.returncode == 0, result.stdout + result.stderr
        assert range_note(result.stdout)[1] == pytest.approx(reach, abs=1e-4)


def test_pullout_scale_known_answer():
    curves = band_curves(PARAMS.read_text())
    # From band 5 at 10.25 and band 6 at 9.0, where the bench's cold starts land
    assert pullout_scale(curves, 1.025e9, 5) == pytest.approx(0.7400)
    assert pullout_scale(curves, 0.9e9, 6) == pytest.approx(0.7400)
    # A 60 C step at the measured slope leaves 9.0 inside band 6 above vwin_lo
    assert curves[6][0] * (1 + 60 * 1.087133e-3) < 0.9e9 < curves[6][2]


def test_pullout_scale_fails_without_a_band(tmp_path):
    # With every band on one curve no band can take the target after the jump
    text = PARAMS.read_text()
    curves = band_curves(text)
    text = CURVE_LINE.sub(lambda match: f"{match.group(1)}{match.group(2)}: vco_f = "
                                        f"{curves[5][int(match.group(2)) % 3]:.9e};", text)
    image = bench_with_params(tmp_path, text)
    result = run_vvp(image, "+case=pullout_10p25", write_list(tmp_path / "none.txt", ""))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "FAIL  pull-out scale" in result.stdout
    assert "misses: pullout_10p25" in result.stdout


def pullout_figures(stdout):
    holds = [int(value) for value in re.findall(r"(\d+) entries into HOLD from the jump to lock", stdout)]
    escapes = [int(value) for value in re.findall(r"SEARCH (\d+) reference cycles after the jump", stdout)]
    relocks = [int(value) for value in re.findall(r"locked (\d+) reference cycles after the escape", stdout)]
    assert len(holds) == len(escapes) == len(relocks) == 2, stdout
    return holds, escapes, relocks


def test_pullout_case_figures(bench_image, tmp_path):
    stdout = run_case(bench_image, "pullout_10p25", write_list(tmp_path / "none.txt", ""))
    assert figure(stdout, "failures") == 0
    holds, escapes, relocks = pullout_figures(stdout)
    assert holds == [1, 1]
    assert "oscillator scaled by 0.7400 from band 5, margin 5 %" in stdout
    assert "FAIL" not in stdout
    # The rail count ends each cold acquisition, well before the 2,000-cycle escape
    assert all(150 <= cycles <= 450 for cycles in escapes), escapes
    assert all(1500 <= cycles <= 2000 for cycles in relocks), relocks
    assert stdout.count("ref_lost rose 1 times, once at the loss by design") == 2
    assert "misses: none" in stdout


def test_pullout_case_catches_a_warm_restart(tmp_path):
    # Taking every loss as an outage re-arms the detector after a pull-out
    edits = [("if (calibrated && ref_missing) begin", "if (calibrated) begin")]
    image = patched_rtl(tmp_path, "quiltra_seq.sv", edits)
    stdout = run_case(image, "pullout_10p25", write_list(tmp_path / "none.txt", ""))
    holds = [int(value) for value in re.findall(r"(\d+) entries into HOLD from the jump to lock", stdout)]
    assert holds and holds[0] > 10, stdout
    assert re.search(r"FAIL  -?[\d.]+ % jump cold acquisition", stdout), stdout
    assert "misses: pullout_10p25" in stdout


def test_hold_timeout_case_catches_a_running_word(tmp_path):
    edits = [("assign word = ref_lost ? {1'b0, nround} : mod_word;", "assign word = mod_word;")]
    image = patched_rtl(tmp_path, "quiltra_ctrl.sv", edits)
    stdout = run_case(image, "outage_11us_8p49", write_list(tmp_path / "none.txt", ""))
    assert "FAIL  word frozen" in stdout
    assert "misses: outage_11us_8p49" in stdout


# ------------------------------------------------------------------------------
# Lint
# ------------------------------------------------------------------------------

def test_verilator_lint():
    command = [require("verilator"), "--lint-only", "-Wall", "--top-module", "quiltra_ctrl"]
    command += [str(source) for source in CTRL]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def test_yosys_synthesis(tmp_path):
    sources = " ".join(str(source) for source in CTRL)
    script = f"read_slang {sources} --top quiltra_ctrl; synth -top quiltra_ctrl; check -assert; stat"
    result = subprocess.run([require("yosys"), "-q", "-p", script], capture_output=True, text=True,
                            timeout=300, cwd=tmp_path,
                            env={**os.environ, "TMPDIR": "/tmp", "TERM": "xterm"})
    assert result.returncode == 0, result.stdout + result.stderr
    assert "DLATCH" not in result.stdout
