# ------------------------------------------------------------------------------------------------------------
# test_settle.py  Known answers for the band settle measurement
# ------------------------------------------------------------------------------------------------------------
import numpy as np
import pytest

from benches import measure, settlepost

STEP = 10e-12
STOP = 140e-9
FINAL = 60e-6


def band(share_at_count, start=0.0, tau=5e-9):
    """A band current that rises towards FINAL * (1 + share_at_count) and then holds, as a meter reads it."""
    time = np.arange(0, STOP, STEP)
    rise = 1 - np.exp(-np.clip(time - start, 0, None) / tau)
    return time, -FINAL * (1 + share_at_count) * rise


def test_band_error_known_answer():
    time, current = band(0.003)
    assert settlepost.band_error(time, current, FINAL, 0.0) == pytest.approx(0.003, rel=1e-3)


def test_band_error_counts_from_start():
    time, current = band(0.0, start=30e-9, tau=4e-9)
    late = settlepost.band_error(time, current, FINAL, 30e-9)
    early = settlepost.band_error(time, current, FINAL, 0.0, after=31e-9)
    assert late < 1e-6
    assert early > 0.1


def test_band_error_takes_the_worst_of_either_sign():
    time, current = band(0.0)
    low = current.copy()
    low[(time > 110e-9) & (time < 115e-9)] *= 0.996
    high = current.copy()
    high[(time > 110e-9) & (time < 115e-9)] *= 1.004
    assert settlepost.band_error(time, low, FINAL, 0.0) == pytest.approx(0.004, rel=0.01)
    assert settlepost.band_error(time, high, FINAL, 0.0) == pytest.approx(0.004, rel=0.01)


def test_band_error_worse_of_ramp_and_step_in_either_order():
    time, ramp = band(0.001)
    _, step = band(0.004, start=5e-9)
    first = max(settlepost.band_error(time, ramp, FINAL, 0.0), settlepost.band_error(time, step, FINAL, 5e-9))
    second = max(settlepost.band_error(time, step, FINAL, 5e-9), settlepost.band_error(time, ramp, FINAL, 0.0))
    assert first == second == pytest.approx(0.004, rel=1e-3)


def test_band_error_run_too_short_fails():
    time, current = band(0.0)
    with pytest.raises(measure.MeasureError):
        settlepost.band_error(time, current, FINAL, 40e-9)


def test_band_error_no_final_fails():
    time, current = band(0.0)
    with pytest.raises(measure.MeasureError):
        settlepost.band_error(time, current, 0.0, 0.0)


def test_final_current_known_answer_and_drift():
    time = np.arange(0, STOP, STEP)
    held = np.full_like(time, -FINAL)
    assert settlepost.final_current(time, held) == pytest.approx(FINAL)
    moving = held * (1 + 1e-3 * time / STOP)
    with pytest.raises(measure.MeasureError):
        settlepost.final_current(time, moving)
    with pytest.raises(measure.MeasureError):
        settlepost.final_current(time, np.zeros_like(time))


def test_wave_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "settle_wave.txt", 4)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.7 1e-5 1e-5\n1e-9 0.7 nan 1e-5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, 4)


def test_main_reads_the_bench_folder(tmp_path, monkeypatch, capsys):
    time = np.arange(0, STOP, STEP)
    pd = np.where(time < 5e-9, 0.7, 0.0)
    _, ramp = band(0.002)
    _, step = band(0.001, start=5e-9)
    final = np.full_like(time, -FINAL)
    np.savetxt(tmp_path / "settle_wave.txt", np.column_stack([time, pd, ramp, step, final]))
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 12.5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    settlepost.main()
    text = capsys.readouterr().out
    assert "band_settle_pct = 0.200" in text
    assert "band_pd_pct = 0.100" in text
    assert "cpu_s = 12.5" in text


def test_main_missing_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    with pytest.raises(measure.MeasureError):
        settlepost.main()
