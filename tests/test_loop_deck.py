# ------------------------------------------------------------------------------
# test_loop_deck.py    structure of the generated closed-loop deck
# ------------------------------------------------------------------------------

import re
import shutil
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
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


EDGES = [31e-9, 41e-9, 51e-9]


def elements(deck):
    """Instance lines of the deck's top level, continuation lines joined."""
    text = re.sub(r"\n\+", " ", deck)
    text = re.sub(r"^\.control$.*?^\.endc$", "", text, flags=re.MULTILINE | re.DOTALL)
    return [line.split() for line in text.splitlines()
            if line and not line.startswith(("*", ".")) and not line.startswith(" ")]


def test_transistor_deck_has_no_ideal_element_between_blocks(work):
    deck = loop.loop_deck(work, work / "run.txt", "transistor", 6, 4, 100e-9, 30e-9, EDGES, vctrl=0.9871)
    kinds = {words[0][0].lower() for words in elements(deck)}
    assert kinds <= {"v", "x", "c", "a"}
    assert "beh" not in deck
    capacitors = [words for words in elements(deck) if words[0][0].lower() == "c"]
    assert capacitors == [["cpad", "pad", "vsso", "1p"]]
    cores = [words for words in elements(deck) if words[-1] == "quiltra_core"]
    assert len(cores) == 1
    sources = {words[1] for words in elements(deck) if words[0][0].lower() == "v"}
    assert not any(node.startswith("xcore.") for node in sources)


def test_start_sets_the_filter_freezes_the_pump_and_leaves_the_preset_off(work):
    deck = loop.loop_deck(work, work / "run.txt", "transistor", 6, 4, 100e-9, 30e-9, EDGES, vctrl=0.9871)
    assert re.search(r"^\.param icm=\{0\.575\*vdd\} ia=\{0\.14\*vdd\}$", deck, re.MULTILINE)
    assert re.search(r"^\.ic v\(xcore\.xvco\.ring1_p\)=\{icm\+ia\} v\(xcore\.xvco\.ring1_n\)=\{icm-ia\} "
                     r"v\(xcore\.xvco\.ring2_p\)=\{icm-ia\} v\(xcore\.xvco\.ring2_n\)=\{icm\+ia\} "
                     r"v\(xcore\.vco_p\)=\{icm\} v\(xcore\.vco_n\)=\{icm\} "
                     r"v\(xcore\.xlf\.nzero\)=0\.98710 v\(xcore\.vctrl_cp\)=0\.98710 v\(xcore\.vctrl\)=0\.98710 "
                     r"v\(xcore\.trk\)=\{0\.569\*vdd\}$",
                     deck, re.MULTILINE)
    nodes = loop.loop_deck(work, work / "run.txt", "transistor", 6, 4, 100e-9, vctrl=(0.98, 0.99, 1.0))
    assert re.search(r"v\(xcore\.xlf\.nzero\)=0\.98000 v\(xcore\.vctrl_cp\)=0\.99000 v\(xcore\.vctrl\)=1\.00000 ",
                     nodes, re.MULTILINE)
    with pytest.raises(loop.LoopError):
        loop.loop_deck(work, work / "run.txt", "transistor", 6, 4, 100e-9, vctrl=(0.98, 0.99))
    assert re.search(r"^vpsel0 psel0 0 0$", deck, re.MULTILINE)
    assert re.search(r"^vpsel1 psel1 0 0$", deck, re.MULTILINE)
    assert re.search(r"^vfreeze_src freeze_src 0 pwl\(0 \{vdd\} 3\.000000e-08 \{vdd\} 3\.005000e-08 0\)$",
                     deck, re.MULTILINE)
    assert re.search(r"^vref_src ref_src 0 pwl\(0 0\n\+ 3\.100000e-08 0 3\.105000e-08 \{vdd\} 3\.600000e-08 \{vdd\} "
                     r"3\.605000e-08 0$", deck, re.MULTILINE)
    assert re.search(r"^vrst_n_src rst_n_src 0 pwl\(0 0 3\.000000e-08 0 ", deck, re.MULTILINE)
    frozen = loop.loop_deck(work, work / "run.txt", "transistor", 6, 4, 100e-9, vctrl=0.9871)
    assert re.search(r"^vrst_n_src rst_n_src 0 pwl\(0 0 4\.000000e-08 0 ", frozen, re.MULTILINE)
    assert re.search(r"^vdiv_rst_n_src div_rst_n_src 0 pwl\(0 0 2\.000000e-08 0 ", deck, re.MULTILINE)
    assert re.search(r"^\+ en arm freeze psel0 psel1 gate_en rst_n div_rst_n bypass trk_centre trk_hold$", deck, re.MULTILINE)


