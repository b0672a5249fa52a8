# ------------------------------------------------------------------------------------------------------------
# test_model.py  Known answers for the sampled loop model
# ------------------------------------------------------------------------------------------------------------
import copy
import json
import math
import pathlib
import time

import numpy as np
import pytest

from model import loop, params
from model.params import ParamError
from model.ring import Ring
from model.sampled import SampledLoop

CASES = pathlib.Path(__file__).parent / "cases"
TREF = 3.3333333e-9


@pytest.fixture(scope="module")
def typical():
    return params.load(CASES / "model_tt.json")


def raw(name="model_tt"):
    return json.loads((CASES / f"{name}.json").read_text())


def linear_set(kvco_i=5e9, kvco_p=1.6e9, ictl=100e-6, rp=20e3, cp=80e-15, ci=5e-12, swing=0.34, ideal=True):
    """The typical set with straight-line bands, flat ICTL and Kvco_P and a linear VP path, so every gain is
    known exactly."""
    data = raw()
    vi = data["ring"]["vi_v"]
    vmid = data["vmid_v"]
    for entry in data["ring"]["bands"]:
        centre = 3.3e9 * 1.033 ** entry["band"]
        entry["f_hz"] = [centre + kvco_i * (v - vmid) for v in vi]
        entry["ictl_a"] = [ictl] * len(vi)
        entry["kvco_p_hz_per_v"] = [kvco_p] * len(vi)
        entry["vp_curve_v"] = list(data["ring"]["vp_v"])
    data["filter"].update(rp_ohm=rp, cp_f=cp, ci_f=ci)
    data.update(vp_min_v=vmid - swing, vp_max_v=vmid + swing)
    if ideal:
        data["pump"].update(mismatch_p=0.0, mismatch_i=0.0, offset_p_s=[0.0, 0.0], offset_i_s=[0.0, 0.0])
        data["pfd"]["reset_overlap_s"] = 0.0
    return data


# ============================================================================================================
# parameter checks
# ============================================================================================================

def test_load_gives_floats_and_bands_in_code_order(tmp_path):
    data = raw()
    data["ring"]["bands"].reverse()
    data["filter"]["rp_ohm"] = 20000
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    loaded = params.load(path)
    assert [entry["band"] for entry in loaded["ring"]["bands"]] == list(range(16))
    assert isinstance(loaded["filter"]["rp_ohm"], float)


def garble(change):
    data = raw()
    change(data)
    return data


BAD_SETS = {
    "missing filter value": lambda d: d["filter"].pop("cp_f"),
    "missing top key": lambda d: d.pop("vp_max_v"),
    "missing VP curve": lambda d: d["ring"]["bands"][6].pop("vp_curve_v"),
    "missing VP points": lambda d: d["ring"]["vp_v"].clear(),
    "short VP curve": lambda d: d["ring"]["bands"][6]["vp_curve_v"].pop(),
    "falling VP curve": lambda d: d["ring"]["bands"][6]["vp_curve_v"].reverse(),
    "VP curve as text": lambda d: d["ring"]["bands"][6]["vp_curve_v"].__setitem__(2, "-0.1"),
    "VP points on one side": lambda d: d["ring"]["vp_v"].__setitem__(0, 0.01),
    "VP range end past VMID": lambda d: d.update(vp_min_v=0.4),
    "unknown key": lambda d: d["pump"].update(kp_trim=1.0),
    "number as text": lambda d: d.update(tref_s="3.33e-9"),
    "flag as bool": lambda d: d.update(ccm=True),
    "negative resistor": lambda d: d["filter"].update(rp_ohm=-20e3),
    "fifteen bands": lambda d: d["ring"]["bands"].pop(),
    "band twice": lambda d: d["ring"]["bands"][3].update(band=4),
    "falling band": lambda d: d["ring"]["bands"][5]["f_hz"].reverse(),
    "short ICTL list": lambda d: d["ring"]["bands"][2]["ictl_a"].pop(),
    "VI table off range": lambda d: d["ring"]["vi_v"].__setitem__(0, 0.15),
    "one gear only": lambda d: d["pump"].update(ki=[0.1]),
    "VMID outside VI": lambda d: d.update(vmid_v=0.6),
    "empty source": lambda d: d.update(source=" "),
}


