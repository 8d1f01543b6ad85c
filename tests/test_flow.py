import importlib.util
import json
from pathlib import Path

import pytest

from model.spice_io import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

specification = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def paths(text):
    blocks = text.split("Startpoint:")[1:]
    return ["Startpoint:" + block for block in blocks]


# slack
def test_known_slack_of_a_real_report():
    slacks = flow.read_path_slacks(case("flow_checks_slow.txt"))
    assert slacks == {"setup": pytest.approx(3121.9634), "hold": pytest.approx(0.4567)}
    assert flow.worst_slack(slacks) == pytest.approx(0.4567)


def test_worst_path_of_each_type_in_both_orders():
    blocks = paths(case("flow_checks_violated.txt"))
    for text in ("".join(blocks), "".join(reversed(blocks))):
        slacks = flow.read_path_slacks(text)
        assert slacks["setup"] == pytest.approx(3.25)
        assert slacks["hold"] == pytest.approx(-0.0312)


def test_worst_of_setup_and_hold_in_both_orders():
    assert flow.worst_slack({"setup": 2.0, "hold": 0.5}) == 0.5
    assert flow.worst_slack({"setup": 0.5, "hold": 2.0}) == 0.5
    assert flow.worst_slack({"setup": 3.25, "hold": -0.0312}) == -0.0312


def test_setup_and_hold_follow_the_path_type():
    # the real report lists the hold path first; swapping the types must swap the figures
    text = case("flow_checks_slow.txt")
    swapped = text.replace("Path Type: min", "Path Type: x").replace("Path Type: max", "Path Type: min")
    swapped = swapped.replace("Path Type: x", "Path Type: max")
    slacks = flow.read_path_slacks(swapped)
    assert slacks == {"setup": pytest.approx(0.4567), "hold": pytest.approx(3121.9634)}


def test_slack_against_its_verdict_fails():
    with pytest.raises(SimulationError, match="marked VIOLATED"):
        flow.read_path_slacks(case("flow_checks_sign.txt"))
    text = case("flow_checks_slow.txt").replace("0.4567   slack (MET)", "-0.4567   slack (MET)")
    with pytest.raises(SimulationError, match="marked MET"):
        flow.read_path_slacks(text)


def test_missing_path_type_fails():
    hold_only = paths(case("flow_checks_slow.txt"))[0]
    with pytest.raises(SimulationError, match="max"):
        flow.read_path_slacks(hold_only)
    with pytest.raises(SimulationError, match="no timed path"):
        flow.read_path_slacks("No paths found.\n")


def test_garbled_or_cut_slack_fails():
    text = case("flow_checks_slow.txt")
    with pytest.raises(SimulationError, match="not understood"):
        flow.read_path_slacks(text.replace("0.4567   slack (MET)", "0.45.67   slack (MET)"))
    with pytest.raises(SimulationError, match="inside a path"):
        flow.read_path_slacks(text[: text.rindex("slack (MET)") - 20])


def test_check_setup_section():
    assert flow.check_setup_issues(case("flow_timing_check_setup.log"))[0].startswith("Warning: There are 2")
    assert flow.check_setup_issues("check_setup begin\ncheck_setup end\n") == []
    with pytest.raises(SimulationError, match="no check_setup"):
        flow.check_setup_issues("check_setup begin\nWarning: x\n")


# violations
def test_route_drc_count():
    assert flow.count_route_drc(case("flow_route_drc.rpt")) == 3
    assert flow.count_route_drc("") == 0


def test_garbled_route_drc_fails():
    with pytest.raises(SimulationError, match="line 3"):
        flow.count_route_drc(case("flow_route_drc_garbled.rpt"))


def test_antenna_count_is_the_last_check():
    assert flow.count_antenna_nets(case("flow_route.log"), "Net: raw[5]\n") == 1


def test_antenna_log_and_report_must_agree():
    with pytest.raises(SimulationError, match="disagree"):
        flow.count_antenna_nets(case("flow_route.log"), "")
    clean = case("flow_route.log").replace("Found 1 net violations", "Found 0 net violations")
    assert flow.count_antenna_nets(clean, "") == 0


def test_route_log_without_antenna_check_or_end_fails():
    log = case("flow_route.log")
    with pytest.raises(SimulationError, match="no antenna check"):
        flow.count_antenna_nets(log.replace("ANT-0002", "ANT-9999"), "")
    with pytest.raises(SimulationError, match="end of detailed routing"):
        flow.count_antenna_nets(log.replace("Complete detail routing", "Start detail routing"), "")


def test_klayout_drc_count():
    assert flow.count_klayout_drc(case("flow_drc.lyrdb")) == 2


def test_garbled_klayout_drc_fails():
    text = case("flow_drc.lyrdb")
    with pytest.raises(SimulationError, match="not readable"):
        flow.count_klayout_drc(text[: len(text) // 2])
    with pytest.raises(SimulationError, match="no item list"):
        flow.count_klayout_drc(text.replace("items>", "things>"))


def test_drv_count():
    assert flow.count_drv(json.loads(case("flow_metrics.json"))) == 3


def test_missing_or_garbled_drv_fails():
    metrics = json.loads(case("flow_metrics.json"))
    del metrics["finish__timing__drv__max_cap"]
    with pytest.raises(SimulationError, match="max_cap"):
        flow.count_drv(metrics)
    metrics = json.loads(case("flow_metrics.json"))
    metrics["finish__timing__drv__max_fanout"] = "N/A"
    with pytest.raises(SimulationError, match="max_fanout"):
        flow.count_drv(metrics)


def test_missing_report_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing report"):
        flow.read_text(tmp_path / "5_route_drc.rpt")