def test_tracking_is_held_from_the_start_at_vmid_in_every_deck(work):
    deck = loop.loop_deck(work, work / "run.txt", "transistor", 6, 4, 100e-9, 30e-9, EDGES, vctrl=0.9871)
    oscillator = loop.oscillator_deck(work, work / "osc.txt", "transistor", 6, 0.9871, 100e-9)
    settling = loop.oscillator_deck(work, work / "osc.txt", "settling", 6, 0.9871, 100e-9)
    for text in (deck, oscillator):
        assert re.search(r"^vtrk_centre trk_centre 0 0$", text, re.MULTILINE)
        assert re.search(r"^vtrk_hold trk_hold 0 \{vdd\}$", text, re.MULTILINE)
        assert "trk_centre_src" not in text and "trk_hold_src" not in text
    assert re.search(r"^\.ic .*v\(xcore\.trk\)=\{0\.569\*vdd\}", deck, re.MULTILINE)
    assert re.search(r"^\.ic .*v\(trk\)=\{0\.569\*vdd\}", oscillator, re.MULTILINE)
    assert re.search(r"^\.ic v\(trk\)=\{0\.569\*vdd\}$", settling, re.MULTILINE)
    assert re.search(r"^xtrk vctrl vmid trk_hold trk_centre en trk vdda vssa vco_track$", oscillator, re.MULTILINE)
    assert re.search(r"^xvco vctrl trk vmid band0 ", oscillator, re.MULTILINE)


def test_counts_skip_the_start_up():
    edges = numpy.arange(loop.SETTLE_RISES + loop.COUNT_RISES) * 1e-9
    assert loop.settled_edges(edges)[0] == pytest.approx(loop.SETTLE_RISES * 1e-9)
    with pytest.raises(loop.LoopError, match="start-up"):
        loop.settled_edges(edges[:-1])


def test_calibration_point_inside_the_start_up_stays_out_of_the_fit():
    period = 1 / 1.2e9
    time = numpy.arange(0, 60 * period, period / 50)
    waves = {"time": time, "vco": numpy.sin(2 * numpy.pi * time / period - 1.0),
             "vco_p": 1.2 + 0.2 * numpy.sin(2 * numpy.pi * time / period - 1.0)}
    point = loop.frozen_figures(waves, 1.0)
    assert point["settled"] is False
    assert point["frequency"] == pytest.approx(1.2e9, rel=1e-3)
    points = {0.8: dict(point, settled=True), 1.0: point, 1.2: dict(point, settled=True)}
    with pytest.raises(loop.LoopError, match="start-up"):
        loop.oscillator_fit(points, 3, 1.0)


def test_frozen_deck_holds_the_pump_and_the_reference(work):
    deck = loop.loop_deck(work, work / "run.txt", "transistor", 6, 4, 100e-9, vctrl=1.0)
    assert re.search(r"^vfreeze freeze 0 \{vdd\}$", deck, re.MULTILINE)
    assert re.search(r"^vref_src ref_src 0 0$", deck, re.MULTILINE)


