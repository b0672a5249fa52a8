# ------------------------------------------------------------------------------------------------------------
# test_noise.py  Known answers for the jitter and spur equations
# ------------------------------------------------------------------------------------------------------------
import copy
import math

import numpy as np
import pytest

from model import noise

BAND = noise.JITTER_BAND
TREF = 1 / 300e6


def grid(points=2000):
    return np.geomspace(BAND[0], BAND[1], points)


# integration and transfers

def test_flat_density_integrates_to_its_band():
    frequency = grid()
    rms = noise.integrate_rms(frequency, np.full_like(frequency, 1e-30))
    assert rms == pytest.approx(math.sqrt(1e-30 * (BAND[1] - BAND[0])), rel=1e-9, abs=0)
    doubled = noise.integrate_rms(frequency, np.full_like(frequency, 2e-30))
    assert doubled == pytest.approx(rms * math.sqrt(2), rel=1e-9, abs=0)


def test_white_rate_gives_the_random_walk_integral():
    frequency = grid(20000)
    density = noise.excess_time_psd(frequency, np.full_like(frequency, 4e-15))
    expected = math.sqrt(4e-15 / (4 * math.pi ** 2) * (1 / BAND[0] - 1 / BAND[1]))
    assert noise.integrate_rms(frequency, density) == pytest.approx(expected, rel=1e-3, abs=0)


def test_density_must_span_the_band():
    frequency = np.geomspace(2e6, 1.5e8, 100)
    with pytest.raises(noise.NoiseError):
        noise.integrate_rms(frequency, np.ones_like(frequency))


def test_reference_and_ring_transfers_add_to_one():
    frequency = grid(50)
    paths = noise.loop_transfers(0.25, 0.003, 0.25, TREF, frequency)
    assert np.allclose(paths["reference"] + paths["ring"], 1)
    assert np.allclose(paths["pump_p"] + paths["pump_i"], paths["reference"])
    slow = noise.loop_transfers(0.25, 0.003, 0.25, TREF, [1e3])
    assert abs(slow["reference"][0]) == pytest.approx(1, abs=1e-3)
    assert abs(slow["ring"][0]) < 1e-3


def test_proportional_loop_at_half_the_reference():
    # No integral path and no filter pole: H = beta_p, and z = -1 at half the reference frequency.
    paths = noise.loop_transfers(0.3, 0.0, 0.0, TREF, [0.5 / TREF])
    assert paths["reference"][0] == pytest.approx(0.3 / (0.3 - 2), rel=1e-9, abs=0)
    assert paths["ring"][0] == pytest.approx(-2 / (0.3 - 2), rel=1e-9, abs=0)


# spectra and sensitivities

def test_split_spectrum_floor_and_excess():
    frequency = np.geomspace(1e5, 1e10, 51)
    density = 1e-24 + 1e-18 / frequency
    floor, excess = noise.split_spectrum(frequency, density, [1e6, 1e7])
    assert floor == pytest.approx(1e-24 + 1e-28, rel=1e-9, abs=0)
    assert excess == pytest.approx([1e-24 - 1e-28, 1e-25 - 1e-28], rel=1e-6, abs=0)


def test_split_spectrum_refuses_offsets_outside_it():
    frequency = np.geomspace(1e6, 1e9, 10)
    with pytest.raises(noise.NoiseError):
        noise.split_spectrum(frequency, np.ones_like(frequency), [1e5])
    with pytest.raises(noise.NoiseError):
        noise.split_spectrum(frequency[::-1], np.ones_like(frequency), [1e7])


def test_cycle_rate_of_steady_sensitivity():
    phases = np.linspace(0, 1, 8, endpoint=False)
    rate = noise.cycle_rate(phases, np.full(8, 2e4), phases, np.full(8, 3e-24), np.full((8, 2), 5e-23))
    assert rate == pytest.approx([4e8 * 3e-24 + 4e8 * 5e-23] * 2, rel=1e-9, abs=0)


def test_cycle_rate_slow_part_cancels_over_an_odd_sensitivity():
    phases = np.linspace(0, 1, 64, endpoint=False)
    odd = 1e4 * np.sin(2 * np.pi * phases)
    rate = noise.cycle_rate(phases, odd, phases, np.zeros(64), np.full((64, 1), 1e-22))
    assert rate[0] == pytest.approx(0, abs=1e-20)

    # noise only where h is positive, then only where it is negative: the same rate either way
    high = np.where(odd > 0, 1e-22, 0.0)[:, None]
    low = np.where(odd < 0, 1e-22, 0.0)[:, None]
    first = noise.cycle_rate(phases, odd, phases, np.zeros(64), high)[0]
    second = noise.cycle_rate(phases, odd, phases, np.zeros(64), low)[0]
    assert first > 0
    assert first == pytest.approx(second, rel=1e-6, abs=0)


# the whole budget

