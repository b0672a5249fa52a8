# ------------------------------------------------------------------------------------------------------------
# test_logic.py  Known answers for the logic bench's results and expectations
# ------------------------------------------------------------------------------------------------------------
import copy

import numpy as np
import pytest

from benches import logic
from tb import expect

VI = [0.2, 0.35, 0.5]


def results_file(tmp_path, cases):
    lines = ['<testsuites><testsuite name="all">']
    for name, state in cases:
        body = {"pass": "", "fail": "<failure message='x'/>", "error": "<error message='x'/>",
                "skip": "<skipped/>"}[state]
        lines.append(f'<testcase classname="tb.ctrl_tb" name="{name}">{body}</testcase>')
    lines.append("</testsuite></testsuites>")
    path = tmp_path / "results.xml"
    path.write_text("\n".join(lines))
    return path


def plant_set(vmid_hz, spread=0.05):
    """A set whose band b sits at vmid_hz[b] with VI at VMID and moves by the spread at either end."""
    bands = [{"band": b, "f_hz": [f * (1 - spread), f, f * (1 + spread)], "ictl_a": [1e-4] * 3,
              "kvco_p_hz_per_v": [1e9] * 3} for b, f in enumerate(vmid_hz)]
    return {"tref_s": 1 / 300e6, "vmid_v": 0.35, "vi_min_v": 0.2, "vi_max_v": 0.5, "div2": {"fmax_hz": 7e9},
            "ring": {"vi_v": VI, "bands": bands}}


def reach_of(params):
    ring = params["ring"]
    return lambda band: (ring["bands"][band]["f_hz"][0], ring["bands"][band]["f_hz"][-1])


# ============================================================================================================
# Results
# ============================================================================================================
def test_results_count_failures_and_errors(tmp_path):
    path = results_file(tmp_path, [("a", "pass"), ("b", "fail"), ("c", "error")])
    assert logic.parse_results(path, ["a", "b", "c"]) == (2, 3, ["b", "c"])


def test_results_all_pass(tmp_path):
    path = results_file(tmp_path, [("a", "pass"), ("b", "pass")])
    assert logic.parse_results(path, ["a", "b"]) == (0, 2, [])


@pytest.mark.parametrize("cases, expected", [
    ([("a", "pass")], ["a", "b"]),
    ([("a", "pass"), ("b", "pass"), ("c", "pass")], ["a", "b"]),
    ([("a", "pass"), ("a", "fail")], ["a"]),
    ([("a", "pass"), ("b", "skip")], ["a", "b"]),
])
def test_results_reject_missing_extra_repeated_and_skipped(tmp_path, cases, expected):
    with pytest.raises(logic.BenchError):
        logic.parse_results(results_file(tmp_path, cases), expected)


