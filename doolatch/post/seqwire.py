"""Accesses of the sequencer's transistor netlist that keep the phase table, one count a copy.

The phase-table model (rtl/tb/phase_model.py) is stepped at each rising edge of a
copy's CLK pin with the inputs on its pins there, and every output is read on the
pins at the next rising edge, where the registers' next edge takes it. An access
spans the edges from its capture to the edge that closes it, and counts as right
where every one of its readings matches the model: select_right for CSEL alone,
outputs_right for every output. edges_wrong counts readings of any edge, in an
access or not, with an output that differs.
"""

import importlib.util
import json
import os
import sys
from pathlib import Path

from doolatch.measure import MeasureError, crossings, word_at
from doolatch.readout import supply_from_environment
from doolatch.waves import WaveError, column, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
COPIES = {"A": "", "B": "b_"}
BUSES = {"row": 4, "eq": 4, "csel": 4, "data": 4}
INPUTS = {"rst_n": 1, "cen": 1, "wen": 1, "sleep": 1, "a": 6, "d": 4}


def phase_model():
    spec = importlib.util.spec_from_file_location("phase_model", ROOT / "rtl/tb/phase_model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bits(waves, prefix, name, width):
    if width == 1 and name not in BUSES:
        return [column(waves, f"v({prefix}{name})")]
    return [column(waves, f"v({prefix}{name}{bit})") for bit in range(width)]


def sample(time, waves, prefix, names, when, vdd):
    """{name: value} of each port on the pins at when; a level in the middle band gives None."""
    return {name: word_at(time, bits(waves, prefix, name, width), when, vdd) for name, width in names.items()}


def check_copy(waves, prefix, vdd, model_module):
    """(select_right, outputs_right, accesses, edges_wrong, messages) of one copy."""
    time = column(waves, "time")
    edges = crossings(time, column(waves, f"v({prefix}clk)"), vdd / 2, "rise")
    if edges.size < 2:
        raise MeasureError(f"copy {prefix or 'a'}: fewer than two clock edges")
    outputs = {name: BUSES.get(name, 1) for name in model_module.OUTPUTS}
    model = model_module.SequencerModel()
    accesses = []
    current = None
    edges_wrong = 0
    messages = []
    for edge, after in zip(edges[:-1], edges[1:]):
        inputs = sample(time, waves, prefix, INPUTS, edge, vdd)
        if None in inputs.values():
            raise MeasureError(f"an input is between levels at the clock edge at {edge * 1e9:.3f} ns")
        before = model.state
        model.edge(**inputs)
        if before == "idle" and model.state == "access":
            current = {"edge": edge, "kind": "write" if inputs["wen"] else "read",
                       "left": model.access.cycles, "select": True, "outputs": True}
            accesses.append(current)
        want = model.outputs()
        got = sample(time, waves, prefix, outputs, after, vdd)
        wrong = [name for name in want if got[name] != want[name]]
        if wrong:
            edges_wrong += 1
            if len(messages) < 20:
                shown = ", ".join(f"{name} {got[name]} against {want[name]}" for name in wrong)
                messages.append(f"edge at {edge * 1e9:.3f} ns: {shown}")
        if current is not None:
            current["select"] &= "csel" not in wrong
            current["outputs"] &= not wrong
            current["left"] -= 1
            if current["left"] == 0:
                current = None
    if current is not None:
        raise MeasureError(f"the access captured at {current['edge'] * 1e9:.3f} ns runs past the end of the run")
    select_right = sum(access["select"] for access in accesses)
    outputs_right = sum(access["outputs"] for access in accesses)
    for access in accesses:
        if not access["outputs"]:
            what = "column select and other outputs" if not access["select"] else "outputs other than the column select"
            messages.append(f"{access['kind']} captured at {access['edge'] * 1e9:.3f} ns: {what} wrong")
    return select_right, outputs_right, len(accesses), edges_wrong, messages


def figures(waves, vdd, expected_accesses):
    model_module = phase_model()
    results = {}
    for name, prefix in COPIES.items():
        results[name] = check_copy(waves, prefix, vdd, model_module)
        if results[name][2] != expected_accesses:
            raise MeasureError(f"copy {name} holds {results[name][2]} accesses, the stimulus {expected_accesses}")
    return results


def main():
    try:
        vdd = supply_from_environment()
        schedule = json.loads((ROOT / "benches/stimulus/macro.json").read_text())
        expected = len(schedule["reads"]) + len(schedule["writes"])
        waves = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "seqwire.txt")
        results = figures(waves, vdd, expected)
    except (MeasureError, WaveError, KeyError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for name, (select, outputs, accesses, wrong, messages) in results.items():
        print(f"copy {name}: {accesses} accesses, column select right in {select}, every output right in {outputs}, "
              f"{wrong} edges with an output wrong")
        for message in messages:
            print(f"  {message}")
    print(f"select_right = {min(result[0] for result in results.values())}")
    print(f"outputs_right = {min(result[1] for result in results.values())}")
    print(f"edges_wrong = {max(result[3] for result in results.values())}")


if __name__ == "__main__":
    main()
