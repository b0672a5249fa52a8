# ------------------------------------------------------------------------------------------------------------
# test_measure.py  Known answers for the edge and band measurements
# ------------------------------------------------------------------------------------------------------------
import math
import re

import numpy as np
import pytest

from benches import measure

PERIOD = 1 / 300e6
VDD = 0.7


def square(edges, stop, rise=20e-12, step=1e-12, high=VDD):
    """A clock whose rising edges cross mid-swing at the given times, with linear 20 ps edges."""
    time = np.arange(0, stop, step)
    volts = np.zeros_like(time)
    for edge in edges:
        ramp = np.clip((time - edge) / rise + 0.5, 0, 1)
        fall = np.clip((time - edge - PERIOD / 2) / rise + 0.5, 0, 1)
        volts = np.where((time > edge - rise) & (time < edge + PERIOD / 2 + rise), high * (ramp - fall), volts)
    return time, volts


def train(errors, start=1e-9):
    reference = start + PERIOD * np.arange(len(errors))
    return reference, reference + np.asarray(errors)


# edges

def test_rising_edges_known_times():
    edges = [1.0e-9, 1.0e-9 + PERIOD, 1.0e-9 + 2 * PERIOD]
    time, volts = square(edges, 1.0e-9 + 3 * PERIOD)
    found = measure.rising_edges(time, volts, VDD / 2)
    assert np.allclose(found, edges, atol=0.05e-12)


def test_rising_edges_ignore_falling_edges():
    edges = [1.0e-9, 1.0e-9 + PERIOD]
    time, volts = square(edges, 1.0e-9 + 2 * PERIOD)
    inverted = measure.rising_edges(time, VDD - volts, VDD / 2)
    assert np.allclose(inverted, [edge + PERIOD / 2 for edge in edges], atol=0.05e-12)


def test_edge_error_sign_late_feedback_positive():
    reference, feedback = train([30e-12] * 5)
    assert np.allclose(measure.edge_errors(reference, feedback), 30e-12)
    reference, feedback = train([-30e-12] * 5)
    assert np.allclose(measure.edge_errors(reference, feedback), -30e-12)


def test_edge_error_swapped_inputs_flip_sign():
    reference, feedback = train([12e-12] * 5)
    assert np.allclose(measure.edge_errors(feedback, reference), -12e-12)


# lock figures

def test_hold_error_known_answer_and_factor_of_two():
    errors = [50e-12 * math.exp(-k / 10) for k in range(60)]
    reference, feedback = train(errors)
    single = measure.lock_figures(reference, feedback, PERIOD)
    assert single["hold_err"] == pytest.approx(errors[40], rel=1e-6)
    reference, feedback = train([2 * error for error in errors])
    double = measure.lock_figures(reference, feedback, PERIOD)
    assert double["hold_err"] == pytest.approx(2 * single["hold_err"], rel=1e-6)


@pytest.mark.parametrize("tail", [[3e-12, -7e-12], [-7e-12, 3e-12]])
def test_hold_error_takes_largest_magnitude_in_either_order(tail):
    reference, feedback = train([50e-12] + [1e-12] * 30 + tail)
    assert measure.lock_figures(reference, feedback, PERIOD)["hold_err"] == pytest.approx(7e-12, rel=1e-6)


def test_hold_window_is_the_last_twenty_cycles():
    reference, feedback = train([9e-12] + [1e-12] * 19 + [2e-12] * 20)
    assert measure.lock_figures(reference, feedback, PERIOD)["hold_err"] == pytest.approx(2e-12, rel=1e-6)


def test_settle_time_and_first_error():
    errors = [50e-12, 30e-12, 15e-12, 11e-12, 5e-12] + [1e-12] * 30
    reference, feedback = train(errors)
    figures = measure.lock_figures(reference, feedback, PERIOD)
    assert figures["settle"] == pytest.approx(4 * PERIOD, rel=1e-9)
    assert figures["first_err"] == pytest.approx(50e-12, rel=1e-6)


def test_unsettled_loop_has_no_settle_time():
    reference, feedback = train([20e-12] * 30)
    figures = measure.lock_figures(reference, feedback, PERIOD)
    assert math.isnan(figures["settle"])
    assert figures["hold_err"] == pytest.approx(20e-12, rel=1e-6)


def test_missing_feedback_edge_fails():
    reference, feedback = train([1e-12] * 30)
    with pytest.raises(measure.MeasureError):
        measure.lock_figures(reference, np.delete(feedback, 25), PERIOD)


def test_no_feedback_fails():
    reference, _ = train([0] * 30)
    with pytest.raises(measure.MeasureError):
        measure.lock_figures(reference, [], PERIOD)