@pytest.mark.parametrize("name", sorted(BAD_SETS))
def test_garbled_set_raises(name, tmp_path):
    data = garble(BAD_SETS[name])
    with pytest.raises(ParamError):
        params.validate(data)
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParamError):
        params.load(path)


def step_set(codes=(12,)):
    """The typical set cut to what the loop bench measures for the step: some bands and no power."""
    data = raw()
    data["ring"]["bands"] = [entry for entry in data["ring"]["bands"] if entry["band"] in codes]
    data.pop("power_w")
    return data


def test_step_set_gives_the_full_sets_step():
    full = loop.step_errors(raw(), 12, 8, 50e-12, 1e-4, 12)
    assert loop.step_errors(step_set(), 12, 8, 50e-12, 1e-4, 12) == pytest.approx(full, rel=0, abs=1e-18)
    assert loop.step_errors(step_set((14, 12)), 12, 8, 50e-12, 1e-4, 12) == pytest.approx(full, rel=0, abs=1e-18)


def test_step_set_serves_the_step_alone():
    with pytest.raises(ParamError, match="power_w"):
        params.validate(step_set())
    with pytest.raises(ParamError, match="power_w"):
        loop.loop_figures(step_set())
    one_band = step_set()
    one_band["power_w"] = raw()["power_w"]
    with pytest.raises(ParamError, match="16 bands"):
        loop.loop_figures(one_band)
    with pytest.raises(ValueError, match="band 11 is not in the ring table"):
        loop.step_errors(step_set(), 11, 8, 50e-12, 0.0, 4)


STEP_BAD_SETS = {
    "no band": lambda d: d["ring"]["bands"].clear(),
    "band twice": lambda d: d["ring"]["bands"].append(copy.deepcopy(d["ring"]["bands"][0])),
    "garbled power": lambda d: d.update(power_w={"vco": 1e-3}),
    "missing pump": lambda d: d.pop("pump"),
}


@pytest.mark.parametrize("name", sorted(STEP_BAD_SETS))
def test_garbled_step_set_raises(name):
    data = step_set()
    STEP_BAD_SETS[name](data)
    with pytest.raises(ParamError):
        params.validate(data, step_only=True)


@pytest.mark.parametrize("word", ["NaN", "Infinity", "-Infinity"])
def test_non_finite_value_raises(word, tmp_path):
    text = json.dumps(raw()).replace('"vp_min_v": 0.01', f'"vp_min_v": {word}')
    path = tmp_path / "params.json"
    path.write_text(text)
    with pytest.raises(ParamError, match="finite"):
        params.load(path)
    data = raw()
    data["vp_min_v"] = float(word.replace("Infinity", "inf"))
    with pytest.raises(ParamError, match="finite"):
        params.validate(data)


def test_missing_or_broken_file_raises(tmp_path):
    with pytest.raises(ParamError):
        params.load(tmp_path / "absent.json")
    path = tmp_path / "params.json"
    path.write_text(json.dumps(raw())[:-20])
    with pytest.raises(ParamError):
        params.load(path)


def test_model_functions_check_their_parameters():
    data = garble(BAD_SETS["missing filter value"])
    with pytest.raises(ParamError):
        loop.step_errors(data, 12, 8, 50e-12, 0.0, 10)
    with pytest.raises(ParamError):
        loop.loop_figures(data)
    with pytest.raises(ParamError):
        loop.operating_point(data, 12, 8)


# ============================================================================================================
# linear loop
# ============================================================================================================