def inputs():
    frequency = list(np.geomspace(1e5, 1e10, 26))
    white = [1e-24] * 26
    phases = [index / 8 for index in range(8)]
    return {
        "ring": {
            "nodes": 8,
            "sensitivity": {"p1": {"phase": phases, "s_per_c": [1e4] * 8},
                            "ctl": {"phase": [0.1, 0.6], "s_per_c": [5e3, 5e3]},
                            "vbn": {"phase": [0.1, 0.6], "s_per_c": [-9e3, -9e3]}},
            "noise_p1": [{"phase": phase, "f_hz": frequency, "a2_per_hz": white} for phase in phases],
            "noise_ctl": {"f_hz": frequency, "a2_per_hz": white, "bias_share": [0.5] * 26},
            "noise_vbn": {"f_hz": frequency, "a2_per_hz": white, "bias_share": [0.0] * 26},
        },
        "pump": {"on_s": 50e-12, "p": {"f_hz": frequency, "a2_per_hz": [1e-24] * 26},
                 "i": {"f_hz": frequency, "a2_per_hz": [1e-25] * 26}},
        "pfd": {"f_hz": frequency, "v2_per_hz": [1e-16] * 26, "slew_v_per_s": 6e10, "bandwidth_hz": 1e9},
        "buffer": {"f_hz": frequency, "v2_per_hz": [1e-16] * 26, "slew_v_per_s": 5e10, "bandwidth_hz": 1e10,
                   "edge_hz": 2.4e9},
        "reference_dbc_hz": -150.0,
    }


POINT = {"tref_s": TREF, "f_vco_hz": 4.8e9, "beta_p": 0.25, "beta_i": 0.003, "pole": 0.25, "ip_a": 25e-6,
         "ii_a": 4e-6, "kvco_p_hz_per_v": 0.47e9, "kvco_i_hz_per_v": 3.2e9}
FILTER = {"rp_ohm": 102e3, "cp_f": 23.5e-15, "ci_f": 3e-12, "cm_f": 12e-12}


def test_ring_source_is_eight_nodes_of_white_noise():
    frequency = np.array([1e6, 1e7])
    out = noise.source_densities(inputs(), POINT, FILTER, 125.0, frequency)
    expected = 8 * 1e8 * 1e-24 / (2 * np.pi * frequency) ** 2
    assert out["ring"] == pytest.approx(expected, rel=1e-9, abs=0)
    # half of ctl's noise belongs to the bias cell
    assert out["bias"] == pytest.approx(0.5 * 25e6 * 1e-24 / (2 * np.pi * frequency) ** 2, rel=1e-9, abs=0)


def test_pump_noise_scales_with_its_duty_and_current():
    frequency = np.array([1e7])
    base = noise.source_densities(inputs(), POINT, FILTER, 125.0, frequency)
    expected = (50e-12 / TREF) * 1e-24 * (TREF / 25e-6) ** 2
    assert base["pump_p"][0] == pytest.approx(expected, rel=1e-9, abs=0)
    doubled = inputs()
    doubled["pump"]["on_s"] = 100e-12
    assert noise.source_densities(doubled, POINT, FILTER, 125.0, frequency)["pump_p"][0] == \
        pytest.approx(2 * expected, rel=1e-9, abs=0)


def test_buffer_noise_as_output_edge_time():
    out = noise.source_densities(inputs(), POINT, FILTER, 125.0, np.array([1e7]))
    # flat 1e-16 V^2/Hz from the first point above 1.2 GHz (10^9.2 Hz) to 10 GHz, folded flat over 1.2 GHz
    folded = 2 * 1e-16 * (1e10 - 10 ** 9.2) / 2.4e9
    assert out["buffer"][0] == pytest.approx((1e-16 + folded) / 5e10 ** 2, rel=1e-6, abs=0)
    slower = inputs()
    slower["buffer"]["slew_v_per_s"] = 2.5e10
    assert noise.source_densities(slower, POINT, FILTER, 125.0, np.array([1e7]))["buffer"][0] == \
        pytest.approx(4 * out["buffer"][0], rel=1e-9, abs=0)


def test_reference_floor_as_edge_time():
    out = noise.source_densities(inputs(), POINT, FILTER, 125.0, np.array([1e7]))
    assert out["reference"][0] == pytest.approx(2e-15 / (2 * math.pi * 300e6) ** 2, rel=1e-9, abs=0)


def test_budget_shares_add_up_and_ring_doubles():
    budget = noise.jitter_budget(inputs(), POINT, FILTER, 125.0)
    assert sum(budget["share"].values()) == pytest.approx(1, rel=1e-9, abs=0)
    assert budget["rj_s"] ** 2 == pytest.approx(sum(value ** 2 for value in budget["rms_s"].values()), rel=1e-9, abs=0)
    louder = inputs()
    for entry in louder["ring"]["noise_p1"]:
        entry["a2_per_hz"] = [2 * value for value in entry["a2_per_hz"]]
    assert noise.jitter_budget(louder, POINT, FILTER, 125.0)["rms_s"]["ring"] == \
        pytest.approx(math.sqrt(2) * budget["rms_s"]["ring"], rel=1e-6, abs=0)


