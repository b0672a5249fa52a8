# ------------------------------------------------------------------------------------------------------------
# test_blocks.py  Known answers for the block bench measurements
# ------------------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import div78post, measure

VDD = 0.7
HALF = VDD / 2
STEP = 0.2e-12


def wave(edges, stop, high_first=False, rise=10e-12):
    """A rail-to-rail waveform that toggles at each edge time, with linear edges of the given 0 to 100 % time."""
    time = np.arange(0, stop, STEP)
    volts = np.full_like(time, VDD if high_first else 0.0)
    level = high_first
    for edge in edges:
        ramp = np.clip((time - edge) / rise + 0.5, 0, 1)
        volts = volts + (VDD * ramp if not level else -VDD * ramp)
        level = not level
    return time, volts


# ngspice log

def test_analysis_seconds_sums_every_run():
    text = "Total analysis time (seconds) = 1.5\nx\nTotal analysis time (seconds) = 2.25\n"
    assert measure.analysis_seconds(text) == pytest.approx(3.75)


def test_analysis_seconds_missing_or_garbled_fails():
    with pytest.raises(measure.MeasureError):
        measure.analysis_seconds("Total elapsed time (seconds) = 3\n")
    with pytest.raises(measure.MeasureError):
        measure.analysis_seconds("Total analysis time (seconds) = nan\n")


# edges and pulses

def test_falling_edges_known_times():
    time, volts = wave([100e-12, 300e-12, 500e-12, 700e-12], 1e-9)
    assert np.allclose(measure.falling_edges(time, volts, HALF), [300e-12, 700e-12], atol=0.05e-12)


def test_pulses_and_nearest():
    time, volts = wave([100e-12, 160e-12, 500e-12, 620e-12], 1e-9)
    pairs = measure.pulses(time, volts, HALF)
    assert np.allclose(pairs, [[100e-12, 160e-12], [500e-12, 620e-12]], atol=0.05e-12)
    assert measure.pulse_near(pairs, 480e-12, 50e-12)[1] == pytest.approx(620e-12, abs=0.05e-12)
    with pytest.raises(measure.MeasureError):
        measure.pulse_near(pairs, 300e-12, 50e-12)
    with pytest.raises(measure.MeasureError):
        measure.pulse_near(np.zeros((0, 2)), 300e-12, 50e-12)


# divide-by-7/8 counts

TCK = 1 / 3e9


def divider_edges(counts, delay=40e-12, lead=3):
    """Clock edges, and output edges that follow a clock edge by delay after each count of clock edges."""
    total = lead + sum(counts) + 4
    clock = TCK * np.arange(total)
    place = lead + np.concatenate([[0], np.cumsum(counts)])
    return clock, clock[place] + delay


def switches_after(counts, periods):
    """Switch times placed mid-cycle inside the output periods with the given indices."""
    clock, output = divider_edges(counts)
    return [output[index] + 2.4 * TCK for index in periods]


def test_modulus_slips_clean_run():
    counts = [8] * 8 + [7] * 8 + [8] * 8
    clock, output = divider_edges(counts)
    switches = switches_after(counts, [7, 15])
    assert measure.modulus_slips(clock, output, switches, 8, 0.0) == (0, 0, 0)


def test_modulus_slips_late_switch_allowed():
    counts = [8] * 9 + [7] * 7 + [8] * 8
    clock, output = divider_edges(counts)
    switches = switches_after([8] * 8 + [7] * 8 + [8] * 8, [7, 15])
    assert measure.modulus_slips(clock, output, switches, 8, 0.0) == (0, 0, 0)


def test_modulus_slips_lost_edge_at_8():
    counts = [8] * 3 + [16] + [8] * 4 + [7] * 8 + [8] * 8
    clock, output = divider_edges(counts)
    switches = switches_after(counts, [7, 15])
    assert measure.modulus_slips(clock, output, switches, 8, 0.0) == (1, 0, 0)


def test_modulus_slips_extra_edge_at_7():
    counts = [8] * 8 + [7] * 3 + [3, 4] + [7] * 4 + [8] * 8
    clock, output = divider_edges(counts)
    switches = switches_after(counts, [7, 16])
    assert measure.modulus_slips(clock, output, switches, 8, 0.0) == (0, 2, 0)


