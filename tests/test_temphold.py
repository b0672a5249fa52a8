# ------------------------------------------------------------------------------------------------------------
# test_temphold.py  Band hold over temperature measurements
# ------------------------------------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from benches import measure
from benches import tempholdpost as post
from benches.spice import preset_lines

VDD = 0.665
SCHEDULE = "hold_schedule vdd 0.665 tlead 1.5E-09 tlevel 7.5E-10 tsettle 2.5E-10 tvi 5E-10\n"
SCALES = "hold_scales rscale 1.2 cscale 0.8\n"
TIMING = {"vdd": VDD, "tlead": 1.5e-9, "tlevel": 0.75e-9, "tsettle": 0.25e-9, "tvi": 0.5e-9}

# bands at VMID, GHz, from the slow models at 0.665 V
COLD = [3.39, 3.50, 3.61, 3.71, 3.82, 3.93, 4.04, 4.15, 4.26, 4.36, 4.47, 4.58, 4.68, 4.79, 4.89, 5.00]
HOT = [3.91, 4.00, 4.09, 4.18, 4.27, 4.36, 4.45, 4.54, 4.63, 4.72, 4.81, 4.89, 4.98, 5.07, 5.15, 5.24]
# the codes that the search can store over those, with one count's play in each window
PICKS = {(-40, 8): {13}, (-40, 7): {7, 8}, (125, 8): {9, 10}, (125, 7): {3}}


def band_lines(table=None):
    table = table or {-40: COLD, 125: HOT}
    return "".join(f"hold_band {celsius} {band} {freq * 1e9:.5E}\n"
                   for celsius, freqs in table.items() for band, freq in enumerate(freqs))


def pick_lines(picks=PICKS):
    return "".join(f"hold_pick {celsius} {ratio} {code}\n"
                   for (celsius, ratio), codes in picks.items() for code in sorted(codes))


def clock(levels, stop, step=1e-12, vi=None):
    """Time, CKP, CKN, VI and VMID for a ring whose frequency steps at each (start, GHz) level, phase kept."""
    time = np.arange(0, stop, step)
    freq = np.zeros_like(time)
    for start, ghz in levels:
        freq[time >= start] = ghz * 1e9
    phase = 2 * np.pi * np.cumsum(freq) * step
    vmid = np.full_like(time, 0.33)
    return np.column_stack([time, VDD / 2 + 0.3 * np.sin(phase), VDD / 2 - 0.3 * np.sin(phase),
                            vmid if vi is None else vi(time), vmid])


def sweep_wave(freqs):
    levels = [(0.0, freqs[0])] + [(TIMING["tlead"] + band * TIMING["tlevel"], freqs[band]) for band in range(1, 16)]
    return clock(levels, TIMING["tlead"] + 16 * TIMING["tlevel"] + 2e-12)


def reach_wave(low, high, vi_low=0.2, vi_high=VDD - 0.2):
    step = TIMING["tlead"] + TIMING["tlevel"]
    stop = step + TIMING["tvi"] + TIMING["tlevel"] - TIMING["tsettle"] + 2e-12
    return clock([(0.0, low), (step, high)], stop, vi=lambda time: np.where(time < step, vi_low, vi_high))


def write(path, data):
    np.savetxt(path, data, fmt="%.9e")


# ------------------------------------------------------------------------------------------------------------
# Log lines
# ------------------------------------------------------------------------------------------------------------

def test_schedule_reads_every_value():
    assert post.schedule("x\n" + SCHEDULE) == pytest.approx(TIMING)


@pytest.mark.parametrize("text", ["", SCHEDULE + SCHEDULE, SCHEDULE.replace("7.5E-10", "nan"),
                                  SCHEDULE.replace("7.5E-10", "abc"), SCHEDULE.replace("2.5E-10", "8E-10"),
                                  SCHEDULE.replace("tvi 5E-10", "tvi 1E-10")])
def test_schedule_missing_twice_or_garbled_fails(text):
    with pytest.raises(measure.MeasureError):
        post.schedule(text)


def test_scales_read_in_order():
    assert post.scales("x\n" + SCALES) == pytest.approx((1.2, 0.8))
    assert post.scales(SCALES.replace("1.2", "0.8").replace("0.8\n", "1.2\n")) == pytest.approx((0.8, 1.2))


@pytest.mark.parametrize("text", ["", SCALES + SCALES, SCALES.replace("1.2", "abc"), SCALES.replace("0.8", "nan"),
                                  SCALES.replace("1.2", "-1.2"), SCALES.replace("cscale ", "")])
def test_scales_missing_twice_or_garbled_fail(text):
    with pytest.raises(measure.MeasureError):
        post.scales(text)


def test_sweep_table_reads_both_ends():
    table = post.sweep_table("noise\n" + band_lines())
    assert table[-40] == pytest.approx([freq * 1e9 for freq in COLD])
    assert table[125] == pytest.approx([freq * 1e9 for freq in HOT])


