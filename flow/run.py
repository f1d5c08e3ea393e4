import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGE = "sky130hd/yerva_cal/base"
CORNERS = ("slow", "fast")
THREADS = 2


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def metric(path, name):
    metrics = json.loads(read(path))
    if name not in metrics:
        raise ReportError(f"{path} has no {name}")
    return metrics[name]


def corner_slack(reports, logs, corner):
    path = reports / "6_corner_slack.rpt"
    found = {}
    for line in read(path).splitlines():
        fields = line.split()
        if len(fields) < 3 or fields[0] not in CORNERS or fields[1] not in ("setup", "hold"):
            raise ReportError(f"{path}: unexpected line '{line}'")
        found[fields[0], fields[1]] = float(fields[2])
    if len(found) != 2 * len(CORNERS):
        raise ReportError(f"{path} does not give setup and hold at both corners")

    # Cross-check against the flow's own worst slack over both corners.
    final = logs / "6_report.json"
    for check in ("setup", "hold"):
        overall = metric(final, f"finish__timing__{check}__ws")
        worst = min(found[name, check] for name in CORNERS)
        if abs(worst - overall) > 1e-3:
            raise ReportError(f"{check} slack {worst} at the worst corner against {overall} in {final}")
    return min(found[corner, "setup"], found[corner, "hold"])


def violations(reports, logs):
    route = logs / "5_2_route.json"
    drc = metric(route, "detailedroute__route__drc_errors")
    listed = len(re.findall(r"^violation type:", read(reports / "5_route_drc.rpt"), re.M))
    if listed != drc:
        raise ReportError(f"5_route_drc.rpt lists {listed} violations against {drc} in {route}")
    antenna = metric(route, "detailedroute__antenna__violating__pins")

    # Electrical rule counts of the final report, with extracted parasitics
    finish = read(reports / "6_finish.rpt")
    electrical = 0
    for rule in ("slew", "fanout", "cap"):
        match = re.search(rf"^max {rule} violation count (\d+)$", finish, re.M)
        if not match:
            raise ReportError(f"6_finish.rpt has no max {rule} violation count")
        electrical += int(match.group(1))
    return drc + antenna + electrical


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("FLOW_HOME is not set")

    # Every run starts empty, because make would otherwise keep the last run's results.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={THREADS}", "finish"]
    start = time.monotonic()
    with open(WORK / "flow.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    elapsed = time.monotonic() - start
    if result.returncode:
        print((WORK / "flow.log").read_text()[-3000:], file=sys.stderr)
        sys.exit(f"the flow failed with exit code {result.returncode}, see {WORK / 'flow.log'}")
    if not (WORK / "results" / STAGE / "6_final.gds").is_file():
        sys.exit("the flow wrote no 6_final.gds")

    reports = WORK / "reports" / STAGE
    logs = WORK / "logs" / STAGE
    measures = [(f"slack_{corner}_ns", corner_slack, (reports, logs, corner)) for corner in CORNERS]
    measures.append(("violations", violations, (reports, logs)))

    failed = False
    for name, measure, arguments in measures:
        try:
            value = measure(*arguments)
        except (ReportError, ValueError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{name} = {value:g}")
    print(f"flow wall time {elapsed:.0f} s, reports in {reports.relative_to(ROOT)}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