def test_modulus_slips_wrong_count_at_switch():
    counts = [8] * 8 + [15] + [7] * 7 + [8] * 8
    clock, output = divider_edges(counts)
    switches = switches_after(counts, [7, 15])
    assert measure.modulus_slips(clock, output, switches, 8, 0.0) == (0, 0, 1)


def test_modulus_slips_swapped_moduli_fail():
    counts = [8] * 8 + [7] * 8 + [8] * 8
    clock, output = divider_edges(counts)
    switches = switches_after(counts, [7, 15])
    slips_8, slips_7, _ = measure.modulus_slips(clock, output, switches, 7, 0.0)
    assert slips_8 >= 5 and slips_7 >= 10


def test_modulus_slips_missing_input_fails():
    counts = [8] * 8 + [7] * 8 + [8] * 8
    clock, output = divider_edges(counts)
    switches = switches_after(counts, [7, 15])
    with pytest.raises(measure.MeasureError):
        measure.modulus_slips(clock, output[:1], switches, 8, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.modulus_slips(clock[:40], output, switches, 8, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.modulus_slips(clock, output, switches_after(counts, [7, 9]), 8, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.modulus_slips(clock, output, switches, 9, 0.0)


def test_clock_rate_known_answer():
    time = np.arange(0, 40e-9, 0.5e-12)
    edges = measure.rising_edges(time, np.sin(2 * np.pi * 4.6e9 * time + 0.7), 0.0)
    assert div78post.clock_rate(edges) == pytest.approx(4.6, rel=1e-4)
    assert div78post.clock_rate(edges[::2]) == pytest.approx(2.3, rel=1e-4)


def test_clock_rate_without_edges_fails():
    with pytest.raises(measure.MeasureError):
        div78post.clock_rate([])
    with pytest.raises(measure.MeasureError):
        div78post.clock_rate([1e-9])
    with pytest.raises(measure.MeasureError):
        div78post.clock_rate([1e-9, 1e-9])


# settling

def test_settle_time_known_answer():
    time = np.arange(0, 100e-9, 10e-12)
    volts = 0.35 * (1 - np.exp(-time / 5e-9))
    taken, final = measure.settle_time(time, volts, 0.0, 5e-3, 90e-9)
    assert final == pytest.approx(0.35, abs=1e-4)
    assert taken == pytest.approx(5e-9 * np.log(0.35 / 5e-3), rel=0.01)


def test_settle_time_counts_from_start():
    time = np.arange(0, 100e-9, 10e-12)
    volts = np.where(time < 30e-9, 0.0, 0.35 * (1 - np.exp(-(time - 30e-9) / 5e-9)))
    taken, _ = measure.settle_time(time, volts, 30e-9, 5e-3, 90e-9)
    assert taken == pytest.approx(5e-9 * np.log(0.35 / 5e-3), rel=0.01)


def test_settle_time_still_moving_fails():
    time = np.arange(0, 100e-9, 10e-12)
    volts = 0.35 * time / 100e-9
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, volts, 0.0, 5e-3, 90e-9)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time[:1], volts[:1], 0.0, 5e-3, 90e-9)


def test_running_mean_removes_step_ringing():
    time = np.arange(0, 100e-9, 20e-12)
    clean = 10e-6 * (1 - np.exp(-time / 5e-9))
    ringing = clean + 0.5e-6 * (-1) ** np.arange(time.size)
    grid, mean = measure.running_mean(time, ringing, 1e-9)
    assert np.max(np.abs(mean - np.interp(grid, time, clean))[grid > 10e-9]) < 0.02e-6
    taken, final = measure.settle_time(grid, mean, 0.0, 0.2e-6, 90e-9)
    assert final == pytest.approx(10e-6, rel=1e-3)
    assert taken == pytest.approx(5e-9 * np.log(50), abs=1e-9)


def test_running_mean_short_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.running_mean([0.0, 0.5e-9], [1.0, 1.0], 1e-9)


# duty cycle

def test_duty_cycles_known_answer():
    period = 1 / 2.4e9
    edges = []
    for cycle in range(6):
        edges += [cycle * period + 50e-12, cycle * period + 50e-12 + 0.4 * period]
    time, volts = wave(edges, 6 * period + 60e-12)
    duties = measure.duty_cycles(time, volts, HALF, 4)
    assert np.allclose(duties, 40.0, atol=0.05)


def test_duty_cycles_too_few_cycles_fails():
    period = 1 / 2.4e9
    time, volts = wave([50e-12, 50e-12 + period / 2], 2 * period)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycles(time, volts, HALF, 4)


# PFD

PERIOD = 1 / 300e6
ERRORS = [0.0, 50e-12, -50e-12, 0.0, 2e-12, -2e-12]


def pfd_waves(errors, reset=60e-12, delay=25e-12, skew=1.5e-12, dead=0.0, offset=0.0):
    """Ideal tri-state PFD outputs: each output rises delay after its input and both fall reset after the later.

    An edge error smaller than dead gives equal pulses, and offset delays DN's rise. UPB and DNB are the
    complements, late by skew on both edges.
    """
    up_edges, dn_edges, ref_edges, fb_edges = [], [], [], []
    for cycle, error in enumerate(errors):
        ref = 1e-9 + cycle * PERIOD
        fb = ref + (0.0 if abs(error) < dead else error)
        up_rise, dn_rise = ref + delay, fb + delay + offset
        fall = max(up_rise, dn_rise) + reset
        up_edges += [up_rise, fall]
        dn_edges += [dn_rise, fall]
        ref_edges += [ref, ref + PERIOD / 2]
        fb_edges += [ref + error, ref + error + PERIOD / 2]
    stop = 1e-9 + len(errors) * PERIOD
    time, ref = wave(ref_edges, stop)
    _, fb = wave(fb_edges, stop)
    _, up = wave(up_edges, stop)
    _, dn = wave(dn_edges, stop)
    _, upb = wave([edge + skew for edge in up_edges], stop, high_first=True)
    _, dnb = wave([edge + skew for edge in dn_edges], stop, high_first=True)
    return time, {"ref": ref, "fb": fb, "up": up, "upb": upb, "dn": dn, "dnb": dnb}


def figures(**options):
    time, waves = pfd_waves(ERRORS, **options)
    rows = measure.pfd_cycles(time, waves, HALF)
    return measure.pfd_figures(rows, aligned=3, late=1, early=2, small_late=4, small_early=5)


def test_pfd_figures_known_answer():
    found = figures()
    assert found["reset_ps"] == pytest.approx(60.0, abs=0.1)
    assert found["offset_ps"] == pytest.approx(0.0, abs=0.1)
    assert found["gain_late"] == pytest.approx(1.0, abs=0.05)
    assert found["gain_early"] == pytest.approx(1.0, abs=0.05)
    assert found["skew_ps"] == pytest.approx(1.5, abs=0.1)


def test_pfd_figures_dead_zone_reads_zero_gain():
    found = figures(dead=3e-12)
    assert abs(found["gain_late"]) < 0.05 and abs(found["gain_early"]) < 0.05


def test_pfd_figures_offset_and_skew_sign():
    found = figures(offset=3e-12, skew=-4e-12)
    assert found["offset_ps"] == pytest.approx(3.0, abs=0.1)
    assert found["gain_late"] == pytest.approx(1.0, abs=0.05)
    assert found["skew_ps"] == pytest.approx(4.0, abs=0.1)


def test_pfd_figures_swapped_outputs_read_negative_gain():
    time, waves = pfd_waves(ERRORS)
    waves["up"], waves["dn"] = waves["dn"], waves["up"]
    waves["upb"], waves["dnb"] = waves["dnb"], waves["upb"]
    rows = measure.pfd_cycles(time, waves, HALF)
    found = measure.pfd_figures(rows, aligned=3, late=1, early=2, small_late=4, small_early=5)
    assert found["gain_late"] < -0.5 and found["gain_early"] < -0.5


def test_pfd_cycles_missing_pulse_fails():
    time, waves = pfd_waves(ERRORS)
    waves["dn"] = np.zeros_like(waves["dn"])
    with pytest.raises(measure.MeasureError):
        measure.pfd_cycles(time, waves, HALF)
    time, waves = pfd_waves(ERRORS)
    waves["fb"] = np.where(time > 1e-9 + 4.8 * PERIOD, 0.0, waves["fb"])
    with pytest.raises(measure.MeasureError):
        measure.pfd_cycles(time, waves, HALF)
