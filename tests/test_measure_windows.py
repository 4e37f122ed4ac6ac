# ------------------------------------------------------------------------------
# test_measure_windows.py    known answers of the trial and duty windows
# ------------------------------------------------------------------------------

import pytest

from test_bench_measures import duty_deck, run_deck, trial_deck


def with_lines(deck, lines):
    """The deck with control lines added after its thread count."""
    return deck.replace("set num_threads=1\n", "set num_threads=1\n" + "\n".join(lines) + "\n", 1)


# ------------------------------------------------------------------------------
# Trial window
# ------------------------------------------------------------------------------

# vd rises every 0.5 ns from 1 ns for 6 edges, then every 0.4 ns, so rises 2
# to 5 span 3 periods in 1.5 ns and rises 4 to 7 span 3 periods in 1.4 ns.
@pytest.mark.parametrize("first, span", [(2, 1.5e-9), (4, 1.4e-9)])
def test_trial_window_known_answer(tmp_path, first, span):
    deck = with_lines(trial_deck(), [f"set trial_rise = {first}", "set trial_periods = 3"])
    run = run_deck(tmp_path, "window", deck)
    assert not run.failed, run.text
    assert run.figure("trial_hz") == pytest.approx(3 / span, rel=1e-4)


def test_trial_window_needs_one_more_rise(tmp_path):
    lines = ["set trial_rise = 4", "set trial_periods = 3"]
    enough = run_deck(tmp_path, "enough", with_lines(trial_deck(total=8), lines))
    short = run_deck(tmp_path, "short", with_lines(trial_deck(total=7), lines))
    assert enough.figure("trial_hz") == pytest.approx(3 / 1.4e-9, rel=1e-4)
    assert short.figure("trial_hz") == 0


# ------------------------------------------------------------------------------
# Duty window
# ------------------------------------------------------------------------------

def test_duty_window_known_answer(tmp_path):
    deck = with_lines(duty_deck(duty=0.46), ["set duty_skip = 10", "set duty_cycles = 12"])
    run = run_deck(tmp_path, "window", deck)
    assert not run.failed, run.text
    assert run.figure("duty_cycle_pct") == pytest.approx(46.0, abs=0.02)
    assert run.figure("fosc_ghz") == pytest.approx(1.0, abs=1e-4)


def test_duty_window_needs_its_edges(tmp_path):
    # 20 pulses leave 10 rising edges after the 10 cycles that are skipped
    deck = with_lines(duty_deck(cycles=20), ["set duty_skip = 10", "set duty_cycles = 12"])
    run = run_deck(tmp_path, "few", deck)
    assert run.has("error: the pad made only 10 rising edges")
    assert run.figure("duty_cycle_pct") is None
