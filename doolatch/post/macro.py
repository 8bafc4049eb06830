import os
import sys
from pathlib import Path

from doolatch.measure import MeasureError, charge, clock_edge, words_ok
from doolatch.readout import load_schedule, read_swing, reads, supply_from_environment
from doolatch.waves import WaveError, column, read_wrdata

NS = 1e-9
WAKE_CYCLES = 3


def window_energies(waves, vdd, starts, length, current="i(vvdda)"):
    """Energy drawn from the supply source named in each window [start, start + length]."""
    time, delivered = column(waves, "time"), -column(waves, current)
    if not starts:
        raise MeasureError("no window to take the energy of")
    return [vdd * charge(time, delivered, start, start + length) for start in starts]


def access_energies(waves, schedule, vdd):
    """Energy of every counted read over its own cycles, and of each sleep from its edge to the end of the wake.

    A read captured on the edge that closes a write also carries that close, so it is left out.
    """
    time, clock = column(waves, "time"), column(waves, "v(clk)")
    period = schedule["period_ns"] * NS
    closes = {round(write["time_ns"] + schedule["write_cycles"] * schedule["period_ns"], 6)
              for write in schedule["writes"]}
    edges = [clock_edge(time, clock, read["time_ns"] * NS, vdd) for read in schedule["reads"]
             if read["counted"] and round(read["time_ns"], 6) not in closes]
    reads_energy = window_energies(waves, vdd, edges, schedule.get("read_cycles", 4) * period)
    sleeps = []
    for sleep in schedule.get("sleeps", []):
        edge = clock_edge(time, clock, sleep["time_ns"] * NS, vdd)
        length = (sleep["wake_ns"] - sleep["time_ns"]) * NS + WAKE_CYCLES * period
        sleeps += window_energies(waves, vdd, [edge], length)
    return reads_energy, sleeps


def ungrouped_words_ok(reads, observed):
    """Words read right among the reads that belong to no named group (the checkerboard and its inverse)."""
    if len(reads) != len(observed):
        raise MeasureError("one observed word is needed for each read")
    pairs = [(read, word) for read, word in zip(reads, observed) if not read.get("group")]
    right, total = words_ok([read for read, _ in pairs], [word for _, word in pairs])
    if total == 0:
        raise MeasureError("no counted read outside the named groups")
    return right


def main(schedule_name="macro", waves_name="macro.txt", swing=True, timed=True):
    try:
        vdd = supply_from_environment()
        schedule = load_schedule(Path("benches/stimulus") / f"{schedule_name}.json")
        waves = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / waves_name)
        right, total, access, records = reads(waves, schedule, vdd)
        for record in records:
            read = "x" if record["read"] is None else f"{record['read']:x}"
            access_text = "" if record["access_ns"] is None else f" access {record['access_ns']:.3f} ns"
            access_text += f" ({record['error']})" if "error" in record else ""
            print(f"read at {record['time_ns']:.0f} ns: expected {record['expected']:x} read {read}{access_text}")
        print(f"words_ok = {ungrouped_words_ok(schedule['reads'], [record['read'] for record in records])}")
        print(f"all_words_ok = {right}")
        if timed:
            if access is None:
                raise MeasureError("a read showed no output edge, so the run has no access time")
            print(f"access_ns = {access:.4f}")
        if "i(vvdda)" in waves:
            reads_energy, sleeps = access_energies(waves, schedule, vdd)
            print(f"read_cycle_pj = {max(reads_energy) * 1e12:.4f}")
            for energy in sleeps:
                print(f"sleep_cycle_pj = {energy * 1e12:.4f}")
        if swing:
            nodes = [name for name in waves if name.startswith("v(") and
                     any(key in name for key in (".bl", ".dl"))]
            if not nodes:
                raise MeasureError("no bitline or data-line node in the waveform file")
            value, where = read_swing(waves, schedule, vdd, nodes)
            print(f"worst swing on {where[0]} in the read at {where[1]:.0f} ns")
            print(f"swing_mv = {value * 1000:.2f}")
    except (MeasureError, WaveError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
