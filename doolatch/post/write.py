import os
import sys
from pathlib import Path

from doolatch.measure import MeasureError, peak, value_at
from doolatch.measure import crossings
from doolatch.railgap import flip_time, logic_level, supply_shortfall, worst_gap, write_gap
from doolatch.readout import load_schedule as load_read_schedule, supply_from_environment
from doolatch.waves import WaveError, column, read_wrdata

NS = 1e-9
SCHEDULE = Path("benches/stimulus/write.json")


def load_schedule(path):
    schedule = load_read_schedule(path, ("writes", "reads", "period_ns"))
    if not schedule["writes"] or not schedule["reads"]:
        raise MeasureError(f"{path}: schedule needs writes and reads")
    for write in schedule["writes"]:
        for key in ("assist_ns", "assist_fall_ns", "wordline_fall_ns"):
            if key not in write:
                raise MeasureError(f"{path}: a write has no {key}")
    if "held" not in schedule:
        raise MeasureError(f"{path}: schedule has no held cells")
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
        bitline_swing = 0.0
        lowest_supply = vdd
        supply_gap = 0.0
        assist = column(waves, "v(wa)")
        for write in schedule["writes"]:
            name = cell(write)
            one, zero = column(waves, f"v({name}.q)"), column(waves, f"v({name}.qb)")
            high, low = (one, zero) if write["data"] else (zero, one)
            fall = write["wordline_fall_ns"] * NS
            gap, when = write_gap(time, column(waves, f"v(wl{write['row']})"), high, low, vdd, fall, fall + period)
            label = f"row {write['row']} column {write['column']} data {write['data']}"

            # crossing against the end of the assist window
            start = write["assist_ns"] * NS
            assist_end = write["assist_fall_ns"] * NS
            ends = crossings(time, assist, vdd / 2, "fall")
            ends = ends[(ends >= assist_end) & (ends <= assist_end + period)]
            if ends.size != 1:
                raise MeasureError(f"write {label}: expected one fall of WA after {assist_end / NS:.3f} ns")
            flipped = flip_time(time, high, low, start, when)
            supply = column(waves, f"v(vddc{write['column']})")
            lowest_supply = min(lowest_supply, float(supply[(time >= start) & (time <= when)].min()))
            shortfall = supply_shortfall(time, supply, vdd, when)
            supply_gap = max(supply_gap, shortfall)
            print(f"write {label}: rail gap {gap:.2f} % at {when / NS:.3f} ns, flipped "
                  f"{(flipped - ends[0]) / NS:+.3f} ns from the fall of WA, column supply "
                  f"{shortfall * 1000:.1f} mV below VDDA at the wordline fall")
            gaps.append((label, gap))
            window = (write["time_ns"] * NS, write["time_ns"] * NS + 6 * period)
            for line in ("v(xdp.dl)", "v(xdp.dlb)"):
                swing = max(swing, peak(time, column(waves, line), *window))
            for line in (f"v(bl{write['column']})", f"v(blb{write['column']})"):
                bitline_swing = max(bitline_swing, peak(time, column(waves, line), *window))

        lost = []
        for held in schedule["held"]:
            level = value_at(time, column(waves, f"v({cell(held)}.q)"), time[-1])
            try:
                bit = logic_level(level, vdd)
            except MeasureError:
                bit = None
            if bit != held["data"]:
                lost.append(f"row {held['row']} column {held['column']}")
        if lost:
            raise MeasureError(f"{len(lost)} cells that were not written lost their data: {', '.join(lost)}")
        print(f"cells not written that kept their data: {len(schedule['held'])}")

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
        print(f"write_bitline_mv = {bitline_swing * 1000:.1f}")
        print(f"assist_vddc_min_mv = {lowest_supply * 1000:.1f}")
        print(f"assist_recovery_mv = {supply_gap * 1000:.2f}")
        print(f"rail_gap_pct = {gap:.3f}")
    except (MeasureError, WaveError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