def test_deck_needs_a_starting_voltage(work):
    with pytest.raises(loop.LoopError):
        loop.loop_deck(work, work / "run.txt", "transistor", 6, 4, 100e-9, vctrl=None)
    with pytest.raises(TypeError):
        loop.loop_deck(work, work / "run.txt", "transistor", 6, 4, 100e-9)


def test_core_instances_swap_for_stage(work):
    path = loop.core_netlist(work, "oscillator")
    text = path.read_text()
    assert re.search(r"\sbias_beh\s*$", text, re.MULTILINE)
    assert re.search(r"\sdivider_beh\s*$", text, re.MULTILINE)
    assert re.search(r"\svco\s*$", text, re.MULTILINE)


def test_word_reaches_core_through_kit_buffers(work):
    deck = loop.loop_deck(work, work / "run.txt", "transistor", 6, 4, 100e-9, 30e-9, EDGES, vctrl=0.9871)
    for bit in range(5):
        assert re.search(rf"^xw{bit}_buf w{bit}_a 0 0 vddb vddb w{bit} sky130_fd_sc_hd__buf_1$", deck, re.MULTILINE)
    assert "d_cosim" in deck
    assert "xtrtol=7" in deck


def test_kit_cells_leave_out_those_the_netlist_supplies(work, monkeypatch):
    plain = loop.kit_cells(work).read_text()
    assert re.search(r"^\.subckt sky130_fd_sc_hd__buf_2 ", plain, re.MULTILINE | re.IGNORECASE)
    netlist = work / "extracted.spice"
    netlist.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    text = loop.kit_cells(work).read_text()
    assert not re.search(r"^\.subckt sky130_fd_sc_hd__buf_2 ", text, re.MULTILINE | re.IGNORECASE)
    assert re.search(r"^\.subckt sky130_fd_sc_hd__buf_1 ", text, re.MULTILINE | re.IGNORECASE)


def test_missing_kit_library_fails(work, monkeypatch):
    monkeypatch.setattr(loop.blocks, "KIT_CELLS", work / "nokit.spice")
    with pytest.raises(loop.LoopError):
        loop.kit_cells(work)


FIT = {"vco": {"f0": 1.18e9, "kv1": 0.52e9, "kv2": 0.0, "vfit": 0.973, "code0": 2, "cm": 1.4, "swing": 0.156},
       "divider_model": {"delay": 0.63e-9, "edge": 0.1e-9}}


def test_settling_deck_takes_the_fit(work):
    deck = loop.loop_deck(work, work / "run.txt", "settling", 2, 8, 100e-9, 30e-9, EDGES, vctrl=0.97, fit=FIT,
                          gate=False)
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
    name, deck, columns = loop.loop_job(work, "short", "transistor", 2, 8, 100e-9, 30e-9, EDGES, vctrl=1.0,
                                        probes=probes)
    assert columns[-5:] == ["w0", "w1", "w2", "w3", "w4"]
    record = re.search(r"^wrdata (\S+) (.*)$", deck, re.MULTILINE)
    assert record.group(2).split() == list(probes.values())
    assert re.search(r"^vgate_en gate_en 0 \{vdd\}$", deck, re.MULTILINE)


def test_stand_ins_have_their_cells_ports():
    def ports(path, name):
        text = re.sub(r"\n\+", " ", path.read_text())
        line = re.search(rf"^\.subckt {name} (.*)$", text, re.MULTILINE).group(1)
        return [word for word in line.split() if "=" not in word]
    root = Path(loop.ROOT)
    for cell, standin, path in (("vco", "vco_beh", "cells/vco.spice"), ("pfd", "pfd_beh", "cells/pfd.spice"),
                                ("cp", "cp_beh", "cells/cp.spice"), ("bias_beta", "bias_beh", "cells/bias_beta.spice"),
                                ("divider", "divider_beh", "cells/top/divider.spice")):
        assert ports(root / f"model/beh/{standin}.spice", standin) == ports(root / path, cell), standin


