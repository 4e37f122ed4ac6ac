# ------------------------------------------------------------------------------
# test_measure.py    known-answer tests of the loop measures
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import measure  # noqa: E402


def square(time, period, delay, high=1.8):
    phase = numpy.mod(time - delay, period) / period
    return numpy.where(phase < 0.5, high, 0.0)


def ramp_clock(period, delay, cycles, step=1e-12, rise=50e-12):
    time = numpy.arange(0.0, cycles * period, step)
    phase = numpy.mod(time - delay, period)
    voltage = numpy.clip(phase / rise, 0.0, 1.0) * 1.8
    voltage = numpy.where(phase > period / 2, 0.0, voltage)
    return time, voltage


# ------------------------------------------------------------------------------
# Edges
# ------------------------------------------------------------------------------

def test_rising_edges_interpolate_midpoint():
    time, voltage = ramp_clock(10e-9, 1e-9, 5)
    edges = measure.rising_edges(time, voltage, 0.9)
    assert len(edges) == 5
    assert edges[0] == pytest.approx(1e-9 + 25e-12, abs=1e-13)
    assert numpy.diff(edges) == pytest.approx(numpy.full(4, 10e-9), abs=1e-13)


def test_rising_edges_ignore_falling():
    time = numpy.array([0.0, 1.0, 2.0, 3.0])
    assert measure.rising_edges(time, numpy.array([1.8, 0.0, 0.0, 0.0]), 0.9).size == 0


def test_rising_edges_hysteresis_skips_noise_before_the_swing():
    time = numpy.arange(0.0, 20e-9, 1e-12)
    noise = 1e-4 * numpy.where(numpy.arange(time.size) % 2 == 0, 1.0, -1.0)
    wave = numpy.where(time < 4e-9, noise, 0.5 * numpy.sin(2 * numpy.pi * 1e9 * (time - 4e-9) - numpy.pi / 2))
    assert measure.rising_edges(time, wave, 0.0).size > 1000
    edges = measure.rising_edges(time, wave, 0.0, hysteresis=0.05)
    assert len(edges) == 16
    assert edges[0] == pytest.approx(4.25e-9, abs=2e-12)
    assert numpy.diff(edges) == pytest.approx(numpy.full(15, 1e-9), abs=2e-12)


def test_rising_edges_hysteresis_keeps_every_full_swing():
    time, voltage = ramp_clock(10e-9, 1e-9, 5)
    assert numpy.array_equal(measure.rising_edges(time, voltage, 0.9, hysteresis=0.3),
                             measure.rising_edges(time, voltage, 0.9))


def test_rising_edges_refuse_negative_hysteresis():
    time, voltage = ramp_clock(10e-9, 1e-9, 2)
    with pytest.raises(measure.MeasureError):
        measure.rising_edges(time, voltage, 0.9, hysteresis=-0.1)


def test_frequency_of_known_clock():
    edges = numpy.arange(20) * 1e-9 / 1.19375
    assert measure.frequency(edges, 16) == pytest.approx(1.19375e9, rel=1e-9)


def test_frequency_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency([0.0, 1e-9], 4)


# ------------------------------------------------------------------------------
# Phase error
# ------------------------------------------------------------------------------

def test_lagging_divider_is_positive():
    reference = numpy.arange(100) * 10e-9
    errors = measure.phase_errors(reference, reference + 30e-12)
    assert numpy.allclose(errors, 30e-12)


def test_leading_divider_is_negative():
    reference = numpy.arange(100) * 10e-9
    errors = measure.phase_errors(reference, reference - 30e-12)
    assert numpy.allclose(errors, -30e-12)


def test_lock_error_takes_last_windows_only():
    reference = numpy.arange(200) * 10e-9
    offset = numpy.where(numpy.arange(200) < 136, 2e-9, 40e-12)
    figure, means = measure.lock_error(reference, reference + offset)
    assert figure == pytest.approx(40e-12)
    assert means == pytest.approx([40e-12, 40e-12])


