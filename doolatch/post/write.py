import os
import sys
from pathlib import Path

from doolatch.measure import MeasureError, peak, value_at
from doolatch.railgap import logic_level, worst_gap, write_gap
from doolatch.readout import load_schedule as load_read_schedule, supply_from_environment
from doolatch.waves import WaveError, column, read_wrdata

NS = 1e-9
SCHEDULE = Path("benches/stimulus/write.json")


def load_schedule(path):
    schedule = load_read_schedule(path, ("writes", "reads", "period_ns"))
    if not schedule["writes"] or not schedule["reads"]:
        raise MeasureError(f"{path}: schedule needs writes and reads")
    return schedule


def cell(write):
    return f"xr{write['row']}c{write['column']}"


def main():
    try:
        vdd = supply_from_environment()
        schedule = load_schedule(SCHEDULE)
        waves = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "write.txt")
        time = column(waves, "time")
        period = schedule["period_ns"] * NS

        gaps = []
        swing = 0.0
        for write in schedule["writes"]:
            name = cell(write)
            one, zero = column(waves, f"v({name}.q)"), column(waves, f"v({name}.qb)")
            high, low = (one, zero) if write["data"] else (zero, one)
            fall = write["wordline_fall_ns"] * NS
            gap, when = write_gap(time, column(waves, f"v(wl{write['row']})"), high, low, vdd, fall, fall + period)
            label = f"row {write['row']} column {write['column']} data {write['data']}"
            print(f"write {label}: rail gap {gap:.2f} % at {when / NS:.3f} ns")
            gaps.append((label, gap))
            start = write["time_ns"] * NS
            for line in ("v(xdp.dl)", "v(xdp.dlb)"):
                swing = max(swing, peak(time, column(waves, line), start, start + 6 * period))

        errors = 0
        for read in schedule["reads"]:
            level = value_at(time, column(waves, "v(q)"), read["sample_ns"] * NS)
            try:
                bit = logic_level(level, vdd)
            except MeasureError as error:
                bit, note = None, f" ({error})"
            else:
                note = ""
            right = bit == read["expected"]
            errors += not right
            print(f"read row {read['row']} column {read['column']}: expected {read['expected']} "
                  f"read {'x' if bit is None else bit}{note}")
        if errors:
            raise MeasureError(f"{errors} of {len(schedule['reads'])} reads after the writes came back wrong")

        label, gap = worst_gap(gaps)
        print(f"worst write: {label}")
        print(f"write_swing_mv = {swing * 1000:.1f}")
        print(f"rail_gap_pct = {gap:.3f}")
    except (MeasureError, WaveError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
