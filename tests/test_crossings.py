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


def test_table_lists_every_row_with_its_crossing_and_settings():
    found = crossings.rows(OUTPUT)
    fast_ring = crossings.CROSSINGS[4]
    text = crossings.table([(crossings.CROSSINGS[0], "ring", found), (fast_ring, "ring", found[:1])],
                           "``make crossings`` on commit 1234abc")
    assert text.count("   * - ss, -40 C, 0.665 V\n     - temp=-40, vdd=0.665, rscale=1.2, cscale=1.2\n") == 3
    assert text.count("   * - ss, -40 C, 0.735 V, R and C -20 %\n"
                      "     - temp=-40, vdd=0.735, rscale=0.8, cscale=0.8\n") == 1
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
    slow_cold, fast_hot, rc_low, rc_high, fast_ring, slow_ring = crossings.CROSSINGS
    assert crossings.settings(slow_cold, "pfd") == ["temp=-40", "vdd=0.665"]
    assert crossings.settings(fast_hot, "ring") == ["temp=125", "vdd=0.665", "rscale=0.8", "cscale=0.8"]
    assert crossings.settings(rc_low, "ring") == ["temp=125", "vdd=0.665", "rscale=0.8", "cscale=0.8"]
    assert crossings.settings(rc_high, "startup") == ["temp=-40", "vdd=0.735", "rscale=1.2", "cscale=1.2"]
    assert crossings.settings(rc_high, "pump") is None
    assert crossings.settings(rc_high, "pfd") is None
    assert crossings.settings(fast_ring, "ring") == ["temp=-40", "vdd=0.735", "rscale=0.8", "cscale=0.8"]
    assert crossings.settings(slow_ring, "quad") == ["temp=125", "vdd=0.665", "rscale=1.2", "cscale=1.2", "ccm=1"]
    assert crossings.settings(slow_ring, "bias") is None
    assert crossings.settings(slow_cold, "quad") is None


def test_a_row_kept_for_one_crossing_is_left_out_of_the_others():
    slow_cold, fast_hot, *_, fast_ring, slow_ring = crossings.CROSSINGS
    found = [("band_low", "met", "4.0 GHz"), ("band_low_fast_crossing", "met", "4.0 GHz"),
             ("band_high_slow_crossing", "met", "5.0 GHz"), ("crossing_bias_slow_cold", "met", "22 ns")]
    assert [row for row, *_ in crossings.kept(fast_ring, found)] == ["band_low", "band_low_fast_crossing"]
    assert [row for row, *_ in crossings.kept(slow_ring, found)] == ["band_low", "band_high_slow_crossing"]
    assert [row for row, *_ in crossings.kept(slow_cold, found)] == ["band_low", "crossing_bias_slow_cold"]
    assert [row for row, *_ in crossings.kept(fast_hot, found)] == ["band_low"]


def test_the_quad_runs_start_first_and_the_table_keeps_its_order():
    work = crossings.all_runs()
    started = crossings.start_order(work)
    assert [bench for _, bench in started[:2]] == ["quad", "quad"]
    assert sorted(map(id, started)) == sorted(map(id, work))
    assert work[0][0][0] == "slow-cold" and work[-1][1] == "quad"


LOG = """ring_schedule vdd 0.735 tlead 1.5e-09 tlevel 7.5e-10 tsettle 1.5e-10 vpstep 0.1
ring_scales rscale 0.8 cscale 0.8
"""


def test_deck_scales_read_the_echoed_line():
    assert crossings.deck_scales(LOG, "ring") == (0.8, 0.8)
    assert crossings.deck_scales("start_scales rscale 1.2 cscale 0.8\n", "startup") == (1.2, 0.8)


@pytest.mark.parametrize("log", ["", "ring_scales rscale 0.8\n", "ring_scales rscale x cscale 0.8\n",
                                 "start_scales rscale 0.8 cscale 0.8\n", LOG + LOG])
def test_deck_scales_fail_on_a_missing_or_garbled_line(log):
    with pytest.raises(crossings.CrossingError):
        crossings.deck_scales(log, "ring")


def test_scale_check_passes_the_crossing_values():
    assert crossings.scale_check([LOG, LOG], "ring", ["temp=-40", "rscale=0.8", "cscale=0.8"]) == \
        "deck ran with rscale 0.8 and cscale 0.8"
    assert crossings.scale_check([LOG], "ring", ["temp=-40"]) == "deck ran with rscale 0.8 and cscale 0.8"


@pytest.mark.parametrize("moved", [["rscale=1.2", "cscale=0.8"], ["rscale=0.8", "cscale=1.2"]])
def test_scale_check_fails_on_a_scale_that_did_not_reach_the_deck(moved):
    with pytest.raises(crossings.CrossingError):
        crossings.scale_check([LOG], "ring", moved)


def test_scale_check_fails_without_logs_or_with_runs_that_differ():
    with pytest.raises(crossings.CrossingError):
        crossings.scale_check([], "ring", ["rscale=0.8"])
    with pytest.raises(crossings.CrossingError):
        crossings.scale_check([LOG, LOG.replace("cscale 0.8", "cscale 1.2")], "ring", ["rscale=0.8"])


def test_literal_escapes_only_underscores_that_end_a_word():
    assert crossings.literal("spec/bias/ss_temp_-40.0/run.log") == "spec/bias/ss_temp\\_-40.0/run.log"
    assert crossings.literal("ss_ccm_1 at end_") == "ss_ccm_1 at end\\_"
    assert crossings.literal("no underscore") == "no underscore"


STOPPED = ('1 of 1 runs gave no value: at ss temp=-40.0, ngspice: doAnalyses: TRAN:  Timestep too small; '
           'time = 5.02475e-09, timestep = 1.2375e-23: trouble with node "xstep.pdb", tran simulation(s) aborted '
           'and 1 more')


def test_plain_words_the_solver_stop_with_its_time_and_node():
    text = crossings.plain(STOPPED)
    assert "Timestep" not in text and "doAnalyses" not in text
    assert "the transient stopped on a time step too small at 5.02475e-09 s, node xstep.pdb and 1 more" in text
    assert crossings.plain("stopped: Timestep too small") == "stopped: time step too small"
    assert crossings.plain("2.97 GHz (at most 4.1)") == "2.97 GHz (at most 4.1)"


def test_table_carries_no_verbatim_stop_message():
    text = crossings.table([(crossings.CROSSINGS[0], "bias", [("bias_settle", "not measured", STOPPED)])], "a run")
    assert "Timestep too small" not in text and "time step too small at 5.02475e-09 s" in text
