import json

import pytest

from nerpipe import flow

POWER = """Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           1.800000e-05 4.000000e-07 2.000000e-08 1.842000e-05  55.1%
Combinational        4.000000e-06 4.000000e-06 4.000000e-08 8.040000e-06  24.1%
Clock                4.000000e-06 3.000000e-06 0.000000e+00 7.000000e-06  20.9%
------------------------------------------------------------------------
Total                2.600000e-05 7.400000e-06 6.000000e-08 3.346000e-05 100.0%
                            77.7%        22.1%         0.2%
"""

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

VIOLATION = """violation type: Short
\tsrcs: net:_012_ net:code[3]
\tbbox = ( 40.32, 60.48 ) - ( 40.52, 60.69 ) on Layer Metal2
violation type: Metal2.Spacing
\tsrcs: net:_040_ net:valid
\tbbox = ( 71.1, 20.1 ) - ( 71.3, 20.4 ) on Layer Metal2
"""


def corner_text(corner, setup, hold, area=4595.9, problems=0, liberty=None, power=POWER):
    return (f"corner {corner}\nliberty {liberty or LIBERTY[corner]}\n"
            f"setup_slack_ns {setup}\nhold_slack_ns {hold}\ndie_um 136.250 136.250\n"
            f"cell_area_um2 {area}\ncheck_setup {problems}\npower\n{power}")


def write_run(folder, slacks=None, drc="", counted=0):
    slacks = slacks or {"slow": (3.9451, 0.3800), "fast": (0.2500, 1.5000), "typ": (4.2980, 0.2035)}
    reports = folder / "orfs/reports" / flow.ORFS_PATH
    logs = folder / "orfs/logs" / flow.ORFS_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": counted}))
    for corner, (setup, hold) in slacks.items():
        (folder / f"{corner}.rpt").write_text(corner_text(corner, setup, hold))
    return folder


# Route violations
def test_empty_route_report_has_no_violations():
    assert flow.route_violations("") == 0


def test_route_report_counts_each_violation():
    assert flow.route_violations(VIOLATION) == 2


def test_garbled_route_report_fails():
    with pytest.raises(flow.ReportError):
        flow.route_violations("Number of violations = 0\n")
    with pytest.raises(flow.ReportError):
        flow.route_violations("\tsrcs: net:_012_\n")


def test_route_metric_reads_the_count():
    assert flow.route_metric('{"detailedroute__route__drc_errors": 3}') == 3
    with pytest.raises(flow.ReportError):
        flow.route_metric('{"detailedroute__route__wirelength": 3}')
    with pytest.raises(flow.ReportError):
        flow.route_metric("detailedroute__route__drc_errors 0")


# Slack and power of one corner
def test_worst_is_hold_when_hold_is_smaller():
    report = flow.corner_report(corner_text("slow", 3.9451, 0.3800), "slow")
    assert flow.worst_slack(report) == pytest.approx(0.3800)


def test_worst_is_setup_when_setup_is_smaller():
    report = flow.corner_report(corner_text("fast", 0.2500, 1.5000), "fast")
    assert flow.worst_slack(report) == pytest.approx(0.2500)


def test_negative_slack_keeps_its_sign():
    report = flow.corner_report(corner_text("fast", 2.0, -0.1200), "fast")
    assert flow.worst_slack(report) == pytest.approx(-0.1200)


def test_power_total_in_watts():
    assert flow.power_watts("power\n" + POWER) == pytest.approx(3.346e-05, rel=1e-6)


def test_power_row_that_does_not_add_up_fails():
    with pytest.raises(flow.ReportError):
        flow.power_watts("power\n" + POWER.replace("3.346000e-05 100.0%", "6.692000e-05 100.0%"))


@pytest.mark.parametrize("text", [
    corner_text("slow", "abc", 0.38),
    corner_text("slow", "nan", 0.38),
    corner_text("slow", 1e30, 0.38),
    corner_text("slow", 3.9, 0.38, problems=2),
    corner_text("slow", 3.9, 0.38, liberty=LIBERTY["fast"]),
    corner_text("fast", 3.9, 0.38),
    corner_text("slow", 3.9, 0.38, power=""),
    corner_text("slow", 3.9, 0.38).replace("hold_slack_ns 0.38\n", ""),
])
def test_garbled_corner_report_fails(text):
    with pytest.raises(flow.ReportError):
        flow.corner_report(text, "slow")


# Whole run
def test_figures_of_a_run(tmp_path):
    result = flow.figures(write_run(tmp_path))
    assert result["route_violations"] == 0
    assert result["slack_slow_ns"] == pytest.approx(0.3800)
    assert result["slack_fast_ns"] == pytest.approx(0.2500)
    assert result["power_mw"] == pytest.approx(0.03346, rel=1e-6)
    assert result["area_um2"] == pytest.approx(4595.9)
    assert result["die_width_um"] == pytest.approx(136.25)


def test_violations_are_counted(tmp_path):
    assert flow.figures(write_run(tmp_path, drc=VIOLATION, counted=2))["route_violations"] == 2


def test_report_and_router_that_disagree_fail(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.figures(write_run(tmp_path, drc=VIOLATION, counted=0))


def test_missing_corner_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "fast.rpt").unlink()
    assert flow.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_route_report_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "orfs/reports" / flow.ORFS_PATH / "5_route_drc.rpt").unlink()
    with pytest.raises(flow.ReportError):
        flow.figures(tmp_path)


def test_printed_figures(tmp_path, capsys):
    assert flow.main([str(write_run(tmp_path))]) == 0
    printed = capsys.readouterr().out
    assert "route_violations = 0\n" in printed
    assert "slack_slow_ns = 0.3800\n" in printed
    assert "slack_fast_ns = 0.2500\n" in printed
    assert "power_mw = 0.0335\n" in printed