def test_operating_point_gains_from_the_table():
    point = loop.operating_point(linear_set(), 12, 8)
    assert point["vi_v"] == pytest.approx(0.35 + (16 / TREF - 3.3e9 * 1.033 ** 12) / 5e9, abs=1e-9)
    assert point["kvco_i_hz_per_v"] == pytest.approx(5e9, rel=1e-9)
    assert point["ip_a"] == pytest.approx(40e-6) and point["ii_a"] == pytest.approx(10e-6)
    assert point["beta_p"] == pytest.approx(1.6e9 * 40e-6 * 20e3 / 4.8e9, rel=1e-6)
    assert point["beta_i"] == pytest.approx(5e9 * 10e-6 * TREF / (5e-12 * 4.8e9), rel=1e-6)
    assert point["pole"] == pytest.approx(math.exp(-TREF / 1.6e-9), rel=1e-9)


def test_first_order_sampled_loop_matches_its_exact_bandwidth():
    # C_P tiny puts the whole kick in its own cycle, and C_I large leaves beta_i near 3.5e-5.
    data = linear_set(cp=1e-16, ci=1e-9)
    beta = 1.6e9 * 40e-6 * 20e3 / 4.8e9
    theta = math.acos(1 - beta ** 2 / (2 * (1 - beta)))
    bandwidth, peaking = loop.bandwidth_peaking(data, 12, 8)
    assert bandwidth == pytest.approx(theta / (2 * math.pi * TREF), rel=3e-3)
    assert 0 <= peaking < 0.02


@pytest.mark.parametrize("zeta", [0.7, 1.0, 2.0])
def test_continuous_type_two_limit(zeta):
    beta_p = 0.004
    wn = beta_p / (2 * zeta * TREF)
    beta_i = (wn * TREF) ** 2
    bandwidth, peaking = loop.transfer_figures(beta_p, beta_i, 0.0, TREF)

    x = 1 + 2 * zeta ** 2
    w3 = wn * math.sqrt(x + math.sqrt(x ** 2 + 1))
    assert bandwidth == pytest.approx(w3 / (2 * math.pi), rel=0.01)

    wpk = wn * math.sqrt((math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2))
    s = 1j * wpk
    peak = abs((2 * zeta * wn * s + wn ** 2) / (s ** 2 + 2 * zeta * wn * s + wn ** 2))
    assert peaking == pytest.approx(20 * math.log10(peak), abs=0.01)


def test_unstable_loop_reads_infinite():
    assert loop.transfer_figures(2.5, 0.01, 0.0, TREF) == (math.inf, math.inf)


def test_time_steps_follow_the_linear_transfer(typical):
    data = copy.deepcopy(typical)
    data["pump"].update(mismatch_p=0.0, mismatch_i=0.0, offset_p_s=[0.0, 0.0], offset_i_s=[0.0, 0.0])
    data["pfd"]["reset_overlap_s"] = 0.0
    point = loop.operating_point(data, 12, 8)
    bp, bi, a = point["beta_p"], point["beta_i"], point["pole"]
    start = 0.5e-12
    errors = loop.step_errors(data, 12, 8, start, 0.0, 60)
    expected = [start]
    for k in range(59):
        kick = sum(expected[j] * (bp * (1 - a) * a ** (k - j) + bi) for j in range(k + 1))
        expected.append(expected[-1] - kick)
    assert np.max(np.abs(errors - expected)) < 1e-3 * start


# ============================================================================================================
# time steps
# ============================================================================================================

@pytest.mark.parametrize("sign", [1, -1])
def test_pure_proportional_step_shrinks_by_one_less_beta(sign):
    # R_P C_P of 100 ps is long against the pulse and short against Tref
    data = linear_set(rp=5e3, cp=20e-15, ci=1e-9)
    beta = 1.6e9 * 40e-6 * 5e3 / 4.8e9
    errors = loop.step_errors(data, 12, 8, sign * 0.5e-12, 0.0, 8)
    assert errors[0] == sign * 0.5e-12
    assert errors[1:] / errors[:-1] == pytest.approx([1 - beta] * 7, abs=5e-4)


