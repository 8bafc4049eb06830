import json
import os
from pathlib import Path

from doolatch.measure import MeasureError, access_time, clock_edge, peak, word_at, words_ok, charge
from doolatch.waves import column

NS = 1e-9


READ_KEYS = ("period_ns", "sample_after_ns", "reads", "writes")


def load_schedule(path, keys=READ_KEYS):
    """A testbench's stimulus schedule (JSON), which must hold every key in keys."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such schedule")
    try:
        schedule = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    for key in keys:
        if key not in schedule:
            raise MeasureError(f"{path}: schedule has no '{key}'")
    return schedule


def supply_from_environment():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}") from None


def signoff_environment():
    """The run folder, header, netlist and supply that signoff gives a command testbench."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set") from None
    return folder, header, netlist, supply_from_environment()


def reads(waves, schedule, vdd, clock="v(clk)", outputs=("v(q0)", "v(q1)", "v(q2)", "v(q3)")):
    """Sample every scheduled read and time every counted one.

    Returns the words read right (every pass of a word right), the number of words,
    the worst access time in ns (None if any counted read showed no output edge),
    and one record a read, which holds the reason where a read has no access time.
    """
    time = column(waves, "time")
    clock_wave = column(waves, clock)
    bits = [column(waves, name) for name in outputs]
    sample_after = schedule["sample_after_ns"] * NS

    records = []
    observed = []
    previous = None
    for read in schedule["reads"]:
        edge = clock_edge(time, clock_wave, read["time_ns"] * NS, vdd)
        word = word_at(time, bits, edge + sample_after, vdd)
        record = {"time_ns": read["time_ns"], "expected": read["expected"], "read": word, "access_ns": None}
        if read["counted"]:
            if previous is None:
                raise MeasureError("a counted read needs a read before it, so that its output must change")
            try:
                record["access_ns"] = access_time(time, edge, bits, previous, read["expected"],
                                                  sample_after, vdd) / NS
            except MeasureError as error:
                record["error"] = str(error)
        observed.append(word)
        records.append(record)
        previous = read["expected"]

    right, total = words_ok(schedule["reads"], observed)
    if total == 0:
        raise MeasureError("no counted read in the schedule")
    timed = [record for record in records if record["access_ns"] is not None]
    missing = [record for record in records if "error" in record]
    access = None if missing else max(record["access_ns"] for record in timed)
    return right, total, access, records


def read_swing(waves, schedule, vdd, nodes, clock="v(clk)"):
    """Worst peak, in volts, of the named nodes over every counted read, from the edge that opens its
    wordline and column to its last edge before the next request.

    The capture edge is left out because a write closes its column on the edge that captures the
    next request, and its lift is still decaying there before the read has touched the bitlines.
    """
    time = column(waves, "time")
    clock_wave = column(waves, clock)
    period = schedule["period_ns"] * NS
    opening = schedule.get("read_open_cycles", 1) * period
    end = schedule.get("read_cycles", 4) * period
    worst_value, worst_where = None, None
    for read in schedule["reads"]:
        if not read["counted"]:
            continue
        edge = clock_edge(time, clock_wave, read["time_ns"] * NS, vdd)
        for node in nodes:
            value = peak(time, column(waves, node), edge + opening, edge + end)
            if worst_value is None or value > worst_value:
                worst_value, worst_where = value, (node, read["time_ns"])
    if worst_value is None:
        raise MeasureError("no counted read in the schedule")
    return worst_value, worst_where


def block_energies(waves, vdd, start, stop, slices=4, columns=16):
    """Energy drawn from VDDA in [start, stop] by each block, from its own supply branch.

    The row decoder, footer, sense delay and slices each have a supply source, which ngspice gives as
    negative while it delivers power. The cells draw through 0 V sources from the slices'
    column-supply headers into the array, positive into the array, so their share comes out
    of the slices' sources. The total is the sum of the supplies.
    """
    time = column(waves, "time")

    def drawn(name):
        return -charge(time, column(waves, f"i({name})"), start, stop)

    cells = sum(-drawn(f"vcolumn{index}") for index in range(columns))
    slice_total = sum(drawn(f"vslice{index}") for index in range(slices))
    blocks = {"cells": cells, "decoder": drawn("vrowdec"), "footer": drawn("vfooter"),
              "sense_delay": drawn("vsensedelay"), "slices": slice_total - cells}
    blocks["total"] = blocks["decoder"] + blocks["footer"] + blocks["sense_delay"] + slice_total
    return {name: vdd * value for name, value in blocks.items()}
