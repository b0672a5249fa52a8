# ------------------------------------------------------------------------------------------------------------
# test_loop.py  Reference stimulus of the loop bench
# ------------------------------------------------------------------------------------------------------------
import re

import numpy as np
import pytest

from benches import loop, measure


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
