# ------------------------------------------------------------------------------------------------------------
# test_ring_supply.py  Known answers for the ring bench's supply sensitivity
# ------------------------------------------------------------------------------------------------------------
import pytest

from benches import measure, ringpost


def test_supply_line_is_read():
    text = "ring_schedule vdd 0.665 tlead 1.5e-09\nring_supply band 14 vi 0.3178 step 0.01\n"
    band, vi, step = ringpost.supply_run(text)
    assert band == 14
    assert vi == pytest.approx(0.3178, rel=1e-9, abs=0)
    assert step == pytest.approx(0.01, rel=1e-9, abs=0)


@pytest.mark.parametrize("text", ["", "ring_supply band 14 vi 0.3 step 0.01\n" * 2,
                                  "ring_supply band 14 vi high step 0.01\n",
                                  "ring_supply band 16 vi 0.3 step 0.01\n",
                                  "ring_supply band 14 vi 0.3 step 0\n"])
def test_supply_line_refuses_missing_or_garbled(text):
    with pytest.raises(measure.MeasureError):
        ringpost.supply_run(text)


def test_supply_sensitivity_sign_and_size():
    # 4.767 GHz at vdd - 10 mV and 4.833 GHz at vdd + 10 mV: 3.3 GHz/V
    slope, mean = ringpost.supply_sensitivity(4.767e9, 4.833e9, 0.01)
    assert slope == pytest.approx(3.3e9, rel=1e-9, abs=0)
    assert mean == pytest.approx(4.8e9, rel=1e-9, abs=0)
    assert ringpost.supply_sensitivity(4.833e9, 4.767e9, 0.01)[0] == pytest.approx(-3.3e9, rel=1e-9, abs=0)
    assert ringpost.supply_sensitivity(4.767e9, 4.833e9, 0.02)[0] == pytest.approx(1.65e9, rel=1e-9, abs=0)
    with pytest.raises(measure.MeasureError):
        ringpost.supply_sensitivity(0.0, 4.8e9, 0.01)
