from __future__ import annotations

import json
import math
import re
from pathlib import Path

SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY = "finish__timing__hold__ws"
ROUTE_KEY = "detailedroute__route__drc_errors"
CORNERS = ("slow", "fast")


class FlowReportError(ValueError):
    """A flow report or metrics file that is missing, truncated or garbled."""


def read_metrics(path: str | Path) -> dict:
    """The metrics that one stage of the flow wrote as JSON."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowReportError(f"{path}: cannot open ({error.strerror})") from None
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not valid JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: expected a JSON object of metrics")
    return metrics


def metric(metrics: dict, key: str, source: str) -> float:
    if key not in metrics:
        raise FlowReportError(f"{source}: no metric '{key}'")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{source}: metric '{key}' is {value!r}, not a finite number")
    return float(value)


def corners_loaded(log_text: str) -> set[str]:
    """Corners for which the report stage read a Liberty file."""
    return set(re.findall(r"^read_liberty -corner (\S+) ", log_text, flags=re.MULTILINE))


def flow_figures(log_dir: str | Path, corners=CORNERS) -> dict[str, float]:
    """Setup and hold slack after routing, worst over the corners, and routing violations."""
    log_dir = Path(log_dir)
    report_log = log_dir / "6_report.log"
    try:
        loaded = corners_loaded(report_log.read_text())
    except OSError as error:
        raise FlowReportError(f"{report_log}: cannot open ({error.strerror})") from None
    missing = [corner for corner in corners if corner not in loaded]
    if missing:
        raise FlowReportError(
            f"{report_log}: no Liberty read for corner {', '.join(missing)}, "
            "so the slack would not cover it")

    final = read_metrics(log_dir / "6_report.json")
    route = read_metrics(log_dir / "5_2_route.json")
    violations = metric(route, ROUTE_KEY, str(log_dir / "5_2_route.json"))
    if violations < 0 or violations != int(violations):
        raise FlowReportError(f"{log_dir / '5_2_route.json'}: violation count {violations} is not a count")
    return {
        "setup_slack_ns": metric(final, SETUP_KEY, str(log_dir / "6_report.json")),
        "hold_slack_ns": metric(final, HOLD_KEY, str(log_dir / "6_report.json")),
        "route_violations": int(violations),
    }
