# ------------------------------------------------------------------------------------------------------------
# test_ring.py  Ring staircase and start-up measurements
# ------------------------------------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from benches import measure
from benches.spice import preset_lines

BENCHES = Path(__file__).resolve().parent.parent / "benches"

SCHEDULE = "ring_schedule vdd 0.7 tlead 1.5E-09 tlevel 7E-10 tsettle 1.5E-10 vpstep 0.05\n"


def staircase(freqs, schedule, step=1e-12):
    """A differential sine whose frequency steps at each level boundary, phase kept continuous."""
    stop = schedule["tlead"] + len(freqs) * schedule["tlevel"]
    time = np.arange(0, stop, step)
    level = np.clip(((time - schedule["tlead"]) // schedule["tlevel"]).astype(int), 0, len(freqs) - 1)
    phase = 2 * np.pi * np.cumsum(np.asarray(freqs)[level]) * step
    return time, 0.3 * np.sin(phase)


# schedule

def test_schedule_reads_every_value():
    schedule = measure.ring_schedule("x\n" + SCHEDULE)
    assert schedule == pytest.approx({"vdd": 0.7, "tlead": 1.5e-9, "tlevel": 0.7e-9, "tsettle": 0.15e-9, "vpstep": 0.05})


@pytest.mark.parametrize("text", ["", SCHEDULE + SCHEDULE, SCHEDULE.replace("0.05", "nan"),
                                  SCHEDULE.replace("1.5E-10", "8E-10")])
def test_schedule_missing_twice_or_garbled_fails(text):
    with pytest.raises(measure.MeasureError):
        measure.ring_schedule(text)


def test_control_levels_span_the_range():
    assert measure.ring_control_levels(0.665) == pytest.approx([0.2, 0.26625, 0.3325, 0.39875, 0.465])


# frequencies

def test_frequencies_follow_the_steps():
    schedule = measure.ring_schedule(SCHEDULE)
    freqs = [3.9e9, 4.2e9, 4.55e9, 4.95e9, 5.3e9, 4.6e9]
    time, wave = staircase(freqs, schedule)
    found = measure.ring_frequencies(time, wave, measure.ring_windows(schedule))
    assert found == pytest.approx(freqs, rel=2e-3)


def test_frequencies_fail_on_a_stalled_ring():
    schedule = measure.ring_schedule(SCHEDULE)
    time = np.arange(0, 6e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.ring_frequencies(time, np.full_like(time, 0.01), measure.ring_windows(schedule))


# Kvco_I at the target

def test_kvco_takes_the_segment_holding_the_target():
    volts = [0.2, 0.275, 0.35, 0.425, 0.5]
    freqs = [3.88, 4.18, 4.55, 4.97, 5.32]
    assert measure.kvco_at_target(volts, freqs, 4.8) == pytest.approx((4.97 - 4.55) / 0.075)
    assert measure.kvco_at_target(volts, freqs, 4.2) == pytest.approx((4.55 - 4.18) / 0.075)
    assert measure.kvco_at_target(volts, freqs, 5.5) is None


def test_kvco_rejects_unpaired_or_unordered_levels():
    with pytest.raises(measure.MeasureError):
        measure.kvco_at_target([0.2, 0.3], [4.0, 4.5, 5.0], 4.2)
    with pytest.raises(measure.MeasureError):
        measure.kvco_at_target([0.3, 0.2, 0.4], [4.0, 4.5, 5.0], 4.2)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_kvco_floor_picks_the_least_in_either_order(order):
    volts = [0.2, 0.3, 0.4]
    bands = [[4.0, 4.5, 5.0], [4.1, 4.3, 4.9]]
    table = {index: bands[band] for index, band in enumerate(order)}
    slope, band, target = measure.kvco_floor(table, volts, (4.8, 4.2))
    assert slope == pytest.approx(2.0)
    assert table[band] == bands[1] and target == 4.2


def test_kvco_floor_fails_when_no_band_reaches_a_target():
    with pytest.raises(measure.MeasureError):
        measure.kvco_floor({0: [4.0, 4.3, 4.6]}, [0.2, 0.3, 0.4], (4.8, 4.2))


# start-up

def start_log(times, window=3.5):
    lines = []
    for band in (0, 7, 8, 15):
        for level in ("low", "mid", "top"):
            for ramp in (1, 0):
                value = times.get((band, level, ramp), 2.0)
                lines.append(f"startcase band {band} vi {level} ramp {ramp} start_ns {value} window_ns {window}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("late", [(0, "low", 1), (15, "top", 0)])
def test_start_worst_is_the_latest_case(late):
    cases = measure.start_cases(start_log({late: 3.1}))
    assert measure.start_worst(cases) == pytest.approx(3.1)


def test_a_ring_that_never_starts_reads_past_its_window():
    cases = measure.start_cases(start_log({(8, "mid", 1): 0}, window=21))
    assert measure.start_worst(cases) == pytest.approx(22)


def test_start_cases_missing_or_garbled_fail():
    text = start_log({})
    with pytest.raises(measure.MeasureError):
        measure.start_cases(text.replace("startcase band 7 vi mid ramp 0", "startcase band 9 vi mid ramp 0"))
    with pytest.raises(measure.MeasureError):
        measure.start_cases(text + text.splitlines()[0] + "\n")
    with pytest.raises(measure.MeasureError):
        measure.start_cases(text.replace("window_ns 3.5", "window_ns nan", 1))


# preset

def deck_preset(deck, vdd):
    """Node voltages of a plain deck's .ic lines with {vdd} put in, and the same from the benches' one preset."""
    lines = [line for line in (BENCHES / deck).read_text().splitlines() if line.lower().startswith(".ic")]
    written = dict(re.findall(r"v\(([^)]+)\)=(\S+)", " ".join(lines).replace("{vdd}", f"{vdd:g}")))
    expected = dict(re.findall(r"v\(([^)]+)\)=(\S+)", " ".join(preset_lines(vdd))))
    return ({node: float(value) for node, value in written.items()},
            {node: float(value) for node, value in expected.items()})


@pytest.mark.parametrize("vdd", [0.665, 0.735])
def test_ring_deck_carries_the_one_preset(vdd):
    written, expected = deck_preset("ring.sp", vdd)
    assert written == pytest.approx(expected)


def test_startup_deck_has_no_preset():
    written, _ = deck_preset("startup.sp", 0.7)
    assert written == {}


@pytest.mark.parametrize("deck", ["divider.sp", "buffer.sp"])
def test_divider_decks_preset_div2_as_the_one_preset(deck):
    written, expected = deck_preset(deck, 0.7)
    assert written["qp"] == pytest.approx(expected["qp"]) and written["qn"] == pytest.approx(expected["qn"])
    assert written["ip"] == pytest.approx(expected["qp"]) and written["in"] == pytest.approx(expected["qn"])
