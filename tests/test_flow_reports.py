import importlib.util
import json
import pathlib
import shutil

import pytest

PATH = pathlib.Path(__file__).resolve().parent.parent / "flow" / "run.py"
SPEC = importlib.util.spec_from_file_location("flow_run", PATH)
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)

CASES = pathlib.Path(__file__).parent / "cases" / "flow_reports"

DRC_ENTRY = """violation type: Short
\tsrcs: net:_12_ net:_31_
\tbbox = ( 20.1, 14.2 ) - ( 20.3, 14.4 ) on Layer met1
"""


@pytest.fixture
def run(tmp_path):
    shutil.copytree(CASES, tmp_path, dirs_exist_ok=True)
    return tmp_path / "reports", tmp_path / "logs"


def edit_json(path, **values):
    data = json.loads(path.read_text())
    data.update(values)
    path.write_text(json.dumps(data))


# CLEAN RUN

def test_clean_run_gives_each_corner_and_no_violations(run):
    reports, logs = run
    assert flow_run.corner_slack(reports, logs, "slow") == pytest.approx(0.6310)
    assert flow_run.corner_slack(reports, logs, "fast") == pytest.approx(0.1568)
    assert flow_run.violations(reports, logs) == 0


# SLACK

def test_missing_corner_line_raises(run):
    reports, logs = run
    path = reports / "6_corner_slack.rpt"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if "fast hold" not in line))
    with pytest.raises(flow_run.ReportError, match="both corners"):
        flow_run.corner_slack(reports, logs, "slow")


def test_garbled_slack_raises(run):
    reports, logs = run
    path = reports / "6_corner_slack.rpt"
    path.write_text(path.read_text().replace("0.1568", "n/a"))
    with pytest.raises(ValueError):
        flow_run.corner_slack(reports, logs, "fast")


def test_slack_that_disagrees_with_the_final_report_raises(run):
    reports, logs = run
    edit_json(logs / "6_report.json", finish__timing__hold__ws=-0.05)
    with pytest.raises(flow_run.ReportError, match="hold slack"):
        flow_run.corner_slack(reports, logs, "fast")


def test_missing_final_metric_raises(run):
    reports, logs = run
    path = logs / "6_report.json"
    data = json.loads(path.read_text())
    del data["finish__timing__setup__ws"]
    path.write_text(json.dumps(data))
    with pytest.raises(flow_run.ReportError, match="finish__timing__setup__ws"):
        flow_run.corner_slack(reports, logs, "slow")


# VIOLATIONS

def test_drc_antenna_and_slew_add_up(run):
    reports, logs = run
    (reports / "5_route_drc.rpt").write_text(DRC_ENTRY * 2)
    edit_json(logs / "5_2_route.json", detailedroute__route__drc_errors=2,
              detailedroute__antenna__violating__pins=1)
    path = reports / "6_finish.rpt"
    path.write_text(path.read_text().replace("max slew violation count 0", "max slew violation count 3"))
    assert flow_run.violations(reports, logs) == 6


def test_drc_report_that_disagrees_with_the_router_raises(run):
    reports, logs = run
    (reports / "5_route_drc.rpt").write_text(DRC_ENTRY)
    with pytest.raises(flow_run.ReportError, match="lists 1"):
        flow_run.violations(reports, logs)


def test_missing_drc_report_raises(run):
    reports, logs = run
    (reports / "5_route_drc.rpt").unlink()
    with pytest.raises(flow_run.ReportError, match="missing"):
        flow_run.violations(reports, logs)


def test_missing_fanout_count_raises(run):
    reports, logs = run
    path = reports / "6_finish.rpt"
    path.write_text(path.read_text().replace("max fanout violation count 0", ""))
    with pytest.raises(flow_run.ReportError, match="fanout"):
        flow_run.violations(reports, logs)