def test_wide_pulse_moves_its_own_feedback_edge():
    # With R_P C_P at 0.5 ps a late edge's UP pulse speeds the ring before that edge arrives, so e_k (1 + beta)
    # = e_(k-1), while an early edge's DN pulse acts after it and gives e_k = e_(k-1) (1 - beta).
    data = linear_set(rp=5e3, cp=1e-16, ci=1e-9)
    beta = 1.6e9 * 40e-6 * 5e3 / 4.8e9
    late = loop.step_errors(data, 12, 8, 50e-12, 0.0, 5)
    early = loop.step_errors(data, 12, 8, -50e-12, 0.0, 5)
    assert late[1:] / late[:-1] == pytest.approx([1 / (1 + beta)] * 4, abs=3e-4)
    assert early[1:] / early[:-1] == pytest.approx([1 - beta] * 4, abs=3e-4)


def test_range_ends_hold_vp_and_vi(typical):
    ring = Ring(typical)
    vmid = typical["vmid_v"]
    for up, vp, vi in ((True, typical["vp_max_v"] - vmid, typical["vi_max_v"]),
                       (False, typical["vp_min_v"] - vmid, typical["vi_min_v"])):
        state = SampledLoop(typical, ring, 8, 12, vmid)
        state.start_with_edge_at(1.0)
        state.up, state.dn = up, not up
        state.run_until(200e-9)
        assert state.vp == vp and state.vi == vi
        f_end = ring.frequency(12, vi)[0] + ring.kvco_p(12, vi) * ring.vp_drive(12, vp)
        assert state.frequency() == pytest.approx(f_end, rel=1e-12)


def test_vp_curve_read_back(typical):
    # tests/cases/model_cases.py: u(x) = x (1 - 0.6 (|x| - 0.03)^2) at its points, straight between them
    ring = Ring(typical)
    assert typical["ring"]["vp_v"] == [-0.35, -0.2, -0.1, -0.03, 0.03, 0.1, 0.2, 0.35]
    assert ring.vp_drive(12, 0.35) == pytest.approx(0.35 * (1 - 0.6 * 0.32 ** 2), abs=1e-6)
    assert ring.vp_drive(12, -0.2) == pytest.approx(-0.2 * (1 - 0.6 * 0.17 ** 2), abs=1e-6)
    assert ring.vp_drive(12, 0.01) == pytest.approx(0.01, rel=1e-9)
    assert ring.vp_slope(12, 0.0) == pytest.approx(1.0, rel=1e-9)
    low, high = ring.vp_drive(12, 0.1), ring.vp_drive(12, 0.2)
    assert ring.vp_drive(12, 0.15) == pytest.approx((low + high) / 2, rel=1e-12)
    # the end pieces go on past the last points
    slope = (ring.vp_drive(12, 0.35) - high) / 0.15
    assert ring.vp_drive(12, 0.4) == pytest.approx(ring.vp_drive(12, 0.35) + 0.05 * slope, rel=1e-12)


def test_vp_curve_sets_the_frequency_at_large_vp(typical):
    # the sampled loop's closed-form phase on a bent curve against a fine numerical integral of the same
    ring = Ring(typical)
    vmid = typical["vmid_v"]
    state = SampledLoop(typical, ring, 8, 12, vmid)
    state.vp = -0.33
    tau = state.taup
    span = tau
    times = np.linspace(0.0, span, 200001)
    vp = -0.33 * np.exp(-times / tau)
    f0 = ring.frequency(12, vmid)[0]
    rate = f0 + ring.kvco_p(12, vmid) * np.array([ring.vp_drive(12, v) for v in vp])
    expected = np.sum((rate[1:] + rate[:-1]) / 2 * np.diff(times))
    state.run_until(span)
    assert state.edges == [] and state.theta == pytest.approx(expected, rel=1e-7)
    assert state.vp == pytest.approx(-0.33 / math.e, rel=1e-12)


