# ------------------------------------------------------------------------------
# test_modulator.py    modulus generator RTL through Icarus and Verilator
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / name for name in ("mash111.sv", "mod_encoder.sv", "quiltra_mod.sv")]
COSIM = ROOT / "rtl" / "quiltra_mod_cosim.sv"
BENCH = ROOT / "tb" / "tb_quiltra_mod.sv"
FAULT_UNKNOWN = ROOT / "tests" / "faults" / "unknown_word.patch"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def require(tool):
    path = shutil.which(tool)
    if path is None:
        pytest.fail(f"{tool} is not on PATH")
    return path


def compile_icarus(sources, top, output):
    command = [require("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(output)]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "sorry" not in result.stderr, result.stderr


def run_vvp(image, *plusargs):
    command = [require("vvp"), "-n", str(image), *plusargs]
    return subprocess.run(command, capture_output=True, text=True, timeout=300)


def summary(stdout):
    counts = [SUMMARY.match(line) for line in stdout.splitlines()]
    counts = [match for match in counts if match]
    assert counts, f"no summary line in:\n{stdout}"
    return int(counts[-1].group(1)), int(counts[-1].group(2))


# ------------------------------------------------------------------------------
# Self-checking bench
# ------------------------------------------------------------------------------

def test_bench_passes(tmp_path):
    image = tmp_path / "tb_quiltra_mod.vvp"
    compile_icarus(RTL + [BENCH], "tb_quiltra_mod", image)
    result = run_vvp(image)

    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().splitlines()[-1] == "23 passed, 0 failed", result.stdout


def test_bench_fails_on_unknown_word(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    result = subprocess.run([require("patch"), "-p1", "-i", str(FAULT_UNKNOWN)], cwd=copy,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    image = tmp_path / "tb_fault_unknown.vvp"
    sources = [copy / "rtl" / source.name for source in RTL] + [BENCH]
    compile_icarus(sources, "tb_quiltra_mod", image)
    result = run_vvp(image)

    passed, failed = summary(result.stdout)
    assert result.returncode != 0
    assert failed > 0
    assert "FAIL  known" in result.stdout


# ------------------------------------------------------------------------------
# Co-simulation image
# ------------------------------------------------------------------------------

def test_cosim_plusargs(tmp_path):
    image = tmp_path / "quiltra_mod_cosim.vvp"
    compile_icarus(RTL + [COSIM], "quiltra_mod_cosim", image)
    result = run_vvp(image, "+nint=9", "+frac=4660", "+frac_en=0")

    assert result.returncode == 0, result.stdout + result.stderr
    assert "nint = 9" in result.stdout
    assert "frac = 0x1234" in result.stdout
    assert "frac_en = 0" in result.stdout


# ------------------------------------------------------------------------------
# Lint
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("top, sources", [
    ("quiltra_mod", RTL),
    ("quiltra_mod_cosim", RTL + [COSIM]),
])
def test_verilator_lint(top, sources):
    command = [require("verilator"), "--lint-only", "-Wall", "--top-module", top]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