@pytest.mark.parametrize("change", [
    lambda text: text.replace("hold_band 125 7 ", "hold_band 125 x7 "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("hold_band -40 15 ")),
    lambda text: text + "hold_band -40 3 3.7E+09\n",
    lambda text: text.replace("hold_band 125 ", "hold_band 25 "),
    lambda text: text.replace("hold_band -40 2 3.61000E+09", "hold_band -40 2 -3.61E+09"),
    lambda text: text.replace("hold_band -40 2 3.61000E+09", "hold_band -40 2 nan"),
    lambda text: "",
])
def test_sweep_table_missing_or_garbled_fails(change):
    with pytest.raises(measure.MeasureError):
        post.sweep_table(change(band_lines()))


def test_picks_read_every_search():
    assert post.picks(pick_lines()) == PICKS


@pytest.mark.parametrize("text", [
    "",
    pick_lines({key: codes for key, codes in PICKS.items() if key != (125, 7)}),
    pick_lines() + "hold_pick 125 7 3\n",
    pick_lines().replace("hold_pick 125 8 10", "hold_pick 125 8 16"),
    pick_lines().replace("hold_pick 125 8 10", "hold_pick 125 9 10"),
    pick_lines().replace("hold_pick 125 8 10", "hold_pick 125 8 ten"),
])
def test_picks_missing_or_garbled_fail(text):
    with pytest.raises(measure.MeasureError):
        post.picks(text)


# ------------------------------------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------------------------------------

def test_count_choices_straddle_the_exact_count():
    assert post.count_choices(4.2e9, 4.2e9) == [64]
    assert post.count_choices(4.26e9, 4.2e9) == [64, 65]
    assert post.count_choices(4.8e9 * 63.5 / 64, 4.8e9) == [63, 64]


@pytest.mark.parametrize("low, high, code", [(60, 70, 7), (58, 66, 8), (64, 65, 7), (63, 65, 7), (62, 65, 8)])
def test_search_ends_on_the_nearer_count(low, high, code):
    assert post.search([low] * 8 + [high] * 8) == code


def test_search_counts_band_0_again_and_keeps_the_ends():
    assert post.search([70] * 16) == 0
    assert post.search([61] + [66] * 15) == 1
    assert post.search([63] + [66] * 15) == 0
    assert post.search([50] * 16) == 15


def test_stored_codes_known_answers():
    assert post.stored_codes([freq * 1e9 for freq in COLD], 4.8e9) == {13}
    assert post.stored_codes([freq * 1e9 for freq in COLD], 4.2e9) == {7, 8}
    assert post.stored_codes([freq * 1e9 for freq in HOT], 4.8e9) == {9, 10}
    assert post.stored_codes([freq * 1e9 for freq in HOT], 4.2e9) == {3}


def test_stored_codes_out_of_reach_keep_an_end():
    assert post.stored_codes([3.0e9 + 0.05e9 * band for band in range(16)], 4.8e9) == {15}
    assert post.stored_codes([5.0e9 + 0.05e9 * band for band in range(16)], 4.2e9) == {0}


@pytest.mark.parametrize("freqs", [[4.0e9] * 15, [4.0e9] * 15 + [0.0], [4.0e9] * 15 + [float("nan")]])
def test_stored_codes_refuse_a_short_or_empty_table(freqs):
    with pytest.raises(measure.MeasureError):
        post.stored_codes(freqs, 4.8e9)


# ------------------------------------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------------------------------------

def test_windows_follow_the_schedule():
    sweep = post.sweep_windows(TIMING)
    assert len(sweep) == 16
    assert sweep[0] == pytest.approx((1.75e-9, 2.25e-9))
    assert sweep[15] == pytest.approx((13.0e-9, 13.5e-9))
    low, high = post.reach_windows(TIMING)
    assert low == pytest.approx((1.75e-9, 2.25e-9))
    assert high == pytest.approx((2.75e-9, 3.25e-9))


def test_first_period_reads_one_clock():
    data = clock([(0.0, 4.2)], 2e-9)
    freq = post.first_period(data[:, 0], data[:, 1], VDD / 2, 0.3e-9, 1e-9)
    assert freq == pytest.approx(4.2e9, rel=1e-4)


def test_first_period_fails_past_its_window():
    data = clock([(0.0, 3.0)], 2e-9)
    with pytest.raises(measure.MeasureError):
        post.first_period(data[:, 0], data[:, 1], VDD / 2, 0.3e-9, 0.5e-9)


def test_sweep_agrees_with_the_deck():
    data = sweep_wave(COLD)
    post.check_sweep(data, TIMING, [freq * 1e9 for freq in COLD])


def test_sweep_fails_where_the_deck_read_otherwise():
    data = sweep_wave(COLD)
    deck = [freq * 1e9 for freq in COLD]
    deck[9] *= 1.01
    with pytest.raises(measure.MeasureError):
        post.check_sweep(data, TIMING, deck)


def test_sweep_fails_with_vi_away_from_vmid():
    data = sweep_wave(COLD)
    data[:, 3] += 0.005
    with pytest.raises(measure.MeasureError):
        post.check_sweep(data, TIMING, [freq * 1e9 for freq in COLD])


