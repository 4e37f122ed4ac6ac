# ------------------------------------------------------------------------------
# test_crossings.py    header changes and judging of the crossings script
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402

KIT = "/opt/pdk/sky130A/libs.tech/combined"
HEADER = f"""* run at tt, 1.8 V, 25 C
.param MC_MM_SWITCH=0
.include {KIT}/continuous/parameters_fet_tt.spice
.include {KIT}/continuous/parameters_res_nom.spice
.include {KIT}/continuous/parameters_cap_nom.spice
.include {KIT}/continuous/models_fet.spice
.include {KIT}/corners/tt.spice
.include {KIT}/corners/tt/specialized_cells.spice
.include {KIT}/rescap/res_typical__cap_typical.spice
.include {KIT}/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 25
.param vdd=1.8
.include cells.spice
Vdda vdda 0 {{vdd}}
.temp_note stays
.endc
.param vdd=1.8
.param MC_MM_SWITCH=0
"""


def test_slow_cold_with_low_passives():
    deck = crossings.retarget(HEADER, "ss", -40, 1.71, "low").split("\n")
    assert deck[0] == "* run at ss, 1.71 V, -40 C, res low, cap low"
    assert f".include {KIT}/continuous/parameters_fet_ss.spice" in deck
    assert f".include {KIT}/continuous/parameters_res_low.spice" in deck
    assert f".include {KIT}/continuous/parameters_cap_low.spice" in deck
    assert f".include {KIT}/corners/ss.spice" in deck
    assert f".include {KIT}/corners/ss/specialized_cells.spice" in deck
    assert f".include {KIT}/rescap/res_low__cap_low.spice" in deck
    assert f".include {KIT}/rescap/res_low__cap_low__lin.spice" in deck
    assert ".temp -40" in deck and deck.count(".param vdd=1.71") == 2
    assert ".param vdd=1.8" not in deck
    assert "Vdda vdda 0 {vdd}" in deck and ".temp_note stays" in deck
    assert not any("_tt" in line or "corners/tt" in line for line in deck)


def test_fast_hot_keeps_nominal_passives():
    deck = crossings.retarget(HEADER, "ff", 125, 1.71, "nom")
    assert "parameters_fet_ff.spice" in deck and "corners/ff/specialized_cells.spice" in deck
    assert "parameters_res_nom.spice" in deck and "res_typical__cap_typical__lin.spice" in deck
    assert ".temp 125" in deck


def test_deck_without_header_fails():
    with pytest.raises(ValueError):
        crossings.retarget("vco band and control sweep\n.temp 25\n", "ss", -40, 1.71, "nom")


def test_header_without_temperature_fails():
    with pytest.raises(ValueError):
        crossings.retarget(HEADER.replace(".temp 25\n", ""), "ss", -40, 1.71, "nom")


def test_unknown_passives_fail():
    with pytest.raises(ValueError):
        crossings.retarget(HEADER, "ss", -40, 1.71, "typical")


def test_figures_and_errors():
    values, errors = crossings.figures("f_low_ghz = 0.6512\nband_order_errors = 0\ntfirst = failed\nnoise\n")
    assert values == {"f_low_ghz": 0.6512, "band_order_errors": 0.0}
    assert errors == []
    _, errors = crossings.figures("Error: no such vector vm_cp\nf_low_ghz = 0.6\n")
    assert len(errors) == 1


def test_judge_both_bounds_and_missing():
    limits = [("low", "f_low_ghz", None, 0.8), ("high", "f_high_ghz", 1.2, None), ("gone", "absent", 0, 1)]
    verdicts = crossings.judge({"f_low_ghz": 0.81, "f_high_ghz": 1.25}, [], limits)
    assert verdicts == [("low", 0.81, "missed"), ("high", 1.25, "met"), ("gone", None, "not measured")]
    verdicts = crossings.judge({"f_low_ghz": 0.79, "f_high_ghz": 1.19}, [], limits[:2])
    assert [verdict for _, _, verdict in verdicts] == ["met", "missed"]


def test_failed_run_is_not_measured():
    verdicts = crossings.judge({"f_low_ghz": 0.5}, ["Error: singular matrix"], [("low", "f_low_ghz", None, 0.8)])
    assert verdicts == [("low", 0.5, "not measured")]


def test_document_without_markers_fails(tmp_path):
    doc = tmp_path / "crossings.rst"
    doc.write_text("Crossings\n=========\n")
    with pytest.raises(ValueError):
        crossings.write_doc(doc, "table\n")


def test_table_shows_unit_figures_only():
    assert crossings.shown_figure("f_low_ghz") and crossings.shown_figure("startup_ramp_ok")
    assert not crossings.shown_figure("f_b3_lo_ghz") and not crossings.shown_figure("derr")


def test_supply_shared_line_fails():
    with pytest.raises(ValueError):
        crossings.retarget(HEADER + ".param vdd=1.8 vddio=3.3\n", "ss", -40, 1.71, "nom")