def test_vp_range_limits_the_first_correction(typical):
    start = 1.5e-9
    errors = loop.step_errors(typical, 12, 8, start, 0.0, 3)
    point = loop.operating_point(typical, 12, 8)
    ring = Ring(typical)
    # VP at the top of its range, and VI's 3 mV rise over the pulse, for one whole cycle at most
    top = ring.vp_drive(12, typical["vp_max_v"] - typical["vmid_v"])
    most = (point["kvco_p_hz_per_v"] * top + point["kvco_i_hz_per_v"] * 3.1e-3) * TREF / 4.8e9
    assert 0 < start - errors[1] <= most
    # a 0.1 V clamp would allow under a third of that
    clamped = (point["kvco_p_hz_per_v"] * 0.1 + point["kvco_i_hz_per_v"] * 3.1e-3) * TREF / 4.8e9
    assert start - errors[1] > 2 * clamped


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_has_the_right_sign(typical, sign):
    errors = loop.step_errors(typical, 12, 8, sign * 50e-12, 0.0, 4)
    assert np.all(np.abs(errors[1:]) < np.abs(errors[:-1]))
    assert np.all(np.sign(errors) == sign)
    fast = loop.step_errors(typical, 12, 8, 0.0, sign * 2e-3, 3)
    assert np.sign(fast[1]) == -sign


@pytest.mark.parametrize("offset_i, mismatch_i, offset_p", [(-12e-12, 0.0, 0.0), (12e-12, 0.0, 0.0),
                                                           (-12e-12, 0.1, 3e-12), (12e-12, 0.1, 3e-12),
                                                           (0.0, 0.1, 3e-12)])
def test_integral_zero_error_charge_sets_the_static_error(offset_i, mismatch_i, offset_p):
    # the integral path's charge must net to zero, so the static pulse's charge cancels the zero-error charge
    data = linear_set()
    data["pump"].update(offset_i_s=[offset_i, 0.0], mismatch_i=mismatch_i, offset_p_s=[offset_p, 0.0])
    data["pfd"]["reset_overlap_s"] = 50e-12
    errors = loop.step_errors(data, 12, 8, 20e-12, 0.0, 1500)
    side = 1 + mismatch_i / 2 if offset_i < 0 else 1 - mismatch_i / 2
    assert errors[-1] == pytest.approx(-offset_i / side, abs=0.01e-12)


@pytest.mark.parametrize("gear", [0, 1])
def test_zero_error_charge_moves_vp_and_vi_by_its_charge(typical, gear):
    data = copy.deepcopy(typical)
    data["pump"].update(offset_p_s=[4e-12, 9e-12], offset_i_s=[-6e-12, 7e-12])
    ring = Ring(data)
    state = SampledLoop(data, ring, 8, 12, data["vmid_v"])
    state.set_controls(gear=gear)
    state.start_with_edge_at(1.0)
    state.reference_edge()
    state.dn = True
    state.reset_at = state.t + 50e-12
    vi = state.vi
    state.run_until(state.reset_at)
    ictl = ring.ictl(12, vi)
    offset_p, offset_i = data["pump"]["offset_p_s"][gear], data["pump"]["offset_i_s"][gear]
    assert state.vp == pytest.approx(offset_p * data["pump"]["kp"][gear] * ictl / data["filter"]["cp_f"], rel=1e-9)
    assert state.vi - vi == pytest.approx(offset_i * data["pump"]["ki"][gear] * ictl / data["filter"]["ci_f"],
                                          rel=1e-6)


def test_step_errors_refuses_bad_arguments(typical):
    with pytest.raises(loop.ModelError):
        loop.step_errors(typical, 12, 8, TREF / 2, 0.0, 10)
    with pytest.raises(loop.ModelError):
        loop.step_errors(typical, 12, 9, 0.0, 0.0, 10)
    with pytest.raises(loop.ModelError):
        loop.step_errors(typical, 16, 8, 0.0, 0.0, 10)
    with pytest.raises(loop.ModelError):
        loop.step_errors(typical, 0, 8, 0.0, 0.0, 10)


