# ------------------------------------------------------------------------------------------------------------
# test_crossings.py  Row lines of the crossing runs
# ------------------------------------------------------------------------------------------------------------
import subprocess

import pytest

from benches import crossings

OUTPUT = """ring ss ccm=1.0: f_lo_ghz=2.97, cpu_s=150
row band_low, met on the schematic: 2.97 GHz (at most 4.1) at ss ccm=1.0
row band_high, missed on the schematic: 4.85 GHz (at least 4.9) at ss ccm=0.0
row ring_kvco_i, not measured: 1 of 1 runs gave no value: at ss ccm=1.0, ngspice: Error
Not a sign-off. Schematic of bias, vco, div2
"""


def test_rows_read_each_verdict():
    assert crossings.rows(OUTPUT) == [
        ("band_low", "met", "2.97 GHz (at most 4.1) at ss ccm=1.0"),
        ("band_high", "missed", "4.85 GHz (at least 4.9) at ss ccm=0.0"),
        ("ring_kvco_i", "not measured", "1 of 1 runs gave no value: at ss ccm=1.0, ngspice: Error"),
    ]


@pytest.mark.parametrize("text", ["", "Not a sign-off.\n", "rows band_low, met: 1\n"])
def test_output_without_a_row_fails(text):
    with pytest.raises(crossings.CrossingError):
        crossings.rows(text)


def test_table_lists_every_row_with_its_crossing():
    found = crossings.rows(OUTPUT)
    text = crossings.table([(crossings.CROSSINGS[0], "ring", found)], "``make crossings`` on commit 1234abc")
    assert text.count("   * - ss, -40 C, 0.665 V") == 3
    assert "     - missed" in text and "     - not measured" in text
    assert "The rows below come from ``make crossings`` on commit 1234abc." in text


def fake_git(head, status, code=0):
    def run(command, **_):
        text = head if "rev-parse" in command else status
        return subprocess.CompletedProcess(command, code, stdout=text, stderr="")
    return run


def test_run_name_gives_the_commit_and_the_jobs(monkeypatch):
    monkeypatch.setattr(crossings.subprocess, "run", fake_git("1234abc\n", ""))
    assert crossings.run_name(1) == ("benches/crossings.py (make crossings) on commit 1234abc, schematics, "
                                     "1 signoff sim run at a time")
    monkeypatch.setattr(crossings.subprocess, "run", fake_git("1234abc\n", " M spice/vco.sp\n"))
    assert crossings.run_name(2) == ("benches/crossings.py (make crossings) on commit 1234abc with uncommitted "
                                     "changes, schematics, 2 signoff sim runs at a time")


@pytest.mark.parametrize("head, code", [("", 0), ("1234abc\n", 128)])
def test_run_name_fails_without_a_commit(monkeypatch, head, code):
    monkeypatch.setattr(crossings.subprocess, "run", fake_git(head, "", code))
    with pytest.raises(crossings.CrossingError):
        crossings.run_name(1)


def test_settings_cross_only_what_a_deck_names():
    slow_cold, fast_hot, rc_low, rc_high = crossings.CROSSINGS
    assert crossings.settings(slow_cold, "pfd") == ["temp=-40"]
    assert crossings.settings(fast_hot, "ring") == ["temp=125", "vdd=0.665"]
    assert crossings.settings(rc_low, "ring") == ["cscale=0.8"]
    assert crossings.settings(rc_high, "startup") == ["cscale=1.2"]
    assert crossings.settings(rc_high, "pump") is None
    assert crossings.settings(rc_high, "pfd") is None


def test_literal_escapes_only_underscores_that_end_a_word():
    assert crossings.literal("spec/bias/ss_temp_-40.0/run.log") == "spec/bias/ss_temp\\_-40.0/run.log"
    assert crossings.literal("ss_ccm_1 at end_") == "ss_ccm_1 at end\\_"
    assert crossings.literal("no underscore") == "no underscore"
