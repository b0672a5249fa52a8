# ------------------------------------------------------------------------------------------------------------
# test_pump.py  Pump bench mismatch, gear and hold measurements
# ------------------------------------------------------------------------------------------------------------
import pytest

from benches import measure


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