def test_lock_error_picks_worst_window_in_either_order():
    reference = numpy.arange(64) * 10e-9
    small_first = numpy.where(numpy.arange(64) < 32, 10e-12, -70e-12)
    large_first = numpy.where(numpy.arange(64) < 32, -70e-12, 10e-12)
    for offset, expected in ((small_first, [10e-12, -70e-12]), (large_first, [-70e-12, 10e-12])):
        figure, means = measure.lock_error(reference, reference + offset)
        assert figure == pytest.approx(70e-12)
        assert means == pytest.approx(expected)


def test_lock_error_reads_square_waves():
    time = numpy.arange(0.0, 700e-9, 2e-12)
    reference = measure.rising_edges(time, square(time, 10e-9, 1e-9), 0.9)
    divider = measure.rising_edges(time, square(time, 10e-9, 1e-9 + 55e-12), 0.9)
    figure, _ = measure.lock_error(reference, divider)
    assert figure == pytest.approx(55e-12, abs=3e-12)


def test_early_slip_outside_windows_is_ignored():
    reference = numpy.arange(100) * 10e-9
    divider = reference + 20e-12
    divider[3] += 6e-9
    figure, _ = measure.lock_error(reference, divider)
    assert figure == pytest.approx(20e-12)


def test_slip_inside_windows_fails():
    reference = numpy.arange(100) * 10e-9
    divider = numpy.delete(reference + 20e-12, 80)
    with pytest.raises(measure.MeasureError):
        measure.lock_error(reference, divider)


def test_lost_divider_edge_fails():
    reference = numpy.arange(100) * 10e-9
    divider = numpy.delete(reference + 20e-12, 50)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(reference, divider)


def test_short_run_fails():
    reference = numpy.arange(40) * 10e-9
    with pytest.raises(measure.MeasureError):
        measure.lock_error(reference, reference)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_mean_power_of_known_currents():
    time = numpy.linspace(0.0, 1e-6, 1001)
    core = numpy.full_like(time, 2e-3)
    driver = numpy.where(numpy.mod(time, 2e-8) < 1e-8, 6e-3, 0.0)
    power = measure.mean_power(time, [(1.8, core), (1.8, driver)], 0.0, 1e-6)
    assert power == pytest.approx(1.8 * 2e-3 + 1.8 * 3e-3, rel=2e-2)


def test_power_window_outside_run_fails():
    time = numpy.linspace(0.0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, [(1.8, numpy.ones(11))], 0.5e-6, 2e-6)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_read_columns_round_trip(tmp_path):
    time = numpy.linspace(0.0, 1e-9, 5)
    table = numpy.column_stack([time, time * 2, time, time * 3])
    path = tmp_path / "run.txt"
    numpy.savetxt(path, table)
    columns = measure.read_columns(path, ["a", "b"])
    assert numpy.allclose(columns["b"], time * 3)


def test_read_columns_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "absent.txt", ["a"])


def test_read_columns_garbled_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1\n1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["a"])


def test_read_columns_wrong_width_fails(tmp_path):
    path = tmp_path / "run.txt"
    numpy.savetxt(path, numpy.ones((4, 3)))
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, ["a"])


# ------------------------------------------------------------------------------
# Divider counts
# ------------------------------------------------------------------------------

def divided(period, moduli, start=1e-9, latency=0.3e-9):
    """Oscillator edges and divider edges that count the given moduli."""
    total = sum(moduli) + 2
    vco_edges = start + numpy.arange(total) * period
    ends = numpy.concatenate(([0], numpy.cumsum(moduli)))
    return vco_edges, vco_edges[ends] + latency


def test_cycle_counts_known_moduli():
    vco_edges, divider_edges = divided(0.84e-9, [11, 12, 12, 11, 16, 5])
    assert list(measure.cycle_counts(vco_edges, divider_edges)) == [11, 12, 12, 11, 16, 5]


def test_cycle_counts_need_spanning_oscillator():
    vco_edges, divider_edges = divided(0.84e-9, [11, 12])
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(vco_edges[3:], divider_edges)
    with pytest.raises(measure.MeasureError):
        measure.cycle_counts(vco_edges, divider_edges[:1])


