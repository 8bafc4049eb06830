#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_DIR = ROOT / "flow" / "seqflow"
NETLIST = ROOT / "build" / "doolatch_sequencer.v"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY_DIR = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"

# The kit has no Liberty for ss at -40 C, the corner that sets the macro's
# access time. The slow view (1.08 V, 125 C) is the nearest, and an lv PMOS is
# weaker at -40 C than there, so the transistor-level macro testbench at
# ss_cold stays the judge of the sequencer's speed.
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# OpenSTA reports an endpoint-free slack as a huge number
UNCONSTRAINED = 1e29

WORST_SLACK = re.compile(r"^worst slack (max|min)\s+(\S+)\s*$", re.MULTILINE)
UNROUTED = re.compile(r"^unrouted nets\s+(\S+)\s*$", re.MULTILINE)


class FlowError(Exception):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: cannot read {text!r}") from None
    if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
        raise FlowError(f"{what}: {text} is no constrained slack")
    return value


def read_slacks(report):
    found = {}
    for kind, value in WORST_SLACK.findall(report):
        if kind in found:
            raise FlowError(f"worst slack {kind} is reported twice")
        found[kind] = _number(value, f"worst slack {kind}")
    return found


def setup_slack(report):
    slacks = read_slacks(report)
    if "max" not in slacks:
        raise FlowError("no worst setup slack in the report")
    return slacks["max"]


def worst_slack(report):
    slacks = read_slacks(report)
    missing = {"max", "min"} - slacks.keys()
    if missing:
        raise FlowError(f"no worst {' or '.join(sorted(missing))} slack in the report")
    return min(slacks.values())


def routing_violations(route_metrics, routed_log):
    drc = route_metrics.get("detailedroute__route__drc_errors")
    if not isinstance(drc, int) or isinstance(drc, bool) or drc < 0:
        raise FlowError(f"detailed routing gives no DRC count ({drc!r})")
    counts = UNROUTED.findall(routed_log)
    if len(counts) != 1:
        raise FlowError("the routed-net check gives no single count of unrouted nets")
    if not counts[0].isdigit():
        raise FlowError(f"unrouted nets: cannot read {counts[0]!r}")
    return drc + int(counts[0])


def read_report(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None
    if not text.strip():
        raise FlowError(f"{path} is empty")
    return text


def run(command, log, cwd, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed with exit code {result.returncode}, see {log}")


def sta(work, name, liberty, netlist, spef=""):
    env = dict(os.environ,
               SEQFLOW_LIBERTY=str(liberty),
               SEQFLOW_NETLIST=str(netlist),
               SEQFLOW_SDC=str(FLOW_DIR / "constraint.sdc"),
               SEQFLOW_SPEF=str(spef))
    report = work / f"{name}.rpt"
    run(["sta", "-no_init", "-exit", str(FLOW_DIR / "sta.tcl")], report, work, env)
    return read_report(report)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seqflow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # netlist of the macro testbench
    run(["make", "-C", str(ROOT), "build/doolatch_sequencer.v"], work / "netlist.log", ROOT)

    # before layout: ideal clock, no wires
    presta = setup_slack(sta(work, "presta_slow", LIBERTY_DIR / CORNERS["slow"], NETLIST))

    # stock flow from floorplan to the final report; one seed, two threads
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir()
    run(["make", "-f", str(FLOW_HOME / "Makefile"),
         f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"SYNTH_NETLIST_FILES={NETLIST}",
         f"WORK_HOME={orfs}",
         "NUM_CORES=2"],
        work / "flow.log", orfs)
    results = orfs / "results" / "ihp-sg13g2" / "seqflow" / "base"
    logs = orfs / "logs" / "ihp-sg13g2" / "seqflow" / "base"

    # routing
    try:
        route_metrics = json.loads(read_report(logs / "5_2_route.json"))
    except ValueError as error:
        raise FlowError(f"metrics of detailed routing: {error}") from None
    run(["openroad", "-no_init", "-exit", str(FLOW_DIR / "routed.tcl")], work / "routed.log", work,
        dict(os.environ, SEQFLOW_ODB=str(results / "6_final.odb")))
    routed_log = read_report(work / "routed.log")
    violations = routing_violations(route_metrics, routed_log)

    # routed netlist and its extraction, one corner a session
    slacks = {}
    for corner, liberty in CORNERS.items():
        report = sta(work, f"sta_{corner}", LIBERTY_DIR / liberty,
                     results / "6_final.v", results / "6_final.spef")
        slacks[corner] = worst_slack(report)

    print(f"presta_slack_slow_ns = {presta:.4f}")
    print(f"violations = {violations}")
    for corner, slack in slacks.items():
        print(f"slack_{corner}_ns = {slack:.4f}")
    print(f"reports: {work}/sta_slow.rpt, {work}/sta_fast.rpt, {work}/presta_slow.rpt")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"seqflow: {error}", file=sys.stderr)
        sys.exit(1)
