#!/usr/bin/env python3
"""Type out the PWL stimulus and the schedule of the write testbench."""
import json
from pathlib import Path

PERIOD_NS = 1.0
EDGE_NS = 0.05
START_NS = 2.0
WRITE_CYCLES = 5
READ_CYCLES = 4
ROW_BITS = 4
ROWS = 16
SELECTS = 4

# write phases, edges after the capture edge; the release edge captures the next request
WRITE_OPEN = 1
CLAMP_RELEASE = 2
ASSIST_CLOSE = 3
WORDLINE_CLOSE = 4
WRITE_RELEASE = 5

# Each cell is written twice and starts from the state opposite to its first write, so
# every write flips its cell; the later writes share a row or a column with the earlier ones.
WRITES = [(0, 0, 0), (15, 3, 1), (0, 1, 1), (15, 0, 0), (0, 0, 1), (15, 3, 0), (0, 1, 0), (15, 0, 1)]
READS = [(0, 0, 1), (15, 3, 0), (15, 0, 1), (0, 1, 0)]

# Loads of one bitcell at rest (ac analysis of the schematic cell at tt, wordline off, storing a 1),
# which stand in for every cell that no access of this testbench can disturb.
CELL_LOAD_FF = {"bitline": 0.22, "supply": 6.5, "wordline": 1.28, "sleep_rail": 7.6}

SIGNALS = ["A0", "A1", "A2", "A3", "WLEN", "EQ0", "EQ1", "EQ2", "EQ3",
           "CSEL0", "CSEL1", "CSEL2", "CSEL3", "WE", "WA", "D", "SAE"]


def initial_state():
    """Stored value of every cell at the start: opposite to the first write of a written cell,
    a checkerboard elsewhere."""
    state = {(row, column): (row + column) % 2 for row in range(ROWS) for column in range(SELECTS)}
    first = {}
    for row, column, data in WRITES:
        first.setdefault((row, column), data)
    for cell, data in first.items():
        state[cell] = 1 - data
    return state


def simulated(row, column):
    """A cell is simulated if an access can disturb it: every cell of a written column, since its
    supply is lowered, and every cell on an accessed row, since its wordline rises."""
    rows = {write[0] for write in WRITES} | {read[0] for read in READS}
    return column in {write[1] for write in WRITES} or row in rows


def cells():
    """Instances of the simulated cells and the loads that stand in for the others."""
    lines = [f"XR{row}C{column} WL{row} BL{column} BLB{column} VDDC{column} VSSC 0 doolatch_bitcell"
             for row in range(ROWS) for column in range(SELECTS) if simulated(row, column)]
    dropped = [(row, column) for row in range(ROWS) for column in range(SELECTS) if not simulated(row, column)]
    loads = {}
    for row, column in dropped:
        for node, kind in ((f"BL{column}", "bitline"), (f"BLB{column}", "bitline"), (f"VDDC{column}", "supply"),
                           (f"WL{row}", "wordline"), ("VSSC", "sleep_rail")):
            loads[node] = loads.get(node, 0.0) + CELL_LOAD_FF[kind]
    lines += [f"CSTAND_{node} {node} 0 {value:.2f}f" for node, value in loads.items()]
    return lines


def standby():
    levels = {name: 0 for name in SIGNALS}
    for select in range(SELECTS):
        levels[f"EQ{select}"] = 1
    return levels


def address(levels, row):
    for bit in range(ROW_BITS):
        levels[f"A{bit}"] = (row >> bit) & 1


def build():
    """Return the level changes as (time_ns, signal, level) and the schedule."""
    changes = [(0.0, name, level) for name, level in standby().items()]
    writes, reads = [], []
    time = START_NS
    for row, select, data in WRITES:
        changes += [(time, f"A{bit}", (row >> bit) & 1) for bit in range(ROW_BITS)]
        changes += [(time, "D", data)]
        # the column stays clamped for a cycle with the wordline on and its supply lowered
        opening, release = time + WRITE_OPEN, time + CLAMP_RELEASE
        changes += [(opening, "WLEN", 1), (opening, f"CSEL{select}", 1), (opening, "WA", 1)]
        changes += [(release, f"EQ{select}", 0), (release, "WE", 1)]
        changes += [(time + ASSIST_CLOSE, "WA", 0)]
        changes += [(time + WORDLINE_CLOSE, "WLEN", 0)]
        changes += [(time + WRITE_RELEASE, f"EQ{select}", 1), (time + WRITE_RELEASE, f"CSEL{select}", 0),
                    (time + WRITE_RELEASE, "WE", 0)]
        writes.append({"time_ns": time, "row": row, "column": select, "data": data,
                       "assist_ns": opening, "clamp_end_ns": release, "assist_fall_ns": time + ASSIST_CLOSE,
                       "wordline_fall_ns": time + WORDLINE_CLOSE, "end_ns": time + WRITE_RELEASE})
        time += WRITE_CYCLES * PERIOD_NS
    for row, select, expected in READS:
        changes += [(time, f"A{bit}", (row >> bit) & 1) for bit in range(ROW_BITS)]
        changes += [(time + 1, "WLEN", 1), (time + 1, f"EQ{select}", 0), (time + 1, f"CSEL{select}", 1)]
        changes += [(time + 2, "SAE", 1)]
        changes += [(time + 3, "WLEN", 0), (time + 3, f"EQ{select}", 1), (time + 3, f"CSEL{select}", 0),
                    (time + 3, "SAE", 0)]
        reads.append({"time_ns": time, "row": row, "column": select, "expected": expected,
                      "sample_ns": time + READ_CYCLES * PERIOD_NS - 0.1})
        time += READ_CYCLES * PERIOD_NS
    total = time + PERIOD_NS
    state = initial_state()
    final = dict(state)
    for row, column, data in WRITES:
        final[(row, column)] = data
    written = {(row, column) for row, column, _ in WRITES}
    held = [{"row": row, "column": column, "data": final[(row, column)]}
            for (row, column) in sorted(final) if (row, column) not in written and simulated(row, column)]
    schedule = {"period_ns": PERIOD_NS, "total_ns": total, "writes": writes, "reads": reads, "held": held}
    return changes, schedule


def pwl(changes, name, total):
    level = None
    points = []
    for time, signal, value in sorted(change for change in changes if change[1] == name):
        if value == level:
            continue
        text = "{vddd}" if value else "0"
        if level is None:
            points.append(f"0 {text}")
        else:
            before = "{vddd}" if level else "0"
            points.append(f"{time:.4f}n {before} {time + EDGE_NS:.4f}n {text}")
        level = value
    points.append(f"{total:.4f}n {'{vddd}' if level else '0'}")
    return f"VSTIM_{name} STIM_{name} 0 pwl({' '.join(points)})"


def main():
    changes, schedule = build()
    folder = Path(__file__).resolve().parent.parent / "benches" / "stimulus"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* generated by scripts/gen_write_stimulus.py; do not edit by hand"]
    lines += [pwl(changes, name, schedule["total_ns"]) for name in SIGNALS]
    lines += cells()
    lines += [f".ic v(xr{row}c{column}.q)={{{'vdd' if value else '0'}}} v(xr{row}c{column}.qb)={{{'0' if value else 'vdd'}}}"
              for (row, column), value in sorted(initial_state().items()) if simulated(row, column)]
    (folder / "write.inc").write_text("\n".join(lines) + "\n")
    (folder / "write.json").write_text(json.dumps(schedule, indent=1) + "\n")


if __name__ == "__main__":
    main()
