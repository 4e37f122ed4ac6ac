# ------------------------------------------------------------------------------
# test_loop_deck.py    structure of the generated closed-loop deck
# ------------------------------------------------------------------------------

import re
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop  # noqa: E402


@pytest.fixture
def work(tmp_path, monkeypatch):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return tmp_path


def elements(deck):
    """Instance lines of the deck's top level, continuation lines joined."""
    text = re.sub(r"\n\+", " ", deck)
    text = re.sub(r"^\.control$.*?^\.endc$", "", text, flags=re.MULTILINE | re.DOTALL)
    return [line.split() for line in text.splitlines()
            if line and not line.startswith(("*", ".")) and not line.startswith(" ")]


def test_transistor_deck_has_no_ideal_element_between_blocks(work):
    deck = loop.loop_deck(work, work / "run.txt", "transistor", 6, 4, 1.0, 100e-9, 30e-9, 31e-9)
    kinds = {words[0][0].lower() for words in elements(deck)}
    assert kinds <= {"v", "x", "c", "a", "s"}
    switches = [words for words in elements(deck) if words[0][0].lower() == "s"]
    assert switches == [["spreset", "preset_level", "xcore.vctrl_cp", "preset_gate", "0", "preset_switch"]]
    assert re.search(r"^vpreset_gate preset_gate 0 pwl\(0 \{vdd\} 3\.000000e-08 \{vdd\} 3\.005000e-08 0\)$",
                     deck, re.MULTILINE)
    assert "beh" not in deck
    capacitors = [words for words in elements(deck) if words[0][0].lower() == "c"]
    assert capacitors == [["cpad", "pad", "vsso", "1p"]]
    cores = [words for words in elements(deck) if words[-1] == "quiltra_core"]
    assert len(cores) == 1


def test_core_instances_swap_for_stage(work):
    path = loop.core_netlist(work, "oscillator")
    text = path.read_text()
    assert re.search(r"\sbias_beh\s*$", text, re.MULTILINE)
    assert re.search(r"\sdivider_beh\s*$", text, re.MULTILINE)
    assert re.search(r"\svco\s*$", text, re.MULTILINE)


def test_word_reaches_core_through_kit_buffers(work):
    deck = loop.loop_deck(work, work / "run.txt", "transistor", 6, 4, 1.0, 100e-9, 30e-9, 31e-9)
    for bit in range(5):
        assert re.search(rf"^xw{bit}_buf w{bit}_a 0 0 vddb vddb w{bit} sky130_fd_sc_hd__buf_1$", deck, re.MULTILINE)
    assert "d_cosim" in deck
    assert "xtrtol=7" in deck


def test_missing_kit_library_fails(work, monkeypatch):
    monkeypatch.setattr(loop, "KIT_CELLS", work / "nokit.spice")
    with pytest.raises(loop.LoopError):
        loop.kit_cells(work)


FIT = {"vco": {"f0": 1.18e9, "kv1": 0.52e9, "kv2": 0.0, "vfit": 0.973, "code0": 2, "cm": 1.4, "swing": 0.156},
       "divider_model": {"delay": 0.63e-9, "edge": 0.1e-9}}


def test_settling_deck_takes_the_fit(work):
    deck = loop.loop_deck(work, work / "run.txt", "settling", 2, 8, 1.0, 100e-9, 30e-9, 31e-9, fit=FIT, gate=False)
    core = (work / "quiltra_core_settling.spice").read_text()
    assert re.search(r"^xvco .* vco_beh f0=1\.18e\+09 kv1=5\.2e\+08 kv2=0 vfit=0\.973 code0=2 cm=1\.4 swing=0\.156$",
                     core, re.MULTILINE)
    assert re.search(r"\sdivider_beh\s*$", core, re.MULTILINE)
    assert re.search(r"\sbias_beta\s*$", core, re.MULTILINE)
    assert re.search(r"^\.model divider_beh_rtl d_cosim simulation=\"ivlng\" delay=6\.3000e-10 ", deck, re.MULTILINE)
    assert "t_rise=1.0000e-10" in deck
    assert re.search(r"^vgate_en gate_en 0 0$", deck, re.MULTILINE)


def test_short_runs_record_the_word(work):
    probes = dict(loop.PROBES, **loop.WORD_PROBES)
    name, deck, columns = loop.loop_job(work, "short", "transistor", 2, 8, 1.0, 100e-9, 30e-9, 31e-9, probes=probes)
    assert columns[-5:] == ["w0", "w1", "w2", "w3", "w4"]
    record = re.search(r"^wrdata (\S+) (.*)$", deck, re.MULTILINE)
    assert record.group(2).split() == list(probes.values())
    assert re.search(r"^vgate_en gate_en 0 \{vdd\}$", deck, re.MULTILINE)
