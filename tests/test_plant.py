# ------------------------------------------------------------------------------------------------------------
# test_plant.py  The loop model as the logic bench drives it
# ------------------------------------------------------------------------------------------------------------
import json
import pathlib

import pytest

from model import loop, params
from model.params import ParamError
from model.plant import Plant
from model.ring import Ring

CASES = pathlib.Path(__file__).parent / "cases"
TREF = 3.3333333e-9
PARK, LOW, HIGH = 1, 2, 3


@pytest.fixture(scope="module")
def typical():
    return params.load(CASES / "model_tt.json")


def run(plant, cycles, band, mod=1, hold=0, gear=0, pd=0, ref_present=True):
    edges = []
    for _ in range(cycles):
        edges.append(plant.advance(band, mod, hold, gear, pd, ref_present))
    return edges


def test_closed_loop_locks_with_one_edge_a_cycle(typical):
    band = loop.band_search(typical, 8)["band"]
    plant = Plant(typical)
    run(plant, 32, band, hold=PARK)
    edges = run(plant, 400, band)
    assert all(0 <= t < TREF for cycle in edges for t in cycle)
    assert all(len(cycle) == 1 for cycle in edges[-100:])
    assert abs(plant.phase_error_s) < 10e-12
    assert plant.frequency_hz == pytest.approx(16 / TREF, rel=1e-3)


def test_plant_settles_where_the_step_run_does(typical):
    plant = Plant(typical)
    run(plant, 32, 12, hold=PARK)
    run(plant, 600, 12)
    static = loop.step_errors(typical, 12, 8, 20e-12, 0.0, 600)[-1]
    assert abs(static) > 0.5e-12
    assert plant.phase_error_s == pytest.approx(static, abs=0.01e-12)


@pytest.mark.parametrize("hold, level", [(PARK, "vmid_v"), (LOW, "vi_min_v"), (HIGH, "vi_max_v")])
@pytest.mark.parametrize("mod, ratio", [(1, 8), (0, 7)])
def test_held_counts_follow_the_band_table(typical, hold, level, mod, ratio):
    ring = Ring(typical)
    band = 9
    frequency = ring.frequency(band, typical[level])[0]
    plant = Plant(typical)
    run(plant, 20, band, mod=mod, hold=hold)
    assert plant.frequency_hz == pytest.approx(frequency, rel=1e-6)
    count = sum(len(cycle) for cycle in run(plant, 640, band, mod=mod, hold=hold))
    assert abs(count - 640 * frequency * TREF / (2 * ratio)) <= 1


def test_band_reach_is_the_table_ends(typical):
    plant = Plant(typical)
    entry = typical["ring"]["bands"][6]
    assert plant.band_reach(6) == pytest.approx((entry["f_hz"][0], entry["f_hz"][-1]), rel=1e-12)


def test_power_down_stops_the_ring(typical):
    plant = Plant(typical)
    run(plant, 10, 9, hold=PARK)
    assert all(cycle == [] for cycle in run(plant, 10, 9, hold=PARK, pd=1))
    assert plant.frequency_hz == 0
    assert sum(len(cycle) for cycle in run(plant, 10, 9, hold=PARK)) >= 8


@pytest.mark.parametrize("offset", [-0.004, 0.004])
def test_railed_ring_slips_at_its_offset(typical, offset):
    plant = Plant(typical, ratio=8, frequency_offset=offset)
    edges = run(plant, 1000, 9)
    assert abs(sum(len(cycle) for cycle in edges) - 1000 * (1 + offset)) <= 1
    assert any(len(cycle) != 1 for cycle in edges)
    assert plant.frequency_hz == pytest.approx((1 + offset) * 16 / TREF)


def test_missing_reference_lets_the_pumps_pull_down(typical):
    band = loop.band_search(typical, 8)["band"]
    plant = Plant(typical)
    run(plant, 32, band, hold=PARK)
    run(plant, 300, band)
    locked = plant.frequency_hz
    run(plant, 20, band, ref_present=False)
    assert plant.frequency_hz < locked * 0.98


@pytest.mark.parametrize("levels", [(16, 1, 0, 0, 0), (3, 2, 0, 0, 0), (3, 1, 4, 0, 0), (3, 1, 0, 2, 0),
                                    (3, 1, 0, 0, -1), (3.0, 1, 0, 0, 0), ("x", 1, 0, 0, 0)])
def test_bad_control_level_raises(typical, levels):
    with pytest.raises(ValueError):
        Plant(typical).advance(*levels)


def test_garbled_parameters_raise(typical):
    data = json.loads((CASES / "model_tt.json").read_text())
    data["ring"]["bands"][0]["f_hz"][2] = None
    with pytest.raises(ParamError):
        Plant(data)


def test_divider_drops_edges_above_its_maximum():
    data = json.loads((CASES / "model_tt.json").read_text())
    data["div2"]["fmax_hz"] = 5.0e9
    plant = Plant(data)
    assert all(cycle == [] for cycle in run(plant, 20, 15, hold=HIGH))
    assert all(cycle == [] for cycle in run(plant, 20, 15, hold=PARK))
    assert sum(len(cycle) for cycle in run(plant, 20, 12, hold=PARK)) >= 18

    # closed above the maximum, the stalled feedback keeps UP on and the loop rails
    stuck = Plant(data)
    run(stuck, 20, 15, hold=PARK)
    assert all(cycle == [] for cycle in run(stuck, 200, 15))
    assert stuck.loop.vi == data["vi_max_v"] and stuck.loop.vp == data["vp_max_v"] - data["vmid_v"]