def word_bits(time, changes, vdd=1.8):
    """Bit waveforms, least significant first, for (time, word) changes."""
    word = numpy.zeros(time.size, dtype=int)
    for start, value in changes:
        word[time >= start] = value
    return [numpy.where((word >> k) & 1, vdd, 0.0) for k in range(5)]


def test_words_at_reads_each_bit_in_place():
    time = numpy.linspace(0, 40e-9, 4001)
    bits = word_bits(time, [(0, 11), (15e-9, 12), (25e-9, 16), (35e-9, 5)])
    words = measure.words_at(time, bits, 0.9, [10e-9, 20e-9, 30e-9, 38e-9])
    assert list(words) == [11, 12, 16, 5]


def test_words_at_bit_between_levels_fails():
    time = numpy.linspace(0, 10e-9, 101)
    bits = word_bits(time, [(0, 11)])
    bits[2] = numpy.full(time.size, 0.92)
    with pytest.raises(measure.MeasureError):
        measure.words_at(time, bits, 0.9, [5e-9])


def test_words_at_outside_run_fails():
    time = numpy.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.words_at(time, word_bits(time, [(0, 11)]), 0.9, [12e-9])


def test_count_errors_clamp_and_count():
    assert measure.count_errors([11, 12, 5, 16], [11, 12, 3, 20]) == 0
    assert measure.count_errors([11, 12, 12, 11], [11, 11, 12, 12]) == 2


def test_count_errors_unequal_lengths_fail():
    with pytest.raises(measure.MeasureError):
        measure.count_errors([11, 12], [11])
    with pytest.raises(measure.MeasureError):
        measure.count_errors([], [])


# ------------------------------------------------------------------------------
# Lock criteria
# ------------------------------------------------------------------------------

def record(ratio_error=0.0, moduli=None, cycles=80, offset=20e-12, ratio=11):
    """Reference, divider and oscillator edges of a divider that counts moduli.

    The oscillator runs at ratio times the reference, less ratio_error, and
    the first divider edge lies offset after the first reference edge.
    """
    reference = 100e-9 + numpy.arange(cycles) * 10e-9
    moduli = numpy.full(cycles + 4, ratio) if moduli is None else numpy.resize(moduli, cycles + 4)
    period = 10e-9 / ratio / (1 + ratio_error)
    places = numpy.concatenate(([0], numpy.cumsum(moduli)))
    vco = reference[0] + offset - 40 * period + numpy.arange(places[-1] + 80) * period
    divider = vco[40 + places]
    return reference, divider, vco


def test_paired_edges_take_the_one_edge_near_each_reference():
    reference, divider, _ = record()
    paired = measure.paired_edges(reference, divider)
    assert paired - reference == pytest.approx(numpy.full(reference.size, 20e-12), abs=1e-15)


def test_paired_edges_fail_on_a_slip_or_a_doubled_edge():
    reference, divider, _ = record()
    with pytest.raises(measure.MeasureError):
        measure.paired_edges(reference, numpy.delete(divider, 30))
    with pytest.raises(measure.MeasureError):
        measure.paired_edges(reference, numpy.sort(numpy.append(divider, divider[30] + 2e-9)))


def test_quantisation_of_known_counts():
    q = measure.quantisation([12, 12, 11], 11.5, 100e6)
    assert q * 11.5e8 == pytest.approx([0.0, 0.5, 1.0, 0.5])
    with pytest.raises(measure.MeasureError):
        measure.quantisation([], 11.5, 100e6)


def test_output_errors_remove_the_fractional_pattern():
    # 11.5 as 12, 11, 12, 11: the detector sees the pattern, the output does not
    reference, divider, vco = record(moduli=[12, 11], ratio=11.5)
    errors, corrected = measure.output_errors(reference[:60], divider, vco, 11.5)
    assert numpy.ptp(errors) == pytest.approx(0.5e-9 / 11.5 * 10, rel=1e-6)
    assert numpy.ptp(corrected) < 1e-15
    assert corrected[0] == pytest.approx(20e-12, abs=1e-15)


