# ------------------------------------------------------------------------------------------------------------
# test_model_supply.py  Known answers for the supply step run and its record
# ------------------------------------------------------------------------------------------------------------
import importlib.util
import pathlib

import numpy as np
import pytest

from benches import loop
from benches.model import BenchError

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("plot_supply_step", ROOT / "doc" / "plot_supply_step.py")
record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(record)


# stepped deck

def test_stepped_body_steps_vdd_alone(tmp_path):
    body = loop.stepped_body(tmp_path, 0.7, 40e-9).read_text()
    line = next(text for text in body.splitlines() if text.startswith("Vdd "))
    assert "PWL(0 0.70000 4.000000e-08 0.70000 4.010000e-08 0.73500)" in line
    assert any(text.split() == ["Vdds", "vdds", "0", "{vdd}"] for text in body.splitlines())


def test_stepped_body_refuses_a_deck_without_its_supply(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "loop.sp").write_text("* no supply here\nVdds vdds 0 {vdd}\n")
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    with pytest.raises(BenchError, match="0 lines"):
        loop.stepped_body(tmp_path, 0.7, 40e-9)


def test_excursion_takes_the_locked_mean_away():
    errors = [3e-12, 5e-12, 4e-12, -20e-12, -60e-12]
    assert loop.excursion(errors, 3) == pytest.approx([-24e-12, -64e-12], abs=1e-18)
    assert loop.excursion(errors[::-1], 2) == pytest.approx([44e-12, 45e-12, 43e-12], abs=1e-18)


def test_supply_offset_holds_vi_against_vss(monkeypatch):
    calls = []
    answers = iter([(4.8e9, 0.350), (4.9e9, 0.367), (4.9e9, 0.368)])

    def fake(folder, name, parts, half, points):
        calls.append((name, half, points))
        return [next(answers)]

    monkeypatch.setattr(loop, "ring_runs", fake)
    assert loop.supply_offset(None, [], 0.7, 11, 0.337, 0.347) == pytest.approx(0.1 / 4.8)
    (code, offset, supply), = calls[0][2]
    assert (code, supply) == (11, 0.7) and offset == pytest.approx(0.337 - 0.347)
    assert calls[1][2][0][1] == pytest.approx(0.337 - 0.350) and calls[1][2][0][2] == pytest.approx(0.735)
    assert calls[2][2][0][1] == pytest.approx(0.337 - 0.367) and calls[2][1] == pytest.approx(0.3675)


# record

FIGURES = {"step_band": 11, "step_vdd_mv": 35.0, "step_ring_ppm": 41027, "step_ring_ghz_per_v": 5.627,
           "step_settled_ppm": 19191, "step_settled_ghz_per_v": 2.632, "step_vp_low_mv": -353.8,
           "step_vp_high_mv": 3.7, "cpu_s": 1524}


def write_run(folder, rows, figures=FIGURES):
    folder.mkdir(exist_ok=True)
    np.savetxt(folder / "supply_step.csv", np.asarray(rows), delimiter=",",
               header="time_s,transistor_error_s,model_error_s,clamped_model_error_s", comments="")
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def rows(cycles=36):
    time = np.arange(cycles) / 300e6
    transistor = -290e-12 * np.exp(-((time - 27e-9) / 20e-9) ** 2)
    model = -240e-12 * np.exp(-((time - 40e-9) / 30e-9) ** 2)
    clamped = 120e-12 * np.sin(time / 30e-9)
    return np.column_stack([time, transistor, model, clamped])


def test_record_peaks_keep_their_sign_in_either_order(tmp_path):
    data = rows()
    found = record.peaks(data)
    assert found["transistor"][0] == pytest.approx(np.min(data[:, 1]))
    assert found["clamped"][0] == pytest.approx(np.max(data[:, 3])) and found["clamped"][0] > 0
    flipped = data.copy()
    flipped[:, 1:] *= -1
    assert record.peaks(flipped)["transistor"][0] == pytest.approx(-found["transistor"][0])
    assert found["model"][3] == pytest.approx(100e-9, abs=1.7e-9)


def test_record_writes_its_table_and_plot(tmp_path):
    write_run(tmp_path / "run", rows())
    record.main(tmp_path / "run", tmp_path / "step.rst", tmp_path / "step.png", "a test run")
    text = (tmp_path / "step.rst").read_text()
    assert "from a test run" in text and "290 ps on transistors" in text
    assert text.count("   * - ") == 3 + 1 + 36 + 1
    assert (tmp_path / "step.png").stat().st_size > 1000


@pytest.mark.parametrize("damage", ["no csv", "short csv", "missing figure", "figure twice"])
def test_record_refuses_a_broken_run(tmp_path, damage):
    folder = tmp_path / "run"
    figures = dict(FIGURES)
    if damage == "missing figure":
        figures.pop("step_settled_ppm")
    write_run(folder, rows(1 if damage == "short csv" else 36), figures)
    if damage == "no csv":
        (folder / "supply_step.csv").unlink()
    if damage == "figure twice":
        with open(folder / "command.log", "a") as log:
            log.write("cpu_s = 12\n")
    with pytest.raises(SystemExit):
        record.read_run(folder)