def test_deck_saves_only_what_it_writes(work):
    deck = loop.loop_deck(work, work / "run.txt", "transistor", 6, 4, 100e-9, 30e-9, EDGES, vctrl=0.9871)
    saved = set(re.search(r"^\.save (.*)$", deck, re.MULTILINE).group(1).split())
    assert {"v(xcore.vco_p)", "v(xcore.vco_n)", "i(vvdda)", "v(xcore.xlf.nzero)", "v(ref_in)"} <= saved
    assert len(saved) == 11


def test_reference_edges_step_from_their_index():
    edges = loop.reference_edges(50e-9, 6, step_at=4, step=1e-9)
    assert numpy.diff(edges) == pytest.approx([10e-9, 10e-9, 10e-9, 11e-9, 10e-9], abs=1e-18)
    assert loop.reference_edges(50e-9, 3) == pytest.approx([50e-9, 60e-9, 70e-9], abs=1e-18)


def test_released_deck_needs_its_reference(work):
    with pytest.raises(loop.LoopError):
        loop.loop_deck(work, work / "run.txt", "transistor", 6, 4, 100e-9, 30e-9, [], vctrl=1.0)


def test_timeline_places_windows_and_step():
    edges, release, stop, step_at = loop.timeline(48e-9)
    assert step_at == loop.SETTLE_CYCLES + 64
    assert edges[0] == pytest.approx(48e-9 + loop.START_ERROR - loop.REF_BUFFER)
    assert edges[step_at] - edges[step_at - 1] == pytest.approx(10e-9 + loop.PHASE_STEP)
    assert edges.size == step_at + loop.RESPONSE_CYCLES
    assert release == pytest.approx(48e-9 - loop.T_FIRST) and release < edges[0] and stop > edges[-1]
    with pytest.raises(loop.LoopError):
        loop.timeline(48e-9, level=-2.0e-9)
    plain, _, _, _ = loop.timeline(48e-9, step=False)
    assert plain.size == step_at + 1
    assert numpy.all(numpy.diff(plain) == pytest.approx(10e-9))


def test_correction_error_of_a_faster_model():
    transistor = -1e-9 * 0.9 ** numpy.arange(10)
    faster = -1e-9 * 0.85 ** numpy.arange(10)
    share = (faster[0] - faster[9]) / (transistor[0] - transistor[9]) - 1
    assert loop.correction_error(faster, transistor) == pytest.approx(share)
    assert loop.correction_error(transistor, faster) == pytest.approx(abs(1 / (1 + share) - 1))
    with pytest.raises(loop.measure.MeasureError):
        loop.correction_error(-faster, transistor)
    with pytest.raises(loop.measure.MeasureError):
        loop.correction_error(faster[:5], transistor)


def test_modulator_pattern_starts_with_the_reset_word(work):
    counts, period = loop.modulator_pattern(work, 40)
    assert counts[:9] == [11, 11, 14, 11, 11, 13, 12, 11, 13]
    # 0xF000 brings every accumulator back to zero after 32 clocks
    assert period == 32
    assert counts[33:41] == counts[1:9]
    assert loop.modulator_pattern(work, 20)[1] is None


def test_reset_word_reaches_the_modulator(work):
    deck = loop.loop_deck(work, work / "run.txt", "transistor", 6, 4, 100e-9, vctrl=1.0, reset_word=12)
    assert "quiltra_mod_cosim_12.vvp" in deck
    with pytest.raises(loop.LoopError):
        loop.build_modulator(work, "settling", reset_word=12)


def test_quantisation_level_of_the_loop_word(work):
    # 0xF000 repeats every 32 cycles, so every whole window sits at the same level
    level = loop.quantisation_level(work)
    assert level == pytest.approx(-785.3e-12, abs=0.2e-12)
    assert loop.quantisation_level(work, start=82, length=32) == pytest.approx(level, abs=0.2e-12)
