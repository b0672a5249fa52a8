# ------------------------------------------------------------------------------------------------------------
# test_ring_supply.py  Known answers for the ring bench's supply sensitivity and clamp
# ------------------------------------------------------------------------------------------------------------
import numpy as np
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


def test_proportional_gain_in_the_band_nearest_the_target():
    # band 1 meets 4.8 GHz at VMID: 0.6 GHz/V at 1.5 mA gives 0.1875 mS
    table = {0: [4.1, 4.3, 4.5, 4.7, 4.9], 1: [4.4, 4.6, 4.8, 5.0, 5.2], 2: [4.7, 4.9, 5.1, 5.3, 5.5]}
    kvco_p = {0: 0.5e9, 1: 0.6e9, 2: 0.7e9}
    currents = {0: 1.4e-3, 1: 1.5e-3, 2: 1.6e-3}
    gain, band = ringpost.proportional_gain(table, kvco_p, currents, 4.8)
    assert band == 1
    assert gain == pytest.approx(0.1875e-3, rel=1e-9, abs=0)
    currents[1] = 0.0
    with pytest.raises(measure.MeasureError):
        ringpost.proportional_gain(table, kvco_p, currents, 4.8)


# ============================================================================================================
# Clamped maximum
# ============================================================================================================
WINDOW = (1.65e-9, 2.25e-9)


def clamp_run(frequency):
    time = np.arange(0, 2.25e-9, 0.5e-12)
    return time, np.sin(2 * np.pi * frequency * time + 0.3)


def test_clamp_known_answer():
    time, differential = clamp_run(8.36e9)
    clamp = ringpost.clamped_frequency(time, differential, WINDOW, 7.84)
    assert clamp == pytest.approx(8.36, rel=2e-3)


def test_clamp_is_read_in_its_window_alone():
    # the ring runs at half speed until 1.6 ns, before the window opens
    time, _ = clamp_run(8.36e9)
    phase = np.where(time < 1.6e-9, np.pi * 8.36e9 * time, 2 * np.pi * 8.36e9 * time - np.pi * 8.36e9 * 1.6e-9)
    assert ringpost.clamped_frequency(time, np.sin(phase), WINDOW, 7.84) == pytest.approx(8.36, rel=2e-3)


def test_clamp_at_or_under_band_15_top_fails():
    time, differential = clamp_run(4.18e9)
    with pytest.raises(measure.MeasureError):
        ringpost.clamped_frequency(time, differential, WINDOW, 7.84)
    with pytest.raises(measure.MeasureError):
        ringpost.clamped_frequency(time, differential, WINDOW, 4.18)


def test_clamp_with_a_stopped_ring_fails():
    time = np.arange(0, 2.25e-9, 0.5e-12)
    with pytest.raises(measure.MeasureError):
        ringpost.clamped_frequency(time, np.full(time.size, 0.3), WINDOW, 7.84)