# ============================================================================================================
# figures over bands and ratios
# ============================================================================================================

def skewed(low_band, high_band):
    data = raw()
    for entry in data["ring"]["bands"]:
        scale = {low_band: 0.6, high_band: 1.4}.get(entry["band"], 1.0)
        entry["kvco_p_hz_per_v"] = [k * scale for k in entry["kvco_p_hz_per_v"]]
    return data


@pytest.mark.parametrize("low_band, high_band", [(4, 15), (15, 4)])
def test_figures_pick_the_worst_band_in_both_orders(low_band, high_band):
    data = skewed(low_band, high_band)
    figures = loop.loop_figures(data)
    ratio_of = {4: 7, 15: 8}
    low_bw, low_peak = loop.bandwidth_peaking(data, low_band, ratio_of[low_band])
    high_bw, _ = loop.bandwidth_peaking(data, high_band, ratio_of[high_band])
    assert figures["bw_min_at"] == (ratio_of[low_band], low_band)
    assert figures["bw_max_at"] == (ratio_of[high_band], high_band)
    assert figures["peaking_at"] == (ratio_of[low_band], low_band)
    assert figures["bw_min_mhz"] == pytest.approx(low_bw / 1e6)
    assert figures["bw_max_mhz"] == pytest.approx(high_bw / 1e6)
    assert figures["peaking_db"] == pytest.approx(low_peak)
    assert figures["bands"] == {7: list(range(4, 13)), 8: list(range(8, 16))}


def test_unreachable_bands():
    data = params.load(CASES / "model_unreachable.json")
    assert loop.operating_point(data, 15, 7) is None
    assert loop.bandwidth_peaking(data, 15, 8) is None
    with pytest.raises(loop.ModelError, match="no band reaches"):
        loop.loop_figures(data)
    result = loop.coldstart_us(data, phases=(0.0,))
    assert result["coldstart_us"] == math.inf
    assert all(run["cal_fail"] for run in result["runs"])


# ============================================================================================================
# start-up and ratio switch
# ============================================================================================================

@pytest.mark.parametrize("ratio", [7, 8])
def test_band_search_lands_near_the_target(typical, ratio):
    result = loop.band_search(typical, ratio)
    ring = Ring(typical)
    at_vmid = ring.frequency(result["band"], typical["vmid_v"])[0]
    target = ratio * 2 / TREF
    assert not result["cal_fail"] and len(result["counts"]) == 4
    assert abs(at_vmid / target - 1) < 0.033 / 2 + 1 / 64


def test_end_count_keeps_a_target_inside_the_top_band():
    data = raw()
    for entry in data["ring"]["bands"]:
        entry["f_hz"] = [f * 0.98 * 4.8e9 / (3.3e9 * 1.033 ** 15) for f in entry["f_hz"]]
    result = loop.band_search(data, 8)
    assert result["band"] == 15 and not result["cal_fail"]
    assert result["counts"][-1][:2] == (15, "high") and result["counts"][-1][2] > 64


def test_end_count_flags_an_unreachable_target():
    result = loop.band_search(params.load(CASES / "model_unreachable.json"), 8)
    assert result["cal_fail"] and result["band"] == 15
    assert result["counts"][-1][:2] == (15, "high") and result["counts"][-1][2] < 64


def test_coldstart_locks_on_the_searched_band(typical):
    result = loop.coldstart_us(typical)
    assert 0.5 < result["coldstart_us"] < 4.0
    assert result["coldstart_us"] == max(run["coldstart_us"] for run in result["runs"])
    for run in result["runs"]:
        assert not run["cal_fail"] and loop.operating_point(typical, run["band"], run["ratio"]) is not None


