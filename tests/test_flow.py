# ------------------------------------------------------------------------------------------------------------
# test_flow.py  Known answers for the flow bench's report readers
# ------------------------------------------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from benches import flow

# flow_slow_hold.json and flow_final.sdc are cut down from the reports of a routed run of flow/flow.sh.
CASES = Path(__file__).resolve().parent / "cases"


# ============================================================================================================
# Slack
# ============================================================================================================
def test_slack_of_a_routed_report():
    assert flow.read_slack(CASES / "flow_slow_hold.json", "hold") == pytest.approx(0.06368)


def test_negative_slack_reads_negative():
    assert flow.read_slack(CASES / "flow_setup_negative.json", "setup") == pytest.approx(-0.125)


def test_worst_slack_in_both_orders(tmp_path):
    report = json.loads((CASES / "flow_setup_negative.json").read_text())
    report["checks"].reverse()
    path = tmp_path / "reversed.json"
    path.write_text(json.dumps(report))
    assert flow.read_slack(path, "setup") == pytest.approx(-0.125)


@pytest.mark.parametrize("text", [
    "",
    '{"checks": [{"path_type": "max", "slack": 1e-10}',
    '{"checks": []}',
    '{"checks": [{"path_type": "max"}]}',
    '{"checks": [{"path_type": "max", "slack": "1e-10"}]}',
    '{"checks": [{"path_type": "min", "slack": 1e-10}]}',
    '{"paths": [{"path_type": "max", "slack": 1e-10}]}',
])
def test_garbled_timing_report_fails(tmp_path, text):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(flow.FlowError):
        flow.read_slack(path, "setup")


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_slack(tmp_path / "none.json", "setup")


# ============================================================================================================
# Routing
# ============================================================================================================
def metrics(tmp_path, count):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": count}))
    return path


def test_violations_agree_with_the_drc_report(tmp_path):
    assert flow.read_violations(metrics(tmp_path, 2), CASES / "flow_route_drc.rpt") == 2


def test_clean_route_reads_zero(tmp_path):
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("")
    assert flow.read_violations(metrics(tmp_path, 0), drc) == 0


@pytest.mark.parametrize("count", [0, 3, -1, "2", None, 2.0])
def test_violation_counts_that_disagree_or_are_garbled_fail(tmp_path, count):
    with pytest.raises(flow.FlowError):
        flow.read_violations(metrics(tmp_path, count), CASES / "flow_route_drc.rpt")


def test_missing_route_reports_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_violations(tmp_path / "none.json", CASES / "flow_route_drc.rpt")
    with pytest.raises(flow.FlowError):
        flow.read_violations(metrics(tmp_path, 0), tmp_path / "none.rpt")


# ============================================================================================================
# Derate
# ============================================================================================================
def sdc(tmp_path, derates):
    text = (CASES / "flow_final.sdc").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("set_timing_derate"))
    path = tmp_path / "6_final.sdc"
    path.write_text(text + "\n" + "\n".join(derates) + "\n")
    return path


def test_derate_of_the_final_sdc():
    assert flow.read_derate(CASES / "flow_final.sdc") == pytest.approx(5.0)


@pytest.mark.parametrize("derates, expected", [
    (["set_timing_derate -early 0.9700", "set_timing_derate -late 1.0500"], 3.0),
    (["set_timing_derate -late 1.0500", "set_timing_derate -early 0.9700"], 3.0),
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0800"], 5.0),
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500",
      "set_timing_derate -net_delay -late 1.0200"], 2.0),
    (["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500",
      "set_timing_derate -cell_check -late 1.0100"], 5.0),
    (["set_timing_derate -early 1.0200", "set_timing_derate -late 1.0500"], -2.0),
])
def test_least_derate_is_taken(tmp_path, derates, expected):
    assert flow.read_derate(sdc(tmp_path, derates)) == pytest.approx(expected)


@pytest.mark.parametrize("derates", [
    [],
    ["set_timing_derate -late 1.0500"],
    ["set_timing_derate -early 0.9500", "set_timing_derate -cell_delay -late 1.0500"],
    ["set_timing_derate -early 0.9500", "set_timing_derate -late"],
    ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.05x"],
    ["set_timing_derate -early -late 1.0500"],
])
def test_missing_or_garbled_derate_fails(tmp_path, derates):
    with pytest.raises(flow.FlowError):
        flow.read_derate(sdc(tmp_path, derates))


def test_missing_sdc_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_derate(tmp_path / "none.sdc")


# ============================================================================================================
# Whole run
# ============================================================================================================
def test_figures_of_a_run(tmp_path):
    design = flow.DESIGN
    for folder, name, source in [
        ("reports", "6_slow_hold.json", "flow_slow_hold.json"),
        ("reports", "6_fast_hold.json", "flow_slow_hold.json"),
        ("reports", "6_slow_setup.json", "flow_setup_negative.json"),
        ("reports", "6_fast_setup.json", "flow_setup_negative.json"),
        ("reports", "5_route_drc.rpt", "flow_route_drc.rpt"),
        ("results", "6_final.sdc", "flow_final.sdc"),
    ]:
        (tmp_path / folder / design).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, tmp_path / folder / design / name)
    (tmp_path / "logs" / design).mkdir(parents=True)
    metrics(tmp_path / "logs" / design, 2)
    figures = flow.read_figures(tmp_path)
    assert figures == pytest.approx({
        "setup_slack_slow_ns": -0.125, "hold_slack_slow_ns": 0.06368,
        "setup_slack_fast_ns": -0.125, "hold_slack_fast_ns": 0.06368,
        "route_violations": 2, "derate_pct": 5.0})
    (tmp_path / "reports" / design / "6_fast_hold.json").unlink()
    with pytest.raises(flow.FlowError):
        flow.read_figures(tmp_path)