def test_results_reject_garbled_and_absent(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text("<testsuites><testcase name=")
    with pytest.raises(logic.BenchError):
        logic.parse_results(path, ["a"])
    with pytest.raises(logic.BenchError):
        logic.parse_results(tmp_path / "none.xml", ["a"])


def test_figures_need_whole_numbers(tmp_path):
    path = tmp_path / "figures.json"
    path.write_text('{"unknown_outputs": 3, "unreachable_flagged": 1}')
    assert logic.read_figures(path)["unknown_outputs"] == 3
    for text in ('{"unknown_outputs": 3}', '{"unknown_outputs": 0, "unreachable_flagged": true}',
                 '{"unknown_outputs": 0.5, "unreachable_flagged": 1}', "{"):
        path.write_text(text)
        with pytest.raises(logic.BenchError):
            logic.read_figures(path)


# ============================================================================================================
# Expected bands
# ============================================================================================================
def test_nearer_band_wins_in_both_orders():
    # 4.8 GHz target, one count of a window is 75 MHz
    lower_near = plant_set([4.0e9] * 5 + [4.75e9, 4.95e9] + [5.6e9] * 9)
    assert expect.acceptable_bands(lower_near, 8, reach_of(lower_near)) == [5]
    upper_near = plant_set([4.0e9] * 5 + [4.65e9, 4.85e9] + [5.6e9] * 9)
    assert expect.acceptable_bands(upper_near, 8, reach_of(upper_near)) == [6]


def test_neighbours_within_one_count_are_both_accepted():
    params = plant_set([4.0e9] * 5 + [4.76e9, 4.86e9] + [5.6e9] * 9)
    assert expect.acceptable_bands(params, 8, reach_of(params)) == [5, 6]


def test_band_that_cannot_reach_is_refused():
    params = plant_set([4.0e9] * 5 + [4.76e9, 4.86e9] + [5.6e9] * 9, spread=0.005)
    assert expect.acceptable_bands(params, 8, reach_of(params)) == []


def test_ratio_sets_the_target():
    params = plant_set([4.0e9, 4.2e9] + [5.0e9] * 14)
    assert expect.target_hz(params, 7) == pytest.approx(4.2e9)
    assert expect.acceptable_bands(params, 7, reach_of(params)) == [1]


def test_scaling_moves_bands_and_divider_together():
    params = plant_set([4.0e9 * 1.04 ** b for b in range(16)])
    original = copy.deepcopy(params)
    doubled = expect.scaled(params, 2.0)
    assert doubled["ring"]["bands"][3]["f_hz"][1] == pytest.approx(2 * original["ring"]["bands"][3]["f_hz"][1])
    assert doubled["div2"]["fmax_hz"] == pytest.approx(14e9)
    assert params == original


def test_end_band_factors_place_the_reach_ends():
    params = plant_set([3.0e9 * 1.04 ** b for b in range(16)])
    target = expect.target_hz(params, 8)
    top = expect.scaled(params, expect.top_band_factor(params, 8, 0.01))
    assert top["ring"]["bands"][15]["f_hz"][-1] == pytest.approx(1.01 * target)
    short = expect.scaled(params, expect.top_band_factor(params, 8, -0.03))
    assert short["ring"]["bands"][15]["f_hz"][-1] == pytest.approx(0.97 * target)
    bottom = expect.scaled(params, expect.bottom_band_factor(params, 8, 0.01))
    assert bottom["ring"]["bands"][0]["f_hz"][0] == pytest.approx(0.99 * target)
    assert np.all(expect.vmid_frequencies(bottom) > target)


def test_missing_plant_set_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        expect.plant_file("tt", folder=tmp_path)
    (tmp_path / "model_tt.json").write_text("{}")
    assert expect.plant_file("tt", folder=tmp_path).name == "model_tt.json"
    (tmp_path / "plant_tt.json").write_text("{}")
    assert expect.plant_file("tt", folder=tmp_path).name == "plant_tt.json"


def test_between_factor_places_the_target():
    params = plant_set([4.0e9 * 1.04 ** b for b in range(16)])
    shifted = expect.scaled(params, expect.between_factor(params, 8, 3, 0.25))
    vmid = expect.vmid_frequencies(shifted)
    assert expect.target_hz(params, 8) / vmid[3] == pytest.approx(1.04 ** 0.25)


def counts_set(lower, upper):
    """A set whose bands 5 and 6 give the listed counts of a 4.8 GHz window at VMID."""
    step = 4.8e9 / 64
    return plant_set([4.0e9] * 5 + [lower * step, upper * step] + [5.6e9] * 9)


@pytest.mark.parametrize("lower, upper, expected", [
    (63.5, 66.5, 5),
    (61.5, 64.5, 6),
    (62.5, 64.5, None),
    (62.5, 65.5, None),
    (64.5, 66.5, None),
])
def test_certain_choice_allows_for_rounding(lower, upper, expected):
    assert expect.certain_choice(counts_set(lower, upper), 8, 5) == expected