def test_lock_figure_passes_a_locked_record_with_its_mean():
    reference, divider, vco = record()
    figure, means, details = measure.lock_figure(reference, divider, vco, 11)
    assert figure == pytest.approx(20e-12, abs=1e-15)
    assert means == pytest.approx([20e-12, 20e-12], abs=1e-15)
    assert abs(details["period_error"]) < 1e-9


def test_lock_figure_passes_a_locked_fractional_record():
    reference, divider, vco = record(moduli=[12, 12, 11, 12], ratio=11.75)
    figure, _, _ = measure.lock_figure(reference, divider, vco, 11.75)
    assert figure > 0


def test_lock_figure_fails_an_idle_pump_with_a_fast_oscillator():
    # 0.06 % fast with the pump idle: the error ramps through zero, window
    # means near +95 and -97 ps, which the older measure passed
    reference, divider, vco = record(ratio_error=6e-4, offset=0.2839e-9)
    old, means = measure.lock_error(reference, divider)
    assert old < 100e-12
    assert means[0] == pytest.approx(95e-12, abs=3e-12)
    assert means[1] == pytest.approx(-97e-12, abs=3e-12)
    with pytest.raises(measure.MeasureError, match="divider period"):
        measure.lock_figure(reference, divider, vco, 11)


def test_lock_figure_fails_a_record_that_slips_once_a_window():
    reference, divider, vco = record(ratio_error=-0.031, offset=0.0)
    with pytest.raises(measure.MeasureError, match="divider edges"):
        measure.lock_figure(reference, divider, vco, 11)
    reference, divider, vco = record(ratio_error=0.031, offset=0.0)
    with pytest.raises(measure.MeasureError, match="divider edges"):
        measure.lock_figure(reference, divider, vco, 11)


def test_lock_figure_fails_windows_that_disagree():
    # a 15 ps step between the windows, with every period right on average
    reference, divider, vco = record()
    later = divider > reference[-32] - 5e-9
    shifted = numpy.where(later, divider + 15e-12, divider)
    vco_shifted = numpy.where(vco > reference[-32] - 5e-9, vco + 15e-12, vco)
    with pytest.raises(measure.MeasureError):
        measure.lock_figure(reference, shifted, vco_shifted, 11)


def test_lock_figure_short_record_fails():
    reference, divider, vco = record(cycles=40)
    with pytest.raises(measure.MeasureError):
        measure.lock_figure(reference, divider, vco, 11)


def test_pump_moved_by_peak_to_peak():
    time = numpy.linspace(0, 1e-6, 1001)
    assert measure.pump_moved(time, 1.0 + 5e-3 * numpy.sin(1e7 * time), 0.1e-6, 0.9e-6, 2e-3) > 9e-3
    with pytest.raises(measure.MeasureError):
        measure.pump_moved(time, numpy.full(time.size, 1.0), 0.1e-6, 0.9e-6, 2e-3)
    with pytest.raises(measure.MeasureError):
        measure.pump_moved(time, numpy.full(time.size, 1.0), 2e-6, 3e-6, 2e-3)


def test_settle_time_of_a_decay():
    times = numpy.arange(100) * 10e-9
    errors = 1e-9 * 0.9 ** numpy.arange(100) + 30e-12
    took = measure.settle_time(times, errors, 100e-12, settled=30e-12)
    assert took == pytest.approx(times[int(numpy.ceil(numpy.log(0.1) / numpy.log(0.9)))])
    assert measure.settle_time(times, -errors, 100e-12, settled=-30e-12) == took


def test_settle_time_fails_outside_at_the_end():
    times = numpy.arange(10.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, numpy.arange(10.0), 0.5, settled=0.0)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times[:5], numpy.arange(10.0), 0.5)


# ------------------------------------------------------------------------------
# Ripple and spur
# ------------------------------------------------------------------------------

def test_ripple_of_a_known_sine_on_a_ramp():
    time = numpy.linspace(0, 100e-9, 20001)
    voltage = 1.0 + 2e3 * time + 5e-6 * numpy.sin(2 * numpy.pi * 100e6 * time + 0.3)
    assert measure.ripple_amplitude(time, voltage, 10e-9, 6) == pytest.approx(5e-6, rel=1e-3)


