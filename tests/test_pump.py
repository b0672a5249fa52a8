# ------------------------------------------------------------------------------------------------------------
# test_pump.py  Pump bench mismatch, gear and hold measurements
# ------------------------------------------------------------------------------------------------------------
from pathlib import Path

import pytest

from benches import measure, pumppost, spice

ROOT = Path(__file__).resolve().parent.parent


def pump_log(currents=None, gear_p=2.0, gear_i=4.0):
    """Case lines with Ip 40 uA and Ii 5 uA, raised by the gear ratios, and any currents given replaced."""
    currents = currents or {}
    lines = []
    for gear, vp, point in measure.PUMP_CASES:
        ip = 40.0 * (gear_p if gear else 1)
        ii = 5.0 * (gear_i if gear else 1)
        values = currents.get((gear, vp, point), (ii, ii, ip, ip))
        lines.append(f"pumpcase gear {gear} vp {vp} point {point} vi 0.35 ii_up_ua {values[0]} ii_dn_ua {values[1]} "
                     f"ip_up_ua {values[2]} ip_dn_ua {values[3]}")
    return "\n".join(lines) + "\n"


def test_mismatch_is_relative_to_the_mean():
    assert measure.mismatch_pct(11.0, 9.0) == pytest.approx(20.0)
    assert measure.mismatch_pct(9.0, 11.0) == pytest.approx(20.0)


@pytest.mark.parametrize("key", [(0, 0, -1), (0, 0, 1)])
def test_worst_mismatch_over_vi_in_either_place(key):
    figures = measure.pump_figures(measure.pump_cases(pump_log({key: (5.5, 4.5, 40, 40)})))
    assert figures["mis_i_off_pct"] == pytest.approx(20.0)
    assert figures["mis_p_off_pct"] == pytest.approx(0.0)
    assert figures["mis_i_gear_pct"] == pytest.approx(0.0)


def test_vp_steps_are_kept_apart_from_the_vi_range():
    figures = measure.pump_figures(measure.pump_cases(pump_log({(1, 1, 0): (20, 20, 70, 90)})))
    assert figures["mis_p_vp_gear_pct"] == pytest.approx(25.0)
    assert figures["mis_p_gear_pct"] == pytest.approx(0.0)


def test_gear_ratios_and_the_square_rule():
    figures = measure.pump_figures(measure.pump_cases(pump_log(gear_p=3.0, gear_i=9.0)))
    assert figures["ip_ua"] == pytest.approx(40.0) and figures["ii_ua"] == pytest.approx(5.0)
    assert figures["gear_ratio_p"] == pytest.approx(3.0) and figures["gear_ratio_i"] == pytest.approx(9.0)
    assert figures["gear_square_err_pct"] == pytest.approx(0.0, abs=1e-9)
    one_factor = measure.pump_figures(measure.pump_cases(pump_log(gear_p=3.0, gear_i=3.0)))
    assert one_factor["gear_square_err_pct"] == pytest.approx(100 * (1 - 1 / 3))


def test_pump_cases_missing_or_garbled_fail():
    text = pump_log()
    with pytest.raises(measure.MeasureError):
        measure.pump_cases("\n".join(text.splitlines()[:-1]))
    with pytest.raises(measure.MeasureError):
        measure.pump_cases(text + text.splitlines()[0] + "\n")
    with pytest.raises(measure.MeasureError):
        measure.pump_cases(text.replace("ip_dn_ua 40.0", "ip_dn_ua -40.0", 1))


def test_hold_levels_against_the_range_ends():
    text = "holdcase hold0 0 vi 0.1957 vdd 0.665\nholdcase hold0 1 vi 0.4678 vdd 0.665\n"
    levels = measure.hold_levels(text)
    assert levels["hold_lo_err_mv"] == pytest.approx(4.3)
    assert levels["hold_hi_err_mv"] == pytest.approx(2.8)
    swapped = measure.hold_levels("holdcase hold0 0 vi 0.4678 vdd 0.665\nholdcase hold0 1 vi 0.1957 vdd 0.665\n")
    assert swapped["hold_lo_err_mv"] > 200 and swapped["hold_hi_err_mv"] > 200


def test_hold_levels_missing_or_garbled_fail():
    with pytest.raises(measure.MeasureError):
        measure.hold_levels("holdcase hold0 0 vi 0.2 vdd 0.7\n")
    with pytest.raises(measure.MeasureError):
        measure.hold_levels("holdcase hold0 0 vi 0.2 vdd 0.7\nholdcase hold0 1 vi nan vdd 0.7\n")


def ictl_log(ring="23.2368", copy="23.237", ring_gate="0.369522", copy_gate="0.369522"):
    return (f"ictlcase ring ua {ring} vctl {ring_gate}\n"
            f"ictlcase copy ua {copy} vctl {copy_gate}\n")


def test_control_current_is_the_ring_s():
    ictl, error = pumppost.control_current(ictl_log())
    assert ictl == pytest.approx(23.2368)
    assert error == pytest.approx(100 * (23.237 / 23.2368 - 1))


@pytest.mark.parametrize("copy", ["23.36", "23.12", "46.47", "11.62"])
def test_a_copy_off_the_ring_s_current_fails(copy):
    with pytest.raises(measure.MeasureError):
        pumppost.control_current(ictl_log(copy=copy))


def test_a_copy_gate_left_at_its_default_fails():
    with pytest.raises(measure.MeasureError):
        pumppost.control_current(ictl_log(copy_gate="0.7"))


@pytest.mark.parametrize("text", [
    "",
    "ictlcase ring ua 23.2368 vctl 0.369522\n",
    ictl_log() + "ictlcase copy ua 23.237 vctl 0.369522\n",
    ictl_log(ring="nan", copy="nan"),
    ictl_log(ring="-23.2368", copy="-23.237"),
    ictl_log().replace("copy", "spare"),
])
def test_control_current_missing_or_garbled_fails(text):
    with pytest.raises(measure.MeasureError):
        pumppost.control_current(text)


def test_the_bench_s_ictl_stack_is_the_ring_s():
    cell, _ = spice.ictl_copy((ROOT / "spice" / "vco.sp").read_text())
    ring = {line.split()[0].lower(): line.lower().split()[1:] for line in cell.splitlines()
            if line.split()[0].lower().startswith("nictl")}
    bench = {line.split()[0].lower(): line.split("$")[0].lower().split()[1:]
             for line in (ROOT / "benches" / "pump.sp").read_text().splitlines()
             if line.lower().startswith("nictl")}
    assert ring and bench == ring