def test_relock_picks_the_worse_direction_in_both_orders(typical):
    # VP's full range makes 8 to 7 the slower switch, and a range of VMID +- 0.1 V makes it 7 to 8
    narrow = dict(typical, vp_min_v=typical["vmid_v"] - 0.1, vp_max_v=typical["vmid_v"] + 0.1)
    kept = loop.relock_ns(typical, gear_counts=loop.GEAR_COUNTS)
    held = loop.relock_ns(narrow, gear_counts=loop.GEAR_COUNTS)
    for result in (kept, held):
        assert result["relock_ns"] == max(result["by_direction"].values())
        assert result["relock_ns"] == min(result["by_gear"].values())
        assert result["by_gear"][result["gear_cycles"]] == result["relock_ns"]
    worst = {max(result["by_direction"], key=result["by_direction"].get) for result in (kept, held)}
    assert worst == {"7to8", "8to7"}


def test_relock_follows_the_logic_by_default(typical):
    result = loop.relock_ns(typical)
    assert result["park_cycles"] is None
    assert result["gear_cycles"] == loop.GEAR_CYCLES and list(result["by_gear"]) == [loop.GEAR_CYCLES]


def test_closed_switch_beats_a_park(typical):
    kept = loop.relock_ns(typical)
    parked = loop.relock_ns(typical, park_cycles=4)
    assert kept["relock_ns"] < 0.5 * parked["relock_ns"]


def test_gear_shortens_relock(typical):
    result = loop.relock_ns(typical, gear_counts=(0, loop.GEAR_CYCLES))
    assert result["gear_cycles"] == loop.GEAR_CYCLES
    assert result["relock_ns"] < 0.8 * result["by_gear"][0]


def test_model_part_of_a_bench_run_is_fast(typical):
    start = time.process_time()
    loop.loop_figures(typical)
    loop.relock_ns(typical)
    loop.coldstart_us(typical)
    assert time.process_time() - start < 20


# ============================================================================================================
# VP path against the linear gain and 0.1 V clamp it replaces
# ============================================================================================================

# The figures and the first errors of a 2 ps step that the model gave on these sets with Kvco_P (VP - VMID)
# held within VMID +- 0.1 V, before the VP curve and range were added to them.
LINEAR_FIGURES = {"model_tt": (16.34352480339883, 17.626218670535746, 0.7258369137606514,
                               [2e-12, 1.0559304196695251e-12, 2.2045891509287016e-13, -3.939673108295623e-13]),
                  "model_ss": (20.55923279836061, 21.59078120409938, 0.2895062967164161,
                               [2e-12, 1.0132465053600027e-12, 3.9515708589322876e-14, -6.828156178161016e-13])}


@pytest.mark.parametrize("name", sorted(LINEAR_FIGURES))
def test_small_signal_figures_stay_as_with_the_linear_path(name):
    low, high, peaking, first = LINEAR_FIGURES[name]
    data = params.load(CASES / f"{name}.json")
    figures = loop.loop_figures(data)
    assert figures["bw_min_mhz"] == pytest.approx(low, rel=1e-6)
    assert figures["bw_max_mhz"] == pytest.approx(high, rel=1e-6)
    assert figures["peaking_db"] == pytest.approx(peaking, abs=1e-6)
    assert loop.step_errors(data, 12, 8, 2e-12, 0.0, 4) == pytest.approx(first, rel=0, abs=1e-18)


def test_large_step_drives_vp_past_the_old_clamp(typical):
    ring = Ring(typical)
    vmid = typical["vmid_v"]
    lowest = []
    for wide in (False, True):
        data = dict(typical)
        if not wide:
            data.update(vp_min_v=vmid - 0.1, vp_max_v=vmid + 0.1)
        state = SampledLoop(data, ring, 8, 12, loop.operating_point(data, 12, 8)["vi_v"])
        state.start_with_edge_at(-1.2e-9)
        state.run_until(0.0)
        deepest = 0.0
        for k in range(6):
            state.reference_edge()
            while state.t < (k + 1) * TREF:
                state.run_until(min(state.t + 20e-12, (k + 1) * TREF))
                deepest = min(deepest, state.vp)
        lowest.append(deepest)
    assert lowest[0] == pytest.approx(-0.1, abs=1e-12)
    assert lowest[1] < -0.25
