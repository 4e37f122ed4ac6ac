# ------------------------------------------------------------------------------
# test_measure_windows.py    known answers of the duty window
# ------------------------------------------------------------------------------

import pytest

from test_bench_measures import duty_deck, run_deck


def with_lines(deck, lines):
    """The deck with control lines added after its thread count."""
    return deck.replace("set num_threads=1\n", "set num_threads=1\n" + "\n".join(lines) + "\n", 1)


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
