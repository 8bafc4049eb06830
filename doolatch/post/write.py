import os
import sys
from pathlib import Path

from doolatch.measure import MeasureError, crossings, value_at
from doolatch.railgap import (flip_time, logic_level, lowest, node_split, peak_swing, supply_shortfall, worst_gap,
                              write_gap)
from doolatch.readout import load_schedule as load_read_schedule, supply_from_environment
from doolatch.waves import WaveError, column, read_wrdata

NS = 1e-9
SCHEDULE = Path("benches/stimulus/write.json")
WRITE_KEYS = ("time_ns", "row", "column", "data", "assist_ns", "clamp_end_ns", "assist_fall_ns",
              "wordline_fall_ns", "end_ns")
DATA_LINES = ("v(xdp.dl)", "v(xdp.dlb)")


def load_schedule(path):
    schedule = load_read_schedule(path, ("writes", "reads", "period_ns", "held"))
    if not schedule["writes"] or not schedule["reads"]:
        raise MeasureError(f"{path}: schedule needs writes and reads")
    for write in schedule["writes"]:
        for key in WRITE_KEYS:
            if key not in write:
                raise MeasureError(f"{path}: a write has no {key}")
    return schedule


def cell(entry):
    return f"xr{entry['row']}c{entry['column']}"


def label(write):
    return f"row {write['row']} column {write['column']} data {write['data']}"


def assist_fall(time, assist, vdd, nominal, period):
    falls = crossings(time, assist, vdd / 2, "fall")
    falls = falls[(falls >= nominal) & (falls <= nominal + period)]
    if falls.size != 1:
        raise MeasureError(f"expected one fall of WA between {nominal / NS:.3f} and {(nominal + period) / NS:.3f} ns")
    return float(falls[0])


def measure_write(waves, write, vdd, period):
    """Figures of one write: rail gap, node split at the end of the clamped step, flip, supply and swings."""
    time = column(waves, "time")
    name, select = cell(write), write["column"]
    one, zero = column(waves, f"v({name}.q)"), column(waves, f"v({name}.qb)")
    high, low = (one, zero) if write["data"] else (zero, one)
    fall = write["wordline_fall_ns"] * NS
    gap, when = write_gap(time, column(waves, f"v(wl{write['row']})"), high, low, vdd, fall, fall + period)

    # the clamped step ends where the column is released into the driver
    release = write["clamp_end_ns"] * NS
    split = node_split(time, one, zero, release)
    flipped = flip_time(time, high, low, write["assist_ns"] * NS, when)
    restore = assist_fall(time, column(waves, "v(wa)"), vdd, write["assist_fall_ns"] * NS, period)
    supply = column(waves, f"v(vddc{select})")
    start, stop = write["time_ns"] * NS, write["end_ns"] * NS + period / 2
    bitline, bitline_peak = peak_swing(time, {f"BL{select}": column(waves, f"v(bl{select})"),
                                              f"BLB{select}": column(waves, f"v(blb{select})")}, start, stop)
    dataline, dataline_peak = peak_swing(time, {"DL": column(waves, DATA_LINES[0]),
                                                "DLB": column(waves, DATA_LINES[1])}, start, stop)
    return {"label": label(write), "gap": gap, "when": when, "split": split, "flipped": flipped,
            "after_release": flipped - release, "after_restore": flipped - restore,
            "lowest_supply": lowest(time, supply, write["assist_ns"] * NS, when),
            "shortfall": supply_shortfall(time, supply, vdd, when),
            "bitline": (bitline, bitline_peak), "dataline": (dataline, dataline_peak)}


def lost_cells(waves, held, vdd):
    time = column(waves, "time")
    lost = []
    for entry in held:
        level = value_at(time, column(waves, f"v({cell(entry)}.q)"), time[-1])
        try:
            bit = logic_level(level, vdd)
        except MeasureError:
            bit = None
        if bit != entry["data"]:
            lost.append(f"row {entry['row']} column {entry['column']}")
    return lost


def read_back(waves, reads, vdd):
    time = column(waves, "time")
    lines, errors = [], 0
    for read in reads:
        level = value_at(time, column(waves, "v(q)"), read["sample_ns"] * NS)
        try:
            bit = logic_level(level, vdd)
        except MeasureError as error:
            bit, note = None, f" ({error})"
        else:
            note = ""
        errors += bit != read["expected"]
        lines.append(f"read row {read['row']} column {read['column']}: expected {read['expected']} "
                     f"read {'x' if bit is None else bit}{note}")
    return lines, errors


def report(waves, schedule, vdd):
    """Lines to print and the figures; a write that does not flip, a lost cell or a wrong read raises."""
    period = schedule["period_ns"] * NS
    lines, results = [], []
    for write in schedule["writes"]:
        result = measure_write(waves, write, vdd, period)
        results.append(result)
        (bitline, bitline_peak), (dataline, dataline_peak) = result["bitline"], result["dataline"]
        lines.append(
            f"write {result['label']}: |Q - QB| {result['split'] * 1000:.1f} mV at the end of the clamped step, "
            f"flipped at {result['flipped'] / NS:.3f} ns ({result['after_release'] / NS:+.3f} ns from the release, "
            f"{result['after_restore'] / NS:+.3f} ns from the fall of WA), lowest VDDC "
            f"{result['lowest_supply'] * 1000:.1f} mV, peak {bitline} {bitline_peak * 1000:.1f} mV, "
            f"peak {dataline} {dataline_peak * 1000:.1f} mV, rail gap {result['gap']:.2f} % at "
            f"{result['when'] / NS:.3f} ns, column supply {result['shortfall'] * 1000:.1f} mV below VDDA there")

    lost = lost_cells(waves, schedule["held"], vdd)
    if lost:
        raise MeasureError(f"{len(lost)} cells that were not written lost their data: {', '.join(lost)}")
    lines.append(f"cells not written that kept their data: {len(schedule['held'])}")
    read_lines, errors = read_back(waves, schedule["reads"], vdd)
    lines += read_lines
    if errors:
        raise MeasureError(f"{errors} of {len(schedule['reads'])} reads after the writes came back wrong")

    worst_label, gap = worst_gap([(result["label"], result["gap"]) for result in results])
    bitline = max(result["bitline"][1] for result in results)
    dataline = max(result["dataline"][1] for result in results)
    lines.append(f"worst write: {worst_label}")
    figures = {
        "write_swing_mv": max(bitline, dataline) * 1000,
        "write_bitline_mv": bitline * 1000,
        "write_dataline_mv": dataline * 1000,
        "clamp_split_mv": max(result["split"] for result in results) * 1000,
        "assist_vddc_min_mv": min(result["lowest_supply"] for result in results) * 1000,
        "assist_recovery_mv": max(result["shortfall"] for result in results) * 1000,
        "rail_gap_pct": gap,
    }
    return lines, figures


def main():
    try:
        vdd = supply_from_environment()
        schedule = load_schedule(SCHEDULE)
        waves = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "write.txt")
        lines, figures = report(waves, schedule, vdd)
    except (MeasureError, WaveError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
