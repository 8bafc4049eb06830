import os
import sys
from pathlib import Path

from doolatch.measure import MeasureError, clock_edge
from doolatch.readout import block_energies, load_schedule, reads, supply_from_environment
from doolatch.waves import WaveError, column, read_wrdata

NS = 1e-9
SPLIT = ("cells", "decoder", "slices", "footer", "sense_delay")


def windows(waves, schedule, vdd, entries, length):
    """Block energies of each scheduled entry, from its clock edge over length seconds."""
    time, clock = column(waves, "time"), column(waves, "v(clk)")
    found = []
    for entry in entries:
        edge = clock_edge(time, clock, entry["time_ns"] * NS, vdd)
        found.append((edge, block_energies(waves, vdd, edge, edge + length)))
    if not found:
        raise MeasureError("no window in the schedule")
    return found


def split_text(energies):
    return ", ".join(f"{name} {energies[name] * 1e12:.4f}" for name in SPLIT)


def main():
    try:
        vdd = supply_from_environment()
        schedule = load_schedule(Path("benches/stimulus/energy.json"))
        waves = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "energy.txt")
        right, total, _, _ = reads(waves, schedule, vdd)
        if right != total:
            raise MeasureError(f"only {right} of {total} reads right, so the energy is not that of a read")
        window = schedule["window_ns"] * NS
        counted = [read for read in schedule["reads"] if read["counted"]]
        read_windows = windows(waves, schedule, vdd, counted, window)
        idle = []
        for edge, energies in read_windows:
            # idle current over the late part of the window, where the read has settled
            late = edge + schedule.get("idle_from_ns", 25.0) * NS
            current = block_energies(waves, vdd, late, edge + window)["total"] / vdd / (edge + window - late)
            idle.append(current)
            print(f"read window: {energies['total'] * 1e12:.4f} pJ ({split_text(energies)} pJ), "
                  f"idle {current * 1e9:.2f} nA")
        worst = max((energies for _, energies in read_windows), key=lambda energies: energies["total"])
        print(f"read_pj = {worst['total'] * 1e12:.4f}")
        for name in SPLIT:
            print(f"read_{name}_pj = {worst[name] * 1e12:.4f}")
        print(f"idle_na = {max(idle) * 1e9:.3f}")

        length = schedule["write_cycles"] * schedule["period_ns"] * NS
        write_windows = windows(waves, schedule, vdd, schedule["writes"], length)
        for edge, energies in write_windows:
            print(f"write at {edge / NS:.1f} ns: {energies['total'] * 1e12:.4f} pJ ({split_text(energies)} pJ)")
        worst = max((energies for _, energies in write_windows), key=lambda energies: energies["total"])
        print(f"write_pj = {worst['total'] * 1e12:.4f}")
        for name in SPLIT:
            print(f"write_{name}_pj = {worst[name] * 1e12:.4f}")
    except (MeasureError, WaveError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
