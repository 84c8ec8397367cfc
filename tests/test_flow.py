import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# KNOWN REPORTS

def test_known_reports():
    assert flow.route_violations(CASE / "5_2_route.json") == 3
    assert flow.corner_slacks(CASE / "6_finish_corners.rpt") == {"slow": 0.0723, "fast": 0.1049}
    assert flow.derate_pct(CASE / "6_final.sdc") == 5


# WORST SLACK

@pytest.mark.parametrize("order", [("setup", "hold"), ("hold", "setup")])
def test_worse_check_wins_either_order(tmp_path, order):
    lines = [f"slow {order[0]} -0.25", f"slow {order[1]} 0.4", "fast setup 0.3", "fast hold 0.2"]
    report = write(tmp_path, "corners.rpt", "\n".join(lines) + "\n")
    assert flow.corner_slacks(report) == {"slow": -0.25, "fast": 0.2}


def test_smaller_derate_side_is_taken(tmp_path):
    sdc = write(tmp_path, "final.sdc", "set_timing_derate -early 0.9700\nset_timing_derate -late 1.0500\n")
    assert flow.derate_pct(sdc) == 3


# MISSING OR GARBLED REPORTS

def test_missing_reports_fail(tmp_path):
    with pytest.raises(OSError):
        flow.route_violations(tmp_path / "5_2_route.json")
    with pytest.raises(OSError):
        flow.corner_slacks(tmp_path / "6_finish_corners.rpt")
    with pytest.raises(OSError):
        flow.derate_pct(tmp_path / "6_final.sdc")


@pytest.mark.parametrize("text", [
    "slow setup 0.1\nslow hold 0.2\nfast setup 0.3\n",
    "slow setup 0.1\nslow hold 0.2\nfast setup 0.3\nfast hold nan\n",
    "",
])
def test_garbled_slack_report_fails(tmp_path, text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(write(tmp_path, "corners.rpt", text))


def test_garbled_metrics_fail(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.route_violations(write(tmp_path, "route.json", '{"detailedroute__route__wirelength": 10}'))
    with pytest.raises(ValueError):
        flow.route_violations(write(tmp_path, "cut.json", '{"detailedroute__route__drc_errors": '))


def test_one_sided_derate_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.derate_pct(write(tmp_path, "final.sdc", "set_timing_derate -late 1.0500\n"))


def test_failed_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "FLOW_HOME", tmp_path / "missing")
    with pytest.raises(flow.FlowError):
        flow.run_flow(tmp_path)
