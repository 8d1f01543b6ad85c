"""Stock OpenROAD flow of the sequencer on sky130hd: runs flow/run.sh, counts what the flow reports and times the
routed block with one Liberty corner loaded at a time."""

import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.spice_io import SimulationError, run_command  # noqa: E402

WORK = ROOT / "build" / "flow"
PART = ("sky130hd", "regfold_logic", "base")
LIBERTY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
RULES = "$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

# slow with maximum RC, fast with minimum RC
CORNERS = {"slow": ("ss_100C_1v60", "max"), "fast": ("ff_n40C_1v95", "min")}

DRV_METRICS = ["finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
               "finish__timing__drv__max_fanout"]

ROUTE_DRC_LINE = re.compile(r"^(violation type: .+|\tsrcs: .*|\tbbox = .+)$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")


def count_route_drc(text):
    """Violations in the detailed router's DRC report; an empty report is a clean route."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if not ROUTE_DRC_LINE.match(line):
            raise SimulationError(f"route DRC report line {number} not understood: {line!r}")
        if line.startswith("violation type:"):
            count += 1
    return count


def count_antenna_nets(log_text, report_text):
    """Antenna nets of the router's last check, which must agree with its report file."""
    if "Complete detail routing" not in log_text:
        raise SimulationError("the route log does not reach the end of detailed routing")
    found = ANTENNA_NETS.findall(log_text)
    if not found:
        raise SimulationError("the route log holds no antenna check")
    count = int(found[-1])
    if (count == 0) != (not report_text.strip()):
        raise SimulationError(f"antenna report and route log disagree ({count} nets in the log)")
    return count


def count_klayout_drc(text):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise SimulationError(f"KLayout DRC report is not readable: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise SimulationError("KLayout DRC report has no item list")
    return sum(1 for item in items if item.tag == "item")


def count_drv(metrics):
    """The flow's final slew, capacitance and fanout violation counts."""
    total = 0
    for name in DRV_METRICS:
        value = metrics.get(name)
        numeric = isinstance(value, (int, float)) and not isinstance(value, bool)
        if not numeric or value != int(value) or value < 0:
            raise SimulationError(f"flow metric {name} missing or not a count: {value!r}")
        total += int(value)
    return total


def read_path_slacks(text):
    """Worst setup (max) and hold (min) slack in a report_checks text, in ns."""
    worst = {}
    path_type = None
    for number, line in enumerate(text.splitlines(), 1):
        match = PATH_TYPE.match(line)
        if match:
            if path_type is not None:
                raise SimulationError(f"line {number}: path without a slack")
            path_type = match.group(1)
            continue
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match or path_type is None:
            raise SimulationError(f"line {number}: slack line not understood: {line!r}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise SimulationError(f"line {number}: slack {value} is marked {match.group(2)}")
        worst[path_type] = min(value, worst.get(path_type, math.inf))
        path_type = None
    if path_type is not None:
        raise SimulationError("report ends inside a path")
    missing = [name for name in ("max", "min") if name not in worst]
    if missing:
        raise SimulationError("no timed path of type " + " or ".join(missing))
    return {"setup": worst["max"], "hold": worst["min"]}


def worst_slack(slacks):
    return min(slacks["setup"], slacks["hold"])


def check_setup_issues(text):
    """Lines that check_setup printed between the markers of corner_slack.tcl."""
    begin, end = "check_setup begin", "check_setup end"
    if begin not in text or end not in text:
        raise SimulationError("timing log has no check_setup section")
    section = text.split(begin, 1)[1].split(end, 1)[0]
    return [line for line in section.splitlines() if line.strip()]


def read_text(path):
    if not path.is_file():
        raise SimulationError(f"missing report {path}")
    return path.read_text(errors="replace")


def expand(template, *values):
    path = Path(os.path.expandvars(template.format(*values)))
    if not path.is_file():
        raise SimulationError(f"missing file {path}")
    return path


def run_flow():
    log = WORK / "run.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        with log.open("w") as output:
            result = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=3600)
    except (OSError, subprocess.SubprocessError) as error:
        raise SimulationError(f"flow did not run: {error}") from None
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise SimulationError(f"flow/run.sh exited with {result.returncode}, see {log}\n{tail}")


def count_violations():
    logs = WORK.joinpath("logs", *PART)
    reports = WORK.joinpath("reports", *PART)
    route = count_route_drc(read_text(reports / "5_route_drc.rpt"))
    antenna = count_antenna_nets(read_text(logs / "5_2_route.log"), read_text(reports / "drt_antennas.log"))
    klayout = count_klayout_drc(read_text(reports / "6_drc.lyrdb"))
    try:
        metrics = json.loads(read_text(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise SimulationError(f"flow metrics not readable: {error}") from None
    drv = count_drv(metrics)
    print(f"route DRC {route}, antenna nets {antenna}, KLayout DRC {klayout}, slew/cap/fanout {drv}")
    return route + antenna + klayout + drv


def corner_slack(corner):
    liberty, rc = CORNERS[corner]
    folder = WORK / "sta" / corner
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ,
                       CORNER_LIBERTY=str(expand(LIBERTY, liberty)),
                       CORNER_RULES=str(expand(RULES, rc)),
                       CORNER_SPEF=str(folder / "final.spef"),
                       FLOW_ODB=str(WORK.joinpath("results", *PART, "6_final.odb")),
                       FLOW_SDC=str(ROOT / "flow" / "constraint.sdc"))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "2",
               str(ROOT / "flow" / "corner_slack.tcl")]
    try:
        result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True,
                                timeout=1200)
    except (OSError, subprocess.SubprocessError) as error:
        raise SimulationError(f"openroad did not run at the {corner} corner: {error}") from None
    text = result.stdout + result.stderr
    (folder / "timing.log").write_text(text)
    if result.returncode != 0 or "[ERROR" in text:
        raise SimulationError(f"openroad failed at the {corner} corner, see {folder / 'timing.log'}")
    issues = check_setup_issues(text)
    if issues:
        raise SimulationError(f"check_setup at the {corner} corner: " + "; ".join(issues[:5]))
    slacks = read_path_slacks(text)
    print(f"{corner}: setup {slacks['setup']:.4f} ns, hold {slacks['hold']:.4f} ns")
    return worst_slack(slacks)


def main():
    run_flow()
    violations = count_violations()
    slow = corner_slack("slow")
    fast = corner_slack("fast")
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")


if __name__ == "__main__":
    run_command(main)
