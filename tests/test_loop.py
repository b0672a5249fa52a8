# ------------------------------------------------------------------------------------------------------------
# test_loop.py  Loop bench stimulus and model comparison
# ------------------------------------------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from benches import loop, measure
from model import params


def source_wave(line):
    numbers = [float(word) for word in re.search(r"PWL\((.*)\)", line)[1].split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def test_reference_edges_land_where_asked():
    edges = [0.718e-9, 3.954e-9, 3.954e-9 + loop.TREF, 3.954e-9 + 2 * loop.TREF]
    time, volts = source_wave(loop.reference(edges, 0.7))
    assert np.all(np.diff(time) > 0)
    assert np.allclose(measure.rising_edges(time, volts, 0.35), edges, atol=1e-15)


def test_reference_falls_halfway_and_swings_rail_to_rail():
    edges = [1e-9, 1e-9 + loop.TREF]
    time, volts = source_wave(loop.reference(edges, 0.665))
    falling = measure.rising_edges(time, 0.665 - volts, 0.3325)
    assert falling == pytest.approx([1e-9 + loop.TREF / 2, 1e-9 + 1.5 * loop.TREF], abs=1e-15)
    assert volts.max() == pytest.approx(0.665) and volts.min() == 0


def test_reference_short_first_cycle_keeps_order():
    edges = [0.7e-9, 3.9e-9]
    time, _ = source_wave(loop.reference(edges, 0.7))
    assert np.all(np.diff(time) > 0)


# model against transistors

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def typical():
    return params.load(CASES / "model_tt.json")


def test_compare_gives_the_model_the_runs_own_start(typical):
    run = -47e-12 * 0.8 ** np.arange(31)
    modelled, _ = loop.compare(typical, 10, run, 0.0)
    assert modelled.shape == (31,)
    assert modelled[0] == pytest.approx(-47e-12, abs=1e-15)


def test_compare_known_difference_and_factor_of_two(typical):
    modelled, _ = loop.compare(typical, 10, -50e-12 * np.ones(31), 0.0)
    run = modelled.copy()
    run[9] += 5e-12
    assert loop.compare(typical, 10, run, 0.0)[1] == pytest.approx(10.0, abs=1e-6)
    run[9] += 5e-12
    assert loop.compare(typical, 10, run, 0.0)[1] == pytest.approx(20.0, abs=1e-6)


def test_compare_takes_the_frequency_offset(typical):
    still, _ = loop.compare(typical, 10, -50e-12 * np.ones(31), 0.0)
    fast, _ = loop.compare(typical, 10, -50e-12 * np.ones(31), 0.002)
    assert np.max(np.abs(fast - still)) > 1e-12


def test_compare_swapped_start_sign_shows(typical):
    modelled, _ = loop.compare(typical, 10, -50e-12 * np.ones(31), 0.0)
    run = modelled.copy()
    run[0] = 50e-12
    assert loop.compare(typical, 10, run, 0.0)[1] > 100


def test_compare_short_run_or_band_out_of_reach_fails(typical):
    with pytest.raises(measure.MeasureError):
        loop.compare(typical, 10, -50e-12 * np.ones(29), 0.0)
    with pytest.raises(loop.BenchError):
        loop.compare(typical, 0, -50e-12 * np.ones(31), 0.0)


# count probe against the reset probe

def fake_probe(monkeypatch, feedback, ring_ratio=1.0, vp=0.0):
    stop = loop.RESET_RELEASE + 1.5 * loop.TREF
    ring = np.arange(0, stop, 1 / (ring_ratio * loop.TARGET_HZ))
    time = np.linspace(0, stop, 2001)
    wave = np.column_stack([time, vp * np.ones_like(time)])
    monkeypatch.setattr(loop, "first_edges", lambda *args: (np.asarray(feedback), ring, wave))


def count(kvco_p=0.6e9):
    return loop.count_edges(None, "count", [], {}, [], np.array([0.47e-9]), 0.7, kvco_p)


def test_count_places_the_reference_after_each_feedback_edge(monkeypatch):
    fake_probe(monkeypatch, [0.47e-9, 7.135e-9])
    edges, offset, vp_mean = count()
    assert edges == pytest.approx([0.52e-9, 7.185e-9], abs=1e-15)
    assert abs(offset) < 1e-9
    assert vp_mean == 0.0


@pytest.mark.parametrize("ring_ratio, vp, expected", [(1.001, 0.0, 1000e-6), (1.0, -0.010, 1250e-6),
                                                      (1.0, 0.010, -1250e-6), (1.001, 0.008, 0.0)])
def test_count_takes_the_offset_back_to_vp_at_vmid(monkeypatch, ring_ratio, vp, expected):
    # VP 10 mV below VMID slows a 0.6 GHz/V ring by 6 MHz, 1250 ppm of 4.8 GHz
    fake_probe(monkeypatch, [0.47e-9, 7.135e-9], ring_ratio, vp)
    _, offset, vp_mean = count()
    assert vp_mean == pytest.approx(vp, abs=1e-12)
    assert offset == pytest.approx(expected, abs=2e-6)


@pytest.mark.parametrize("feedback", [[0.72e-9, 7.336e-9], [7.135e-9], [0.47e-9, 0.9e-9, 7.135e-9]])
def test_count_flags_a_moved_reset_edge(monkeypatch, feedback):
    fake_probe(monkeypatch, feedback)
    with pytest.raises(loop.ResetMoved):
        count()


def test_count_without_a_counted_edge_fails(monkeypatch):
    fake_probe(monkeypatch, [0.47e-9])
    with pytest.raises(loop.BenchError, match="no feedback edge"):
        count()


# ------------------------------------------------------------------------------------------------------------
# preset readings
# ------------------------------------------------------------------------------------------------------------

def _fake_ring(monkeypatch, text):
    seen = {}

    def fake(folder, name, deck_text):
        seen["deck"] = deck_text
        return text
    monkeypatch.setattr(loop, "simulate", fake)
    return seen


def test_ring_runs_reads_the_periods_it_asks_for(monkeypatch):
    # 32 periods of a 4.8 GHz ring from 3 ns; read as 8 periods the same times would give four times the frequency
    first, last = 3.1e-9, 3.1e-9 + 32 / 4.8e9
    seen = _fake_ring(monkeypatch, f"ring_point = {first:.6e} {last:.6e} 0.33\n")
    (frequency, vmid), = loop.ring_runs("unused", "vi", [], 0.35, [(5, 0.001)], periods=32)
    assert frequency == pytest.approx(4.8e9, rel=1e-5)
    assert vmid == pytest.approx(0.33)
    assert "rise=33" in seen["deck"] and "rise=1 " in seen["deck"]
    assert f"tran 1p {loop.ring_stop(32):.4e}" in seen["deck"]
    assert loop.ring_stop(32) > 3e-9 + 32 / 4.8e9 * 1.1


def test_ring_runs_band_reading_keeps_eight_periods(monkeypatch):
    seen = _fake_ring(monkeypatch, "ring_point = 3.0e-09 4.6667e-09 0.33\n")
    (frequency, _), = loop.ring_runs("unused", "band", [], 0.35, [(5, 0.0)])
    assert frequency == pytest.approx(8 / 1.6667e-9, rel=1e-4)
    assert "rise=9 " in seen["deck"] and "tran 1p 7.0000e-09" in seen["deck"]


@pytest.mark.parametrize("text", ["", "ring_point = 3.0e-09 nan_x 0.33\n", "ring_point = 3e-9 3e-9 0.33\n"])
def test_ring_runs_missing_or_garbled_reading_fails(monkeypatch, text):
    _fake_ring(monkeypatch, text)
    with pytest.raises(loop.BenchError):
        loop.ring_runs("unused", "vi", [], 0.35, [(5, 0.0)], periods=32)


@pytest.mark.parametrize("half, points", [(0.3325, [(5, 0.0)]), (0.3675, [(5, 0.0)]), (0.3325, [(5, 0.0, 0.735)])])
def test_ring_runs_take_one_step_at_every_supply(monkeypatch, half, points):
    seen = _fake_ring(monkeypatch, "ring_point = 3.0e-09 4.6667e-09 0.33\n")
    loop.ring_runs("unused", "band", [], half, points)
    assert f"0 {loop.PRESET_STEP}" in seen["deck"].split("tran 1p ", 1)[1].splitlines()[0]


@pytest.mark.parametrize("half, points, high", [(0.35, [(5, 0.0)], "0.7"), (0.3325, [(5, 0.0, 0.7)], "0.7"),
                                                (0.35, [(5, 0.0, 0.735)], "0.735")])
def test_preset_deck_starts_the_ring_and_div2_off_their_symmetric_points(monkeypatch, half, points, high):
    seen = _fake_ring(monkeypatch, "ring_point = 3.0e-09 4.6667e-09 0.33\n")
    loop.ring_runs("unused", "band", [], half, points)
    deck = seen["deck"]
    assert f"v(xvco.p2)={high} " in deck and "v(xvco.p1)=0 " in deck
    assert f"v(qp)={high} " in deck and "v(xvco.det)=0" in deck
    assert deck.index(".ic ") < deck.index(".control")


def test_preset_deck_refuses_two_supplies_in_one_run(monkeypatch):
    _fake_ring(monkeypatch, "ring_point = 3.0e-09 4.6667e-09 0.33\nring_point = 3.0e-09 4.6667e-09 0.33\n")
    with pytest.raises(loop.BenchError, match="supplies"):
        loop.ring_runs("unused", "band", [], 0.35, [(5, 0.0, 0.7), (5, 0.0, 0.735)])


def test_loop_start_presets_the_loop_decks_ring_div2_and_detector():
    lines = loop.loop_start(0.312345, 0.35, 0.735)
    text = " ".join(lines)
    values = dict(re.findall(r"v\(([^)]+)\)=(\S+)", text))
    assert float(values["xpll.vi"]) == pytest.approx(0.312345)
    assert float(values["xpll.vmid"]) == float(values["xpll.vp"]) == pytest.approx(0.35)
    assert float(values["xpll.xpfd.au"]) == 0 and float(values["xpll.xpfd.bd"]) == pytest.approx(0.735)
    assert [float(values[f"xpll.xvco.p{stage}"]) for stage in range(1, 5)] == [0, 0.735, 0, 0.735]
    assert [float(values[f"xpll.xvco.n{stage}"]) for stage in range(1, 5)] == [0.735, 0, 0.735, 0]
    assert float(values["xpll.qp"]) == pytest.approx(0.735) and float(values["xpll.qp"]) > float(values["xpll.qn"])
    assert float(values["xpll.xvco.det"]) == 0
    assert "xvco.det" not in text.replace("xpll.xvco.det", "")
    assert all(line.startswith(".ic ") for line in lines)


# ring and div2 preset

def test_preset_puts_ring_in_a_running_state_and_div2_in_one_state():
    from benches.spice import preset_lines
    text = " ".join(preset_lines(0.7, vco="xpll.xvco", qp="xpll.qp", qn="xpll.qn"))
    values = dict(re.findall(r"v\(([^)]+)\)=(\S+)", text))
    p_side = [float(values[f"xpll.xvco.p{stage}"]) for stage in range(1, 5)]
    n_side = [float(values[f"xpll.xvco.n{stage}"]) for stage in range(1, 5)]
    assert p_side == [0, 0.7, 0, 0.7]
    assert n_side == [0.7 - value for value in p_side]
    assert float(values["xpll.qp"]) == 0.7 and float(values["xpll.qn"]) == pytest.approx(0.3)
    assert float(values["xpll.xvco.det"]) == 0
    assert all(line.startswith(".ic ") for line in preset_lines(0.665))


# integration method ladder

def test_deck_takes_the_present_method(monkeypatch, tmp_path):
    body = tmp_path / "body.sp"
    body.write_text(".option rshunt=1e9 klu method=trap\n")
    monkeypatch.setattr(loop, "method", ["gear"])
    text = loop.deck("t", [], body, {}, [])
    assert "method=gear" in text and "method=trap" not in text
    monkeypatch.setattr(loop, "method", [loop.METHODS[0]])
    assert "method=trap" in loop.deck("t", [], body, {}, [])


def test_deck_without_the_first_method_fails(monkeypatch, tmp_path):
    body = tmp_path / "body.sp"
    body.write_text(".option rshunt=1e9 klu method=gear\n")
    monkeypatch.setattr(loop, "method", ["gear"])
    with pytest.raises(loop.BenchError):
        loop.deck("t", [], body, {}, [])
    assert "method=gear" in loop.deck("t", [], body, {}, [], integration=False)


def test_loop_deck_sets_the_first_method_and_each_method_has_a_step():
    assert f"method={loop.METHODS[0]}" in (loop.ROOT / "benches/loop.sp").read_text()
    assert set(loop.STEPS) == set(loop.METHODS)


class Stopped(Exception):
    pass


def ladder_run(monkeypatch, tmp_path, first_error):
    calls = []

    def locked_run(folder, parts, top, vdd, fixed):
        assert fixed == {"code": 9}
        calls.append(loop.method[0])
        if calls.count(loop.method[0]) == 1 and loop.method[0] == loop.METHODS[0]:
            raise first_error
        raise Stopped

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(loop, "method", [loop.METHODS[0]])
    monkeypatch.setattr(loop, "corner_parts", lambda: ([], "top", 0.7))
    monkeypatch.setattr(loop, "locked_run", locked_run)
    monkeypatch.setattr(loop, "preset_blocks", lambda folder, parts, vdd: calls.append("preset") or {"code": 9})
    return calls


def test_a_stopped_run_is_rerun_with_the_next_method(monkeypatch, tmp_path, capsys):
    calls = ladder_run(monkeypatch, tmp_path, loop.BenchError(
        "ngspice failed in lock_trap (exit 0, doAnalyses: TRAN:  Timestep too small; time = 1.10741e-07, "
        "timestep = 2.5e-24: trouble with node \"vgear#branch\")"))
    with pytest.raises(Stopped):
        loop.main()
    assert calls == ["preset", "trap", "gear"]
    printed = capsys.readouterr().out
    assert "method=trap stopped at 110.741 ns" in printed
    assert "run again from the same preset with" in printed and "method=gear" in printed
    assert "ngspice failed" not in printed


def test_other_failures_are_not_rerun(monkeypatch, tmp_path):
    calls = ladder_run(monkeypatch, tmp_path, loop.BenchError("the run gave no supply current"))
    with pytest.raises(loop.BenchError):
        loop.main()
    assert calls == ["preset", "trap"]


def test_the_last_method_stopping_fails_the_bench(monkeypatch, tmp_path):
    stopped = loop.BenchError("Timestep too small")

    def locked_run(folder, parts, top, vdd, fixed):
        raise stopped

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(loop, "method", [loop.METHODS[0]])
    monkeypatch.setattr(loop, "corner_parts", lambda: ([], "top", 0.7))
    monkeypatch.setattr(loop, "locked_run", locked_run)
    monkeypatch.setattr(loop, "preset_blocks", lambda folder, parts, vdd: {})
    with pytest.raises(loop.BenchError):
        loop.main()
