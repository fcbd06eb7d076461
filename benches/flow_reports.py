import json
import math
import re
from pathlib import Path

STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "slew_violations", "capacitance_violations", "fanout_violations",
               "max_data_delay_derated_ns", "max_data_delay_plain_ns", "min_data_delay_derated_ns",
               "min_data_delay_plain_ns")
DESIGN_METRICS = {"cells": "finish__design__instance__count__stdcell",
                  "cell_area_um2": "finish__design__instance__area__stdcell",
                  "core_area_um2": "finish__design__core__area",
                  "die_area_um2": "finish__design__die__area",
                  "flow_errors": "finish__flow__errors__count"}
DRC_RECORD = (re.compile(r"violation type: \S.*"), re.compile(r"\tsrcs: .*"),
              re.compile(r"\tbbox = \(.*\) - \(.*\) on Layer \S+"))
FIGURE_LINE = re.compile(r"figure (\w+) (\S+)$")


class ReportError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def read_metrics(path, keys):
    """The named entries of one stage's metrics file, each required."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from error
    missing = [key for key in keys if key not in metrics]
    if missing:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    return {key: metrics[key] for key in keys}


def count_drc_records(text, source="the route DRC report"):
    """Violations in the detailed router's DRC report, three lines each; an empty report has none."""
    lines = text.splitlines()
    if len(lines) % 3:
        raise ReportError(f"{source} has {len(lines)} lines, not whole three-line records")
    for index, line in enumerate(lines):
        if not DRC_RECORD[index % 3].fullmatch(line):
            raise ReportError(f"{source} line {index + 1} is not understood: {line!r}")
    return len(lines) // 3


def route_violations(drc_report, route_metrics):
    """Routing DRC violations and antenna-violating nets of the routed block.

    The report and the router's metrics must agree on the DRC count."""
    records = count_drc_records(read_text(drc_report), str(drc_report))
    metrics = read_metrics(route_metrics, ("detailedroute__route__drc_errors",
                                           "detailedroute__antenna__violating__nets"))
    if records != metrics["detailedroute__route__drc_errors"]:
        raise ReportError(f"{drc_report} lists {records} violations and {route_metrics} counts "
                          f"{metrics['detailedroute__route__drc_errors']}")
    return records + metrics["detailedroute__antenna__violating__nets"]


def parse_sta(text):
    """The 'figure NAME VALUE' lines of flow/sta.tcl; each expected figure once, finite."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("figure"):
            continue
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            raise ReportError(f"timing line not understood: {line!r}")
        name, value = match.groups()
        if name in figures:
            raise ReportError(f"timing figure {name} printed twice")
        try:
            figures[name] = float(value)
        except ValueError as error:
            raise ReportError(f"timing figure {name} is not a number: {value!r}") from error
        if not math.isfinite(figures[name]) or abs(figures[name]) > 1e3:
            raise ReportError(f"timing figure {name} = {value} means that nothing was timed")
    missing = [name for name in STA_FIGURES if name not in figures]
    if missing:
        raise ReportError(f"timing figures missing: {', '.join(missing)}")
    return figures


def derate_pct(figures):
    """The derate that the constraints apply: late growth and early shrink of the worst paths' data delays,
    whichever is smaller."""
    for name in ("max_data_delay_plain_ns", "min_data_delay_plain_ns"):
        if figures[name] <= 0:
            raise ReportError(f"{name} = {figures[name]} leaves no delay to derate")
    late = 100 * (figures["max_data_delay_derated_ns"] / figures["max_data_delay_plain_ns"] - 1)
    early = 100 * (1 - figures["min_data_delay_derated_ns"] / figures["min_data_delay_plain_ns"])
    return min(late, early)


def count_report_lines(path):
    """Lines that a check report holds; an empty report is a clean check."""
    return sum(1 for line in read_text(path).splitlines() if line.strip())


def design_figures(final_metrics):
    """Cell count and areas of the routed block, fill cells left out."""
    metrics = read_metrics(final_metrics, DESIGN_METRICS.values())
    return {name: metrics[key] for name, key in DESIGN_METRICS.items()}