def test_ripple_needs_the_whole_span():
    time = numpy.linspace(0, 30e-9, 3001)
    with pytest.raises(measure.MeasureError):
        measure.ripple_amplitude(time, numpy.ones_like(time), 10e-9, 6)


def test_spur_of_a_known_index():
    # 1 GHz/V turns 10 uV into an index of 1e-4, a sideband at -86 dBc
    assert measure.spur_dbc(1e9, 10e-6, 100e6) == pytest.approx(20 * numpy.log10(0.5e-4))
    assert measure.spur_dbc(2e9, 10e-6, 100e6) == pytest.approx(20 * numpy.log10(1e-4))
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(-1e9, 10e-6, 100e6)


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def decaying_pair(step=-1e-9, share=0.88, cycles=10, wander=True):
    """Reference and divider edges without and with a phase step that decays by share each cycle."""
    reference = 50e-9 + numpy.arange(cycles + 2) * 10e-9
    noise = 0.8e-9 * numpy.sin(numpy.arange(reference.size)) if wander else numpy.zeros(reference.size)
    base = (reference, reference + 20e-12 + noise)
    stepped_reference = reference - step
    decay = step * share ** numpy.arange(reference.size)
    stepped = (stepped_reference, stepped_reference + 20e-12 + noise + decay)
    return base, stepped, decay[:cycles]


def test_step_response_removes_common_wander():
    base, stepped, decay = decaying_pair()
    response = measure.step_response(base, stepped, 10)
    assert response == pytest.approx(decay, abs=1e-15)
    assert response[0] == pytest.approx(-1e-9, abs=1e-15)


def test_step_response_with_lagging_step_is_positive():
    base, stepped, decay = decaying_pair(step=0.5e-9)
    assert measure.step_response(base, stepped, 10)[0] == pytest.approx(0.5e-9, abs=1e-15)


def test_step_response_short_run_fails():
    base, stepped, _ = decaying_pair(cycles=4)
    with pytest.raises(measure.MeasureError):
        measure.step_response(base, stepped, 10)


def test_sign_errors_none_when_decaying_toward_zero():
    _, _, decay = decaying_pair()
    assert measure.sign_errors(decay, -1e-9) == 0
    assert measure.sign_errors(-decay, 1e-9) == 0


def test_sign_errors_count_growth_away_from_zero():
    _, _, decay = decaying_pair()
    growing = -1e-9 * 1.05 ** numpy.arange(10)
    assert measure.sign_errors(growing, -1e-9) == 9
    flat = decay.copy()
    flat[5] = flat[4]
    assert measure.sign_errors(flat, -1e-9) == 1


def test_sign_errors_count_an_overshoot_past_zero():
    # the error crosses zero and grows on the other side, still moving the
    # way the correction pushed it, so only its size shows the overshoot
    response = numpy.array([-1.0, -0.6, -0.2, 0.1, 0.3, 0.5]) * 1e-9
    assert measure.sign_errors(response, -1e-9) == 2
    assert measure.sign_errors(-response, 1e-9) == 2


def test_sign_errors_swapped_step_fails():
    _, _, decay = decaying_pair()
    with pytest.raises(measure.MeasureError):
        measure.sign_errors(decay, 1e-9)


def test_model_error_share_of_step():
    transistor = -1e-9 * 0.88 ** numpy.arange(10)
    model = transistor.copy()
    model[3] += 0.1e-9
    model[7] -= 0.05e-9
    assert measure.model_error(model, transistor, -1e-9) == pytest.approx(0.10)
    assert measure.model_error(transistor, model, -1e-9) == pytest.approx(0.10)
    assert measure.model_error(2 * transistor, transistor, -1e-9) == pytest.approx(1.0)


def test_model_error_mismatched_or_missing_fails():
    transistor = -1e-9 * 0.88 ** numpy.arange(10)
    with pytest.raises(measure.MeasureError):
        measure.model_error(transistor[:9], transistor, -1e-9)
    with pytest.raises(measure.MeasureError):
        measure.model_error(numpy.full(10, numpy.nan), transistor, -1e-9)
    with pytest.raises(measure.MeasureError):
        measure.model_error([], [], -1e-9)