def test_too_short_run_fails():
    reference, feedback = train([0] * 10)
    with pytest.raises(measure.MeasureError):
        measure.lock_figures(reference, feedback, PERIOD)


def test_whole_chain_from_waveforms():
    errors = [40e-12 * math.exp(-k / 8) for k in range(40)]
    reference, feedback = train(errors)
    stop = reference[-1] + PERIOD
    time, ref_volts = square(reference, stop)
    _, fb_volts = square(feedback, stop)
    figures = measure.lock_figures(measure.rising_edges(time, ref_volts, VDD / 2),
                                   measure.rising_edges(time, fb_volts, VDD / 2), PERIOD)
    assert figures["hold_err"] == pytest.approx(errors[20], abs=0.1e-12)


# waveform files

def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "edges.txt"
    np.savetxt(path, np.column_stack([np.arange(4) * 1e-12, np.ones(4), np.zeros(4)]))
    assert measure.read_wrdata(path, 2).shape == (4, 3)


@pytest.mark.parametrize("text", ["", "0 0.1 0.2\n1e-12 nan 0.3\n", "0 0.1\n1e-12 0.2\n", "time v(ref)\nxyz\n",
                                  "1e-12 0 0\n0 0 0\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", 2)


# band figures

def band_log(table, clamp=None):
    lines = [f"band {code} f_bottom = {low} f_top = {high}" for code, (low, high) in table.items()]
    if clamp is not None:
        lines.append(f"clamped f_max = {clamp}")
    return "\n".join(lines) + "\n"


def even_bands(step=1.04, reach=1.06, start=4.0):
    return {code: (start * step ** code / reach, start * step ** code * reach) for code in range(16)}


def test_band_figures_known_answer():
    table = even_bands()
    figures = measure.band_figures(measure.band_table(band_log(table)))
    assert figures["f_lo_ghz"] == pytest.approx(4.0 / 1.06)
    assert figures["f_hi_ghz"] == pytest.approx(4.0 * 1.04 ** 15 * 1.06)
    assert figures["overlap_pct"] == pytest.approx(100 * (1.06 ** 2 / 1.04 - 1))


@pytest.mark.parametrize("narrow", [3, 11])
def test_band_overlap_takes_the_least_pair(narrow):
    table = even_bands()
    table[narrow] = (table[narrow][0], table[narrow + 1][0] * 1.01)
    assert measure.band_figures(table)["overlap_pct"] == pytest.approx(1.0)


def test_band_gap_is_negative_overlap():
    table = even_bands(step=1.15, reach=1.05)
    assert measure.band_figures(table)["overlap_pct"] < 0


def test_band_backwards_fails():
    table = even_bands()
    table[5] = (table[5][1], table[5][0])
    with pytest.raises(measure.MeasureError):
        measure.band_figures(table)


@pytest.mark.parametrize("damage", ["drop", "nan", "twice", "text"])
def test_band_log_garbled_fails(damage):
    text = band_log(even_bands())
    if damage == "drop":
        text = "\n".join(line for line in text.split("\n") if not line.startswith("band 7 "))
    elif damage == "nan":
        text = re.sub(r"band 7 f_bottom = \S+", "band 7 f_bottom = nan", text)
    elif damage == "twice":
        text += text.split("\n")[0] + "\n"
    else:
        text = re.sub(r"band 7 f_bottom = \S+", "band 7 f_bottom = 4.1x", text)
    with pytest.raises(measure.MeasureError):
        measure.band_table(text)


def test_clamped_max_read_and_garbled():
    assert measure.clamped_max(band_log(even_bands(), 5.1)) == pytest.approx(5.1)
    with pytest.raises(measure.MeasureError):
        measure.clamped_max(band_log(even_bands()))
    with pytest.raises(measure.MeasureError):
        measure.clamped_max("clamped f_max = failed\n")


# first cycles on transistors

def test_count_slips_clean_run_is_zero():
    reference, feedback = train([-50e-12 * 0.8 ** k for k in range(12)])
    assert measure.count_slips(reference, feedback) == 0


def test_count_slips_missing_and_extra_edges():
    reference, feedback = train([-50e-12] * 12)
    assert measure.count_slips(reference, np.delete(feedback, 3)) == 1
    extra = np.sort(np.append(feedback, [feedback[2] + PERIOD / 4, feedback[6] - PERIOD / 4]))
    assert measure.count_slips(reference, extra) == 2


def test_count_slips_looks_at_the_first_ten_cycles_only():
    reference, feedback = train([0] * 14)
    assert measure.count_slips(reference, np.delete(feedback, 12)) == 0
    assert measure.count_slips(reference, np.delete(feedback, 9)) == 1


def test_count_slips_keeps_edges_near_their_own_reference():
    reference, feedback = train([0.4 * PERIOD] * 12)
    assert measure.count_slips(reference, feedback) == 0
    assert list(measure.cycle_counts(reference, feedback - 0.2 * PERIOD)) == [1] * 10


def test_count_slips_too_few_cycles_fails():
    reference, feedback = train([0] * 10)
    with pytest.raises(measure.MeasureError):
        measure.count_slips(reference, feedback)


def test_count_slips_garbled_edges_fail():
    reference, feedback = train([0] * 12)
    with pytest.raises(measure.MeasureError):
        measure.count_slips(reference[::-1], feedback)
    with pytest.raises(measure.MeasureError):
        measure.count_slips(reference, np.append(feedback[:-1], math.nan))


def test_correction_known_answer_and_factor_of_two():
    errors = [-50e-12] + [-20e-12] * 10
    assert measure.correction_pct(errors) == pytest.approx(60.0)
    assert measure.correction_pct([-50e-12] + [-10e-12] * 10) == pytest.approx(80.0)
    assert measure.correction_pct([-25e-12] + [-20e-12] * 10) == pytest.approx(20.0)


def test_correction_of_the_wrong_sign_reads_negative():
    assert measure.correction_pct([50e-12] + [70e-12] * 10) == pytest.approx(-40.0)
    assert measure.correction_pct([-50e-12] + [-70e-12] * 10) == pytest.approx(-40.0)


def test_correction_reads_the_tenth_cycle_and_counts_overshoot():
    errors = [50e-12] + [0.0] * 9 + [-15e-12, 40e-12]
    assert measure.correction_pct(errors) == pytest.approx(70.0)
    assert measure.correction_pct([50e-12] + [-75e-12] * 10) == pytest.approx(-50.0)


def test_correction_small_start_and_short_run_fail():
    with pytest.raises(measure.MeasureError):
        measure.correction_pct([15e-12] + [5e-12] * 10)
    with pytest.raises(measure.MeasureError):
        measure.correction_pct([50e-12] + [5e-12] * 9)
    with pytest.raises(measure.MeasureError):
        measure.correction_pct([50e-12] + [math.nan] * 10)


# ring frequency and model agreement

def test_frequency_offset_known_answer():
    edges = 1e-9 + np.arange(20) / (4.8e9 * 1.002)
    assert measure.frequency_offset(edges, 4.8e9, 1e-9, 5e-9) == pytest.approx(0.002, abs=1e-9)
    slow = 1e-9 + np.arange(20) / (4.8e9 * 0.996)
    assert measure.frequency_offset(slow, 4.8e9, 1e-9, 5e-9) == pytest.approx(-0.004, abs=1e-9)


def test_frequency_offset_uses_only_its_window():
    early = np.arange(10) / 2.4e9
    late = early[-1] + (1 + np.arange(10)) / 4.8e9
    assert measure.frequency_offset(np.concatenate([early, late]), 4.8e9, late[0], late[-1]) == pytest.approx(0, abs=1e-9)


def test_frequency_offset_without_edges_fails():
    with pytest.raises(measure.MeasureError):
        measure.frequency_offset([1e-9, 1.2e-9, 1.4e-9], 4.8e9, 0, 2e-9)


def test_step_error_known_answer_and_factor_of_two():
    transistor = -50e-12 * 0.9 ** np.arange(31)
    model = transistor.copy()
    model[7] += 5e-12
    assert measure.step_error_pct(transistor, model) == pytest.approx(10.0)
    model[12] -= 10e-12
    assert measure.step_error_pct(transistor, model) == pytest.approx(20.0)


def test_step_error_takes_the_largest_in_either_order():
    transistor = np.zeros(30)
    model = np.zeros(30)
    model[3], model[20] = 4e-12, -6e-12
    assert measure.step_error_pct(transistor, model) == pytest.approx(12.0)
    assert measure.step_error_pct(model, transistor) == pytest.approx(12.0)
    model[3], model[20] = 6e-12, -4e-12
    assert measure.step_error_pct(transistor, model) == pytest.approx(12.0)


def test_step_error_swapped_sign_shows():
    transistor = -50e-12 * 0.8 ** np.arange(30)
    assert measure.step_error_pct(transistor, -transistor) == pytest.approx(200.0)


@pytest.mark.parametrize("length", [29, 31])
def test_step_error_unequal_or_short_runs_fail(length):
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(np.zeros(length), np.zeros(30) if length == 31 else np.zeros(length))


def test_step_error_garbled_fails():
    model = np.zeros(30)
    model[5] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(np.zeros(30), model)
