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
# Logic bench
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def bench_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("bench") / "tb_quiltra_logic.vvp"
    compile_icarus(MODEL + CTRL + [LOGIC_BENCH], "tb_quiltra_logic", image)
    return image


def test_bench_case_passes(bench_image):
    result = run_vvp(bench_image, "+case=integer_fractional")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "cases") == 1
    assert figure(result.stdout, "failures") == 0
    assert "misses: none" in result.stdout


def test_bench_unknown_case_fails(bench_image):
    result = run_vvp(bench_image, "+case=no_such_case")
    assert result.returncode != 0
    assert not re.search(r"^cases = ", result.stdout, flags=re.MULTILINE)


def test_bench_catches_the_fault(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    lines = FAULT.read_text().splitlines()
    assert "deliberate test bug" in lines[0].lower()
    result = subprocess.run([require("patch"), "-p1", "-i", str(FAULT)], cwd=copy,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    image = tmp_path / "tb_fault.vvp"
    compile_icarus(MODEL + [copy / "rtl" / path.name for path in CTRL] + [LOGIC_BENCH],
                   "tb_quiltra_logic", image)
    result = run_vvp(image, "+case=integer_fractional")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figure(result.stdout, "failures") > 0
    assert "misses: integer_fractional" in result.stdout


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
    result = run_vvp(image, "+case=loss_5us_8p0")
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"FAIL  5 us outage \d no second loss", result.stdout), result.stdout
    assert "misses: loss_5us_8p0" in result.stdout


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