@pytest.mark.parametrize("path", [("pump",), ("pfd", "slew_v_per_s"), ("ring", "noise_ctl"), ("buffer", "edge_hz"),
                                  ("ring", "sensitivity", "p1"), ("reference_dbc_hz",)])
def test_budget_fails_on_a_missing_input(path):
    broken = copy.deepcopy(inputs())
    node = broken
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    with pytest.raises(noise.NoiseError):
        noise.jitter_budget(broken, POINT, FILTER, 125.0)


def test_budget_fails_on_garbled_input():
    broken = inputs()
    broken["ring"]["noise_p1"][3]["a2_per_hz"][5] = "loud"
    with pytest.raises(noise.NoiseError):
        noise.jitter_budget(broken, POINT, FILTER, 125.0)
    broken = inputs()
    broken["pump"]["p"]["a2_per_hz"][0] = -1e-24
    with pytest.raises(noise.NoiseError):
        noise.jitter_budget(broken, POINT, FILTER, 125.0)


# spur

def test_locked_pulses_balance_the_integral_charge():
    assert noise.locked_pulses(4e-6, 4e-6, 0.0, 50e-12, TREF) == pytest.approx((50e-12, 50e-12), rel=1e-9, abs=0)

    # up 10 % strong: DN stays on longer
    up, down = noise.locked_pulses(4.4e-6, 4e-6, 0.0, 50e-12, TREF)
    assert up == pytest.approx(50e-12, rel=1e-9, abs=0)
    assert down == pytest.approx(50e-12 + 0.4e-6 * 50e-12 / 4e-6, rel=1e-9, abs=0)

    # down strong, and then a leak out of VI: UP stays on longer
    up, down = noise.locked_pulses(4e-6, 4.4e-6, 0.0, 50e-12, TREF)
    assert (up, down) == pytest.approx((50e-12 + 0.4e-6 * 50e-12 / 4e-6, 50e-12), rel=1e-9, abs=0)
    up, down = noise.locked_pulses(4e-6, 4e-6, -2e-9, 50e-12, TREF)
    assert up - down == pytest.approx(2e-9 * TREF / 4e-6, rel=1e-9, abs=0)


def test_fundamental_of_a_short_pulse():
    c1 = noise.fundamental(10e-6, 10e-6, 20e-12, 0.0, TREF)
    assert abs(c1) == pytest.approx(2 * 10e-6 * 20e-12 / TREF, rel=1e-3, abs=0)
    assert abs(noise.fundamental(10e-6, 10e-6, 20e-12, 20e-12, TREF)) == pytest.approx(0, abs=1e-15)


def ripple(idle_i, levels=1):
    row = {"vi_v": 0.33, "up": {"p": 25e-6, "i": 4e-6}, "down": {"p": -25e-6, "i": -4e-6},
           "idle": {"p": 0.0, "i": idle_i}}
    return {"overlap_s": 50e-12, "levels": [copy.deepcopy(row) for _ in range(levels)]}


def test_spur_from_leakage_alone():
    # A leak of 2 nA out of VI is made up by a short pulse of Q = 2 nA Tref each cycle, whose first harmonic is
    # 2 Q / Tref into C_I. The proportional pump carries the same pulse into R_P || C_P, and its return through
    # C_M moves VMID.
    spur = noise.spur_dbc(ripple(-2e-9), POINT, FILTER)
    omega = 2 * math.pi / TREF
    c1 = 2 * 2e-9
    z_p = FILTER["rp_ohm"] / (1 + 1j * omega * FILTER["rp_ohm"] * FILTER["cp_f"])
    c1_p = c1 * 25e-6 / 4e-6
    deviation = POINT["kvco_p_hz_per_v"] * c1_p * z_p + POINT["kvco_i_hz_per_v"] * (
        c1 / (1j * omega * FILTER["ci_f"]) - c1_p / (1j * omega * FILTER["cm_f"]))
    expected = 20 * math.log10(abs(deviation) * TREF / 4)
    assert spur["spur_dbc"] == pytest.approx(expected, abs=0.05)
    louder = noise.spur_dbc(ripple(-4e-9), POINT, FILTER)
    assert louder["spur_dbc"] - spur["spur_dbc"] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_spur_takes_the_worst_level_in_either_order():
    both = ripple(-2e-9, levels=2)
    both["levels"][1]["idle"]["i"] = -6e-9
    worst = noise.spur_dbc(both, POINT, FILTER)
    both["levels"].reverse()
    assert noise.spur_dbc(both, POINT, FILTER)["spur_dbc"] == pytest.approx(worst["spur_dbc"], rel=1e-9, abs=0)
    assert worst["worst"]["idle_i_a"] == pytest.approx(-6e-9, rel=1e-9, abs=0)


def test_spur_fails_on_a_missing_current():
    broken = ripple(-2e-9)
    del broken["levels"][0]["down"]["i"]
    with pytest.raises(noise.NoiseError):
        noise.spur_dbc(broken, POINT, FILTER)
    with pytest.raises(noise.NoiseError):
        noise.spur_dbc({"overlap_s": 50e-12, "levels": []}, POINT, FILTER)