def test_run_labels():
    assert crossings.label(Path("/b/tt/gate/spec/gate/tt_fout_800000000.0")) == "fout_800000000.0"
    assert crossings.label(Path("/b/tt/vco/spec/vco/tt")) == "single"


def test_failed_measure_voids_its_figure():
    text = "t_edge = 1.5e-09\nError: measure  t_edge  :  failed!\nt_edge = 1.5e-09\nf_max_ghz = 2.4\n"
    values, errors = crossings.figures(text)
    assert math.isnan(values["t_edge"]) and values["f_max_ghz"] == 2.4
    assert errors == []
    values, _ = crossings.figures("meas tran rise_ns when v(out)=0.9 rise=3 failed!\nrise_ns = 0.2\n")
    assert math.isnan(values["rise_ns"])


def test_subcircuit_and_abort_lines_are_errors():
    _, errors = crossings.figures("Too few parameters for subcircuit type \"cml2cmos\"\nf_max_ghz = 2\n")
    assert len(errors) == 1
    _, errors = crossings.figures("doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n")
    assert len(errors) == 2


def test_posts_of_the_configuration():
    commands = crossings.posts()
    assert commands["pump"] == "python3 benches/pump_figures.py pump"
    assert commands["preset"] == "python3 benches/pump_figures.py preset"
    assert "gate" not in commands and "divider_fmax" not in commands


def write_run(folder, log, post=None, code=0):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(log)
    if post is not None:
        (folder / "post.log").write_text(post)
    (folder / "exit_code").write_text(f"{code}\n")


def test_outcome_reads_deck_and_post(tmp_path):
    write_run(tmp_path / "run", "errors = 0\n", "preset_leak_na = 0.12\nmiss_lost_ns = 4.6\n")
    values, errors = crossings.outcome(tmp_path / "run", post=True)
    assert values == {"errors": 0.0, "preset_leak_na": 0.12, "miss_lost_ns": 4.6}
    assert errors == []


def test_outcome_fails_without_post_log(tmp_path):
    write_run(tmp_path / "run", "errors = 0\n")
    values, errors = crossings.outcome(tmp_path / "run", post=True)
    assert errors and "post.log" in errors[0]


def test_outcome_fails_on_exit_code(tmp_path):
    write_run(tmp_path / "run", "f_max_ghz = 2.4\n", code=1)
    values, errors = crossings.outcome(tmp_path / "run")
    assert values["f_max_ghz"] == 2.4 and errors == ["exit code 1"]


def test_outcome_of_a_run_never_made(tmp_path):
    values, errors = crossings.outcome(tmp_path / "absent")
    assert values == {} and errors[0].startswith("not run")


def test_post_error_line_fails(tmp_path):
    write_run(tmp_path / "run", "errors = 0\n", "error: preset_settle.txt is missing\n", code=1)
    _, errors = crossings.outcome(tmp_path / "run", post=True)
    assert len(errors) == 2


def test_table_gives_row_values():
    results = {("ss_cold_lv", "gate", "fout_1200000000.0"):
               ({"min_pulse_pct": 38.33}, [], [("min_pulse", 38.33, "missed")])}
    table = crossings.table_rst(results)
    assert "min_pulse missed (38.33)" in table and "min_pulse_pct 38.33" in table
    failed = {("ff_hot_lv", "divider", "single"): ({}, ["exit code 1"], [("divider_counts", None, "not measured")])}
    assert "run failed (exit code 1)" in crossings.table_rst(failed)


def test_unknown_bench_is_refused():
    assert crossings.main(["--collect", "start"]) == 1


def test_runs_at_a_rows_own_temperature_are_left_out():
    runs = [Path("/b/tt/gate/spec/gate/tt_fout_800000000.0"),
            Path("/b/tt/gate/spec/gate/tt_fout_800000000.0_temp_-40"),
            Path("/b/tt/vco/spec/vco/tt_vdd_1.6"), Path("/b/tt/bias/spec/bias/tt")]
    kept = crossings.crossing_runs(runs)
    assert [crossings.label(run) for run in kept] == ["fout_800000000.0", "single"]


def test_rows_leave_out_temperature_moves(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "min_pulse"\nfigure = "gate.min_pulse_pct"\nmin = 40\n')
    (tmp_path / "main.toml").write_text(
        'include = "limits.toml"\n'
        '[[spec]]\nname = "min_pulse_cold"\nfigure = "gate.min_pulse_pct"\nmin = 40\n'
        'at = {temp = -40, fout = [0.8e9]}\n'
        '[[spec]]\nname = "spur"\nfigure = "model.ref_spur_dbc"\nmax = -35\nstretch = true\n')
    original = crossings.ROOT
    crossings.ROOT = tmp_path
    try:
        table = crossings.rows(tmp_path / "main.toml")
    finally:
        crossings.ROOT = original
    assert table == {"gate": [("min_pulse", "min_pulse_pct", 40, None)]}
