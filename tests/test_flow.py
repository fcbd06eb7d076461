import json
from pathlib import Path

import pytest

from flow_reports import (ReportError, count_drc_records, count_report_lines, derate_pct, design_figures, parse_sta,
                          route_violations)

CASES = Path(__file__).resolve().parent / "cases" / "flow"
# The first three records of the detailed router's report on this block after a single pass
# (detailed_route -droute_end_iter 1 on the flow's 5_1_grt.odb).
THREE = CASES / "route_drc_three.rpt"

STA_TEXT = """[INFO ODB-0227] LEF file: sg13g2_tech.lef, created 19 layers, 70 vias
figure setup_slack_ns 1.1347
figure hold_slack_ns 0.383
figure slew_violations 0
figure capacitance_violations 2
figure fanout_violations 0
figure max_data_delay_derated_ns 1.05
figure max_data_delay_plain_ns 1.0
figure min_data_delay_derated_ns 0.19
figure min_data_delay_plain_ns 0.2
"""


def write_metrics(folder, drc, antenna):
    path = folder / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": drc,
                                "detailedroute__antenna__violating__nets": antenna}))
    return path


# ROUTE VIOLATIONS

def test_drc_records_counted():
    assert count_drc_records(THREE.read_text()) == 3
    assert count_drc_records("") == 0


def test_drc_record_cut_short_fails():
    lines = THREE.read_text().splitlines()
    with pytest.raises(ReportError):
        count_drc_records("\n".join(lines[:-1]))
    with pytest.raises(ReportError):
        count_drc_records("\n".join(lines[1:] + lines[:1]))


def test_route_violations_add_antenna_nets(tmp_path):
    assert route_violations(THREE, write_metrics(tmp_path, 3, 2)) == 5
    empty = tmp_path / "clean.rpt"
    empty.write_text("")
    assert route_violations(empty, write_metrics(tmp_path, 0, 0)) == 0


def test_route_report_and_metrics_must_agree(tmp_path):
    with pytest.raises(ReportError):
        route_violations(THREE, write_metrics(tmp_path, 0, 0))


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(ReportError):
        route_violations(tmp_path / "none.rpt", write_metrics(tmp_path, 0, 0))
    with pytest.raises(ReportError):
        route_violations(THREE, tmp_path / "none.json")


def test_metrics_without_the_count_fail(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 3}))
    with pytest.raises(ReportError):
        route_violations(THREE, path)
    path.write_text("{not json")
    with pytest.raises(ReportError):
        route_violations(THREE, path)


# TIMING

def test_sta_figures_read():
    figures = parse_sta(STA_TEXT)
    assert figures["setup_slack_ns"] == pytest.approx(1.1347)
    assert figures["hold_slack_ns"] == pytest.approx(0.383)
    assert figures["capacitance_violations"] == 2


def test_sta_figure_missing_fails():
    with pytest.raises(ReportError):
        parse_sta(STA_TEXT.replace("figure hold_slack_ns 0.383\n", ""))


def test_sta_figure_garbled_fails():
    with pytest.raises(ReportError):
        parse_sta(STA_TEXT.replace("hold_slack_ns 0.383", "hold_slack_ns INF"))
    with pytest.raises(ReportError):
        parse_sta(STA_TEXT.replace("hold_slack_ns 0.383", "hold_slack_ns 0.383 ns"))
    with pytest.raises(ReportError):
        parse_sta(STA_TEXT + "figure setup_slack_ns 2.0\n")


def test_untimed_design_fails():
    with pytest.raises(ReportError):
        parse_sta(STA_TEXT.replace("setup_slack_ns 1.1347", "setup_slack_ns 1e+30"))


def test_derate_known_answer():
    assert derate_pct(parse_sta(STA_TEXT)) == pytest.approx(5.0)
    doubled = STA_TEXT.replace("max_data_delay_derated_ns 1.05", "max_data_delay_derated_ns 1.10").replace(
        "min_data_delay_derated_ns 0.19", "min_data_delay_derated_ns 0.18")
    assert derate_pct(parse_sta(doubled)) == pytest.approx(10.0)


def test_derate_takes_the_smaller_side_in_either_order():
    late_small = STA_TEXT.replace("max_data_delay_derated_ns 1.05", "max_data_delay_derated_ns 1.03")
    early_small = STA_TEXT.replace("min_data_delay_derated_ns 0.19", "min_data_delay_derated_ns 0.194")
    assert derate_pct(parse_sta(late_small)) == pytest.approx(3.0)
    assert derate_pct(parse_sta(early_small)) == pytest.approx(3.0)


def test_derate_with_sides_swapped_is_negative():
    swapped = STA_TEXT.replace("max_data_delay_derated_ns 1.05", "max_data_delay_derated_ns 0.95")
    assert derate_pct(parse_sta(swapped)) == pytest.approx(-5.0)


def test_derate_without_delay_fails():
    with pytest.raises(ReportError):
        derate_pct(parse_sta(STA_TEXT.replace("min_data_delay_plain_ns 0.2", "min_data_delay_plain_ns 0")))


# CHECK REPORTS AND DESIGN

def test_check_report_lines(tmp_path):
    report = tmp_path / "check_setup.rpt"
    report.write_text("")
    assert count_report_lines(report) == 0
    report.write_text("Warning: There are 2 unconstrained endpoints.\n  a/D\n\n")
    assert count_report_lines(report) == 2
    with pytest.raises(ReportError):
        count_report_lines(tmp_path / "none.rpt")


def test_design_figures(tmp_path):
    metrics = {"finish__design__instance__count__stdcell": 952, "finish__design__instance__area__stdcell": 13598.9,
               "finish__design__core__area": 30881.1, "finish__design__die__area": 45456.4,
               "finish__flow__errors__count": 0, "finish__design__instance__count__class:fill_cell": 4927}
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(metrics))
    figures = design_figures(path)
    assert figures["cells"] == 952
    assert figures["die_area_um2"] == pytest.approx(45456.4)
    del metrics["finish__design__die__area"]
    path.write_text(json.dumps(metrics))
    with pytest.raises(ReportError):
        design_figures(path)
