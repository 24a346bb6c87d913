import json
import shutil
from pathlib import Path

import pytest

from apftools.flowmetrics import FlowReportError, corners_loaded, flow_figures, read_metrics

CASE = Path(__file__).parent / "cases" / "flow"


@pytest.fixture
def logs(tmp_path):
    folder = tmp_path / "base"
    shutil.copytree(CASE, folder)
    return folder


def rewrite(path: Path, **changes):
    metrics = json.loads(path.read_text())
    for key, value in changes.items():
        if value is None:
            metrics.pop(key)
        else:
            metrics[key] = value
    path.write_text(json.dumps(metrics))


# KNOWN ANSWERS

def test_case_figures():
    figures = flow_figures(CASE)
    assert figures == {"setup_slack_ns": 13.3622, "hold_slack_ns": -0.0421, "route_violations": 3}


def test_negative_slack_keeps_its_sign(logs):
    rewrite(logs / "6_report.json", finish__timing__setup__ws=-1.25)
    assert flow_figures(logs)["setup_slack_ns"] == -1.25


def test_final_count_not_an_iteration(logs):
    rewrite(logs / "5_2_route.json", detailedroute__route__drc_errors=0)
    assert flow_figures(logs)["route_violations"] == 0


def test_corners_loaded():
    assert corners_loaded((CASE / "6_report.log").read_text()) == {"slow", "fast"}


# BAD INPUT

def test_missing_corner(logs):
    text = (logs / "6_report.log").read_text().replace("-corner fast", "-corner typical")
    (logs / "6_report.log").write_text(text)
    with pytest.raises(FlowReportError, match="fast"):
        flow_figures(logs)


def test_missing_file(logs):
    (logs / "5_2_route.json").unlink()
    with pytest.raises(FlowReportError, match="cannot open"):
        flow_figures(logs)


def test_truncated_json(logs):
    text = (logs / "6_report.json").read_text()
    (logs / "6_report.json").write_text(text[: len(text) // 2])
    with pytest.raises(FlowReportError, match="not valid JSON"):
        read_metrics(logs / "6_report.json")


def test_missing_metric(logs):
    rewrite(logs / "6_report.json", finish__timing__hold__ws=None)
    with pytest.raises(FlowReportError, match="hold__ws"):
        flow_figures(logs)


@pytest.mark.parametrize("value", ["N/A", None, float("inf"), True])
def test_metric_not_a_number(logs, value):
    metrics = json.loads((logs / "6_report.json").read_text())
    metrics["finish__timing__setup__ws"] = value
    (logs / "6_report.json").write_text(json.dumps(metrics).replace("Infinity", "1e999"))
    with pytest.raises(FlowReportError, match="setup__ws"):
        flow_figures(logs)


@pytest.mark.parametrize("value", [-1, 2.5])
def test_violations_not_a_count(logs, value):
    rewrite(logs / "5_2_route.json", detailedroute__route__drc_errors=value)
    with pytest.raises(FlowReportError, match="not a count"):
        flow_figures(logs)


def test_not_an_object(logs):
    (logs / "6_report.json").write_text("[1, 2]")
    with pytest.raises(FlowReportError, match="object"):
        flow_figures(logs)
