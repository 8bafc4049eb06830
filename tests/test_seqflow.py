import importlib.util
import json
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "seqflow.py"
spec = importlib.util.spec_from_file_location("seqflow", SCRIPT)
seqflow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seqflow)

CASES = Path(__file__).parent / "cases"


def case(name):
    return seqflow.read_report(CASES / name)


# routed sequencer, one corner a report

def test_slow_corner_setup_is_worst():
    assert seqflow.worst_slack(case("seqflow_slow.rpt")) == pytest.approx(-0.3102, abs=1e-4)


def test_fast_corner_hold_is_worst():
    assert seqflow.worst_slack(case("seqflow_fast.rpt")) == pytest.approx(0.1158, abs=1e-4)


@pytest.mark.parametrize("lines, worst", [
    (["worst slack min 0.0420", "worst slack max 0.2500"], 0.0420),
    (["worst slack min 0.2500", "worst slack max -0.0420"], -0.0420),
    (["worst slack max 0.2500", "worst slack min -0.0420"], -0.0420),
])
def test_worst_in_either_order(lines, worst):
    assert seqflow.worst_slack("\n".join(lines) + "\n") == pytest.approx(worst, abs=1e-6)


def test_presta_takes_setup_only():
    assert seqflow.setup_slack(case("seqflow_presta.rpt")) == pytest.approx(-0.1574, abs=1e-4)


def test_missing_hold_fails():
    with pytest.raises(seqflow.FlowError):
        seqflow.worst_slack(case("seqflow_no_hold.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(seqflow.FlowError):
        seqflow.worst_slack(case("seqflow_garbled.rpt"))


@pytest.mark.parametrize("text", [
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 1e+30\nworst slack min 0.1\n",
    "worst slack max nan\nworst slack min 0.1\n",
    "worst slack max 0.2\nworst slack max 0.1\nworst slack min 0.1\n",
    "slack (MET)\n",
])
def test_unconstrained_or_doubled_slack_fails(text):
    with pytest.raises(seqflow.FlowError):
        seqflow.worst_slack(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(seqflow.FlowError):
        seqflow.read_report(tmp_path / "sta_slow.rpt")
    (tmp_path / "empty.rpt").write_text("\n")
    with pytest.raises(seqflow.FlowError):
        seqflow.read_report(tmp_path / "empty.rpt")


# routing

def test_clean_route_counts_zero():
    metrics = json.loads(case("seqflow_route_metrics.json"))
    assert seqflow.routing_violations(metrics, case("seqflow_routed.log")) == 0


def test_violations_add_drc_and_unrouted():
    metrics = {"detailedroute__route__drc_errors": 3}
    assert seqflow.routing_violations(metrics, "unrouted net _12_\nunrouted nets 2\n") == 5


@pytest.mark.parametrize("metrics, log", [
    ({}, "unrouted nets 0\n"),
    ({"detailedroute__route__drc_errors": "0"}, "unrouted nets 0\n"),
    ({"detailedroute__route__drc_errors": True}, "unrouted nets 0\n"),
    ({"detailedroute__route__drc_errors": 0}, "unrouted net _12_\n"),
    ({"detailedroute__route__drc_errors": 0}, "unrouted nets -1\n"),
    ({"detailedroute__route__drc_errors": 0}, "unrouted nets 0\nunrouted nets 0\n"),
])
def test_missing_or_garbled_routing_counts_fail(metrics, log):
    with pytest.raises(seqflow.FlowError):
        seqflow.routing_violations(metrics, log)
