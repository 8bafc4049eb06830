#!/usr/bin/env python3
"""Type out the PWL stimulus and the read schedule of the macro-level testbenches."""
import argparse
import importlib.util
import json
from pathlib import Path

PERIOD_NS = 1.0
EDGE_NS = 0.05
MAX_STEP_PS = 50
WRITE_CYCLES = 5
READ_CYCLES = 4
RESET_CYCLES = 3
SETTLE_CYCLES = 4
SLEEP_CYCLES = 4
WAKE_CYCLES = 3
SAMPLE_AFTER_NS = 5.8
ADDRESS_BITS = 6
DATA_BITS = 4
ROWS = 16
SELECTS = 4


def checkerboard(row, select, inverse=False):
    word = 0
    for bit in range(DATA_BITS):
        value = (row + select + bit) % 2
        if inverse:
            value ^= 1
        word |= value << bit
    return word


def address(row, select):
    return (row << 2) | select


def load_array_ic():
    path = Path(__file__).with_name("gen_array_ic.py")
    spec = importlib.util.spec_from_file_location("gen_array_ic", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def initial_word(addr):
    """Word that the array's initial conditions store at an address."""
    state = load_array_ic().initial_state()
    row, select = addr >> 2, addr & (SELECTS - 1)
    return sum(state[row, bit * SELECTS + select] << bit for bit in range(DATA_BITS))


# Written in this order and read back in the other. The last write is the complement of the
# first read, so that every data line of that read starts from the wrong side. Row 0 holds
# the inverse checkerboard by then, rows 6 and 9 their initial words.
OPPOSITE_WRITES = ((6, 1), (9, 2), (0, 1), (0, 0))
OPPOSITE_READS = ((0, 1), (9, 2), (0, 0), (6, 1))


def opposite_group(earlier_writes):
    """Every cell of four words written over its opposite value, and read back after the last write."""
    held = dict(earlier_writes)
    flipped = {}
    for row, select in OPPOSITE_WRITES:
        addr = address(row, select)
        word = held[addr] if addr in held else initial_word(addr)
        flipped[addr] = word ^ (2 ** DATA_BITS - 1)
    writes = list(flipped.items())
    reads = [(address(row, select), flipped[address(row, select)]) for row, select in OPPOSITE_READS]
    if reads[0][1] != writes[-1][1] ^ (2 ** DATA_BITS - 1):
        raise ValueError("the first read of the opposite group is not the complement of its last write")
    return writes, reads


def order_for_change(reads, previous):
    """Order reads so that consecutive expected words differ, starting after `previous`.

    Each step takes the word value with the most reads left that differs from the
    last one, which succeeds whenever any such order exists.
    """
    remaining = list(reads)
    ordered = []
    while remaining:
        counts = {}
        for read in remaining:
            counts[read[1]] = counts.get(read[1], 0) + 1
        choices = [value for value in counts if value != previous]
        if not choices:
            raise ValueError("no order makes Q change on every read")
        value = max(choices, key=lambda item: (counts[item], -item))
        index = next(i for i, read in enumerate(remaining) if read[1] == value)
        ordered.append(remaining.pop(index))
        previous = value
    return ordered


def group(writes, reads, previous, first_word, passes_per_word=2, sleep=False, name=None, keep_order=False):
    """Write a group of words, then read every word once or twice, each pass ordered so that Q always changes.

    A read expects what the array holds once the group's writes are done, so where
    two writes share an address (row 5, select 0 in the address-unique pass) the
    later word is the one read back, at both of its reads.
    """
    operations = [("write", addr, word) for addr, word in writes]
    held = dict(writes)
    reads = [(addr, held[addr]) for addr, _ in reads]
    numbered = [(addr, word, first_word + index) for index, (addr, word) in enumerate(reads)]
    if keep_order:
        first = numbered
        if any(word == before for (_, word, _), before in zip(first, [previous] + [w for _, w, _ in first])):
            raise ValueError("the reads in their given order leave Q unchanged")
    else:
        first = order_for_change(numbered, previous)
    second = order_for_change(first, first[-1][1])
    passes = ((1, first), (2, second)) if passes_per_word == 2 else ((1, first),)
    for pass_number, ordered in passes:
        if sleep and pass_number == 2:
            operations.append(("sleep",))
        operations += [("read", addr, word, pass_number, word_id, name) for addr, word, word_id in ordered]
    return operations, second[-1][1]


def pattern_groups():
    """The pattern's three groups: checkerboard, inverse, and the address-unique pass."""
    groups = []
    for inverse in (False, True):
        writes = [(address(row, 0), checkerboard(row, 0, inverse)) for row in range(ROWS)]
        writes += [(address(5, select), checkerboard(5, select, inverse)) for select in range(1, SELECTS)]
        reads = writes[:ROWS] + [(address(5, select), checkerboard(5, select, inverse))
                                 for select in range(SELECTS)]
        groups.append((writes, reads))
    rows = [(address(row, 0), row) for row in range(ROWS)]
    one_hot = [(address(5, select), 1 << select) for select in range(SELECTS)]
    groups.append((rows + one_hot, rows + one_hot))
    return groups


# readpath's transistor read: the sense latches start holding the complement of the word at
# row 14, select 0 of the array's initial state, so every output bit moves, two up and two down
READPATH_ADDRESS, READPATH_WORD, READPATH_PRESET = address(14, 0), 0b1010, 0b0101
# the request goes in at the first edge that the sequencer can take after reset, and the run
# ends when the slowest corner's output has settled
READPATH_RESET_CYCLES = 1
READPATH_SETTLE_CYCLES = 3
READPATH_SAMPLE_AFTER_NS = 4.6


def plan(bench, segment=None):
    if bench == "readpath":
        return [("read", READPATH_ADDRESS, READPATH_WORD, 1, 0)]
    primer_address, primer_word = address(1, 1), 0b0110
    operations = [("write", primer_address, primer_word), ("primer", primer_address, primer_word, 0, -1)]
    previous = primer_word

    groups = []
    opposite = None
    if bench == "macro":
        for inverse in (False, True):
            words = [(address(row, select), checkerboard(row, select, inverse))
                     for row in (0, ROWS - 1) for select in range(SELECTS)]
            groups.append((words, words))
        earlier = [(primer_address, primer_word)] + [word for writes, _ in groups for word in writes]
        opposite = opposite_group(earlier)
        groups.append(opposite)
    elif bench == "pattern":
        groups.append(pattern_groups()[segment])
    elif bench == "energy":
        words = [(address(5, 2), checkerboard(5, 2)), (address(10, 1), checkerboard(10, 1, True))]
        groups.append((words, words))
    else:
        raise ValueError(f"unknown bench {bench}")

    # The macro sleeps between the two read passes of its first group, so the second pass
    # reads back what the cells kept through sleep and wake. The inverse group is read once:
    # its second pass held each cell's other value through a second read, the mirror of the
    # first group's, and cost 32 ns at every corner (note "Simulation time of the whole macro").
    # The opposite group's reads keep their order (OPPOSITE_READS).
    word_count = 0
    for index, (writes, reads) in enumerate(groups):
        passes = 2 if bench == "macro" and index == 0 else 1
        added, previous = group(writes, reads, previous, word_count, passes,
                                sleep=bench == "macro" and index == 0,
                                name="opposite" if groups[index] is opposite else None,
                                keep_order=groups[index] is opposite)
        operations += added
        word_count += len(reads)
    return operations


def pwl(points):
    text = " ".join(f"{time:.4f}n {value}" for time, value in points)
    return f"pwl({text})"


def level_points(changes, total_ns, vdd="{vddd}"):
    """Levels that change at given times (ns), each change a 50 ps ramp."""
    points = [(0.0, "0")]
    level = 0
    for time, value in changes:
        if value == level:
            continue
        points.append((time, vdd if level else "0"))
        points.append((time + EDGE_NS, vdd if value else "0"))
        level = value
    points.append((total_ns, vdd if level else "0"))
    return points


def build(bench, operations, energy_window_ns):
    reset_cycles = READPATH_RESET_CYCLES if bench == "readpath" else RESET_CYCLES
    sample_after_ns = READPATH_SAMPLE_AFTER_NS if bench == "readpath" else SAMPLE_AFTER_NS
    cycle = reset_cycles + (READPATH_SETTLE_CYCLES if bench == "readpath" else SETTLE_CYCLES)
    requests = []
    for operation in operations:
        requests.append((cycle, operation))
        if operation[0] == "write":
            cycle += WRITE_CYCLES + (bench == "energy")
        elif operation[0] == "sleep":
            cycle += SLEEP_CYCLES + WAKE_CYCLES
        elif bench == "energy" and operation[0] == "read":
            # only the counted reads get the 20 MHz window; the primer read needs none
            cycle += round(energy_window_ns / PERIOD_NS)
        else:
            cycle += READ_CYCLES
    total_cycles = cycle + READ_CYCLES + 2
    total_ns = total_cycles * PERIOD_NS
    if bench == "readpath":
        # the run ends just after the one read's sampling point
        total_ns = requests[-1][0] * PERIOD_NS + sample_after_ns + 0.2

    # inputs move at the falling clock edge, half a period clear of the sampling edge
    def change_time(request_cycle):
        return (request_cycle - 0.5) * PERIOD_NS

    signals = {"RST_N": [(reset_cycles * PERIOD_NS - 0.5, 1)], "CEN": [], "WEN": [], "SLEEP": []}
    for bit in range(ADDRESS_BITS):
        signals[f"A{bit}"] = []
    for bit in range(DATA_BITS):
        signals[f"D{bit}"] = []

    schedule = {"period_ns": PERIOD_NS, "total_ns": total_ns, "sample_after_ns": sample_after_ns,
                "reads": [], "writes": []}
    schedule["write_cycles"] = WRITE_CYCLES
    if bench == "energy":
        schedule["window_ns"] = energy_window_ns
        # A write closes its column on the edge that takes the next request. The energy deck
        # leaves that edge idle, so that the close counts in the write's window and not in a read's.
        schedule["write_cycles"] = WRITE_CYCLES + 1
    if bench == "readpath":
        schedule["preset_word"] = READPATH_PRESET
    word_ids = set()
    for request_cycle, operation in requests:
        if operation[0] == "sleep":
            start = change_time(request_cycle)
            signals["SLEEP"] += [(start, 1), (start + SLEEP_CYCLES * PERIOD_NS, 0)]
            schedule.setdefault("sleeps", []).append({"time_ns": request_cycle * PERIOD_NS,
                                                      "wake_ns": (request_cycle + SLEEP_CYCLES) * PERIOD_NS})
            continue
        kind, addr, word = operation[:3]
        start = change_time(request_cycle)
        signals["CEN"] += [(start, 1), (start + PERIOD_NS, 0)]
        signals["WEN"] += [(start, 1 if kind == "write" else 0)]
        for bit in range(ADDRESS_BITS):
            signals[f"A{bit}"].append((start, (addr >> bit) & 1))
        if kind == "write":
            for bit in range(DATA_BITS):
                signals[f"D{bit}"].append((start, (word >> bit) & 1))
            schedule["writes"].append({"time_ns": request_cycle * PERIOD_NS, "address": addr, "word": word})
        else:
            counted = kind == "read"
            if counted:
                word_ids.add(operation[4])
            schedule["reads"].append({
                "time_ns": request_cycle * PERIOD_NS,
                "address": addr,
                "expected": word,
                "counted": counted,
                "word": operation[4],
                "pass": operation[3],
            })
            if len(operation) > 5 and operation[5]:
                schedule["reads"][-1]["group"] = operation[5]

    lines = [f"* generated by scripts/gen_stimulus.py {bench}; do not edit by hand"]
    # Steps of up to 50 ps between edges: the default cap of one print step (10 ps)
    # cost about 30% more CPU; on the first 20 ns of the macro at tt the clock and
    # output crossings moved by up to 10 ps (note "Simulation time of the whole macro").
    lines.append(f".tran 10p {total_ns:.1f}n 0 {MAX_STEP_PS}p")
    lines.append(f"VSTIM_CLK STIM_CLK 0 pulse(0 {{vddd}} {PERIOD_NS:.3f}n {EDGE_NS}n {EDGE_NS}n "
                 f"{PERIOD_NS / 2 - EDGE_NS:.3f}n {PERIOD_NS:.3f}n)")
    for name, changes in signals.items():
        lines.append(f"VSTIM_{name} STIM_{name} 0 {pwl(level_points(changes, total_ns))}")
    schedule["words"] = len(word_ids)
    return "\n".join(lines) + "\n", schedule


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["macro", "pattern", "energy", "readpath"])
    parser.add_argument("--segment", type=int, choices=[1, 2, 3],
                        help="pattern only: the group that this segment writes and reads")
    parser.add_argument("--out", type=Path, default=Path("benches/stimulus"))
    parser.add_argument("--energy-window-ns", type=float, default=50.0)
    arguments = parser.parse_args()

    if (arguments.bench == "pattern") != (arguments.segment is not None):
        parser.error("--segment goes with the pattern, and the pattern needs it")
    segment = None if arguments.segment is None else arguments.segment - 1
    operations = plan(arguments.bench, segment)
    stimulus, schedule = build(arguments.bench, operations, arguments.energy_window_ns)
    name = arguments.bench if segment is None else f"pattern_{arguments.segment}"
    command = f"scripts/gen_stimulus.py {arguments.bench}"
    if segment is not None:
        command += f" --segment {arguments.segment}"
        # each segment starts from the state that the segments before it leave
        schedule["initial"] = [[addr, word] for writes, _ in pattern_groups()[:segment] for addr, word in writes]
    stimulus = stimulus.replace("scripts/gen_stimulus.py " + arguments.bench, command, 1)
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / f"{name}.inc").write_text(stimulus)
    schedule["generator"] = command
    (arguments.out / f"{name}.json").write_text(json.dumps(schedule, indent=1) + "\n")


if __name__ == "__main__":
    main()