def test_reach_run_reads_both_ends():
    low, high = post.reach_run(reach_wave(4.09, 5.07), TIMING)
    assert low == pytest.approx(4.09e9, rel=2e-3)
    assert high == pytest.approx(5.07e9, rel=2e-3)


@pytest.mark.parametrize("levels", [(0.21, VDD - 0.2), (0.2, VDD - 0.19), (VDD - 0.2, 0.2)])
def test_reach_run_fails_off_the_range_ends(levels):
    with pytest.raises(measure.MeasureError):
        post.reach_run(reach_wave(4.09, 5.07, *levels), TIMING)


def test_reach_run_fails_on_a_stalled_ring():
    data = reach_wave(4.09, 5.07)
    data[:, 1:3] = VDD / 2
    with pytest.raises(measure.MeasureError):
        post.reach_run(data, TIMING)


# ------------------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------------------

def test_margin_takes_the_nearer_end():
    assert post.reach_margin(4.0e9, 5.0e9, 4.2e9) == pytest.approx(100 * 0.2 / 4.2)
    assert post.reach_margin(4.0e9, 5.0e9, 4.8e9) == pytest.approx(100 * 0.2 / 4.8)


def test_margin_is_negative_outside_the_reach():
    assert post.reach_margin(4.3e9, 5.0e9, 4.2e9) == pytest.approx(-100 * 0.1 / 4.2)
    assert post.reach_margin(4.0e9, 4.7e9, 4.8e9) == pytest.approx(-100 * 0.1 / 4.8)


@pytest.mark.parametrize("ends", [(5.0e9, 4.0e9), (0.0, 4.0e9), (4.0e9, float("nan"))])
def test_margin_refuses_a_band_without_reach(ends):
    with pytest.raises(measure.MeasureError):
        post.reach_margin(*ends, 4.2e9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_picks_the_least_in_either_order(order):
    cases = [((8, -40), 3.64), ((7, -40), 2.66)]
    margins = dict(cases[index] for index in order)
    assert post.worst(margins) == (2.66, (7, -40))


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        post.worst({})


# ------------------------------------------------------------------------------------------------------------
# Whole post-processing
# ------------------------------------------------------------------------------------------------------------

# band ends at the other temperature, GHz, for each (temperature searched at, ratio, band)
ENDS = {(-40, 7, 7): (4.09, 5.07), (-40, 7, 8): (4.18, 5.16), (-40, 8, 13): (4.63, 5.58),
        (125, 7, 3): (3.20, 4.39), (125, 8, 9): (3.87, 5.03), (125, 8, 10): (3.97, 5.13)}


def run_folder(folder, picks=PICKS):
    (folder / "run.log").write_text(SCHEDULE + SCALES + band_lines() + pick_lines(picks)
                                    + "Total analysis time (seconds) = 20.5\nTotal analysis time (seconds) = 5.0\n")
    write(folder / "hold_sweep_-40.txt", sweep_wave(COLD))
    write(folder / "hold_sweep_125.txt", sweep_wave(HOT))
    for (celsius, ratio, code), ends in ENDS.items():
        write(folder / f"hold_check_{celsius}_r{ratio}_b{code}.txt", reach_wave(*ends))
    write(folder / "hold_top_cold.txt", reach_wave(4.50, 5.65))


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_post_gives_the_least_margin(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    found = figures(capsys.readouterr().out)
    assert found["hold_margin_pct"] == pytest.approx(100 * (4.2 - 4.18) / 4.2, abs=0.05)
    assert found["hold_margin_r8_pct"] == pytest.approx(100 * (4.8 - 4.63) / 4.8, abs=0.05)
    assert found["hold_margin_r7_pct"] == pytest.approx(found["hold_margin_pct"])
    assert found["f_top_cold_ghz"] == pytest.approx(5.65, rel=2e-3)
    assert found["cpu_s"] == pytest.approx(25.5)
    assert (found["run_rscale"], found["run_cscale"]) == pytest.approx((1.2, 0.8))


def test_post_fails_where_the_deck_searched_wrongly(tmp_path, monkeypatch):
    run_folder(tmp_path, {**PICKS, (125, 8): {10}})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        post.main()


def test_post_fails_on_a_missing_run(tmp_path, monkeypatch):
    run_folder(tmp_path)
    (tmp_path / "hold_check_125_r8_b9.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError):
        post.main()


# ------------------------------------------------------------------------------------------------------------
# Preset
# ------------------------------------------------------------------------------------------------------------

@pytest.mark.parametrize("vdd", [0.665, 0.735])
def test_deck_carries_the_one_preset(vdd):
    deck = Path(__file__).resolve().parent.parent / "benches" / "temphold.sp"
    lines = [line for line in deck.read_text().splitlines() if line.lower().startswith(".ic")]
    written = re.findall(r"v\(([^)]+)\)=(\S+)", " ".join(lines).replace("{vdd}", f"{vdd:g}"))
    expected = re.findall(r"v\(([^)]+)\)=(\S+)", " ".join(preset_lines(vdd)))
    assert {node: float(value) for node, value in written} == pytest.approx(
        {node: float(value) for node, value in expected})
