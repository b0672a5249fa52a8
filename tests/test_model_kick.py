# ------------------------------------------------------------------------------------------------------------
# test_model_kick.py  Known answers for the open-loop kick figures
# ------------------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import kick
from benches.model import BenchError

RING = 4.8e9


def wave(shift_after=None, shift=0.0, charge_p=0.0, charge_i=0.0):
    """A ring clock, delayed by shift from shift_after on, and pump currents carrying the given charges."""
    time = np.arange(0, kick.FIRST + (kick.CYCLES + 0.5) * kick.TREF, 2e-12)
    delay = np.zeros_like(time) if shift_after is None else np.where(time >= shift_after, shift, 0.0)
    phase = np.sin(2 * np.pi * RING * (time - delay))
    columns = np.zeros((time.size, 10))
    columns[:, 0] = time
    columns[:, 1], columns[:, 2] = phase, -phase
    columns[:, 4] = 0.35
    pulse = (time >= kick.FIRST + kick.KICK * kick.TREF) & (time < kick.FIRST + kick.KICK * kick.TREF + 100e-12)
    columns[:, 6] = np.where(pulse, charge_p / 100e-12, 0.0)
    columns[:, 7] = np.where(pulse, charge_i / 100e-12, 0.0)
    return columns


def test_response_reads_a_known_delay_from_the_next_cycle_on():
    when = kick.FIRST + (kick.KICK + 0.5) * kick.TREF
    shifts = kick.response(wave(), wave(when, 10e-12))
    assert shifts[0] == pytest.approx(0.0, abs=0.05e-12)
    assert shifts[1:] == pytest.approx([10e-12] * (shifts.size - 1), abs=0.05e-12)


@pytest.mark.parametrize("sign", [1, -1])
def test_response_keeps_the_sign(sign):
    when = kick.FIRST + (kick.KICK + 0.5) * kick.TREF
    shifts = kick.response(wave(), wave(when, sign * 3e-12))
    assert np.sign(shifts[-1]) == sign


def test_kick_parts_charges_less_the_base():
    base = wave(charge_p=0.1e-15, charge_i=-0.02e-15)
    kicked = wave(charge_p=-1.4e-15, charge_i=-0.25e-15)
    figures = kick.kick_parts(base, kicked)
    assert figures["q_p_pulse_c"] == pytest.approx(-1.5e-15, rel=0.03)
    assert figures["q_i_pulse_c"] == pytest.approx(-0.23e-15, rel=0.03)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(BenchError):
        kick.corner_files(tmp_path, "sf")


def test_kick_deck_carries_the_preset(tmp_path):
    from benches.spice import preset_lines
    text = kick.kick_deck(tmp_path / "header.spice", 8, 0.35, 0.35, 0.7, 20e-12, "3p")
    assert [line for line in text.splitlines() if line.startswith(".ic v(xvco")] == preset_lines(0.7)[:1]
    assert preset_lines(0.7)[1] in text.splitlines()
