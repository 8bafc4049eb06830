#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from doolatch.measure import MeasureError
from doolatch.post.snm import curves
from doolatch.readout import load_schedule
from doolatch.snm import ButterflyError, butterfly, square
from doolatch.waves import WaveError, column, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
STIMULUS = ROOT / "benches" / "stimulus"
LIMITS = ROOT / "signoff" / "doolatch.limits.toml"
NS = 1e-9
DPI = 100
ROWS = 16
SELECTS = 4
READ_CORNER = "tt"
WRITE_CYCLES = 6

WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?: sample (?P<sample>\d+))?$")
WORST_WRITE = re.compile(r"^worst write: row (\d+) column (\d+) data ([01])\s*$", re.M)
LOGGED_SNM = re.compile(r"^snm_mv = (\S+)\s*$", re.M)


class PlotError(Exception):
    pass


# figures of the run

def load_values(path):
    """Every figure of a run's values.csv as dicts of row, corner, sample (None if none), value and unit."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    values = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise PlotError(f"{path}: header has no {', '.join(sorted(missing))} column")
        for number, record in enumerate(reader, start=2):
            if None in record or None in record.values():
                raise PlotError(f"{path}:{number}: {len(record)} fields where the header has {len(reader.fieldnames)}")
            match = WHERE.match(record["where"])
            if not match:
                raise PlotError(f"{path}:{number}: unreadable corner {record['where']!r}")
            try:
                value = float(record["value"])
            except ValueError:
                raise PlotError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path}:{number}: value is not finite")
            sample = match["sample"]
            values.append({"row": record["row"], "corner": match["corner"],
                           "sample": None if sample is None else int(sample),
                           "value": value, "unit": record.get("unit", "")})
    if not values:
        raise PlotError(f"{path}: no figures")
    return values


def figures(values, row):
    found = [entry for entry in values if entry["row"] == row]
    if not found:
        raise PlotError(f"values.csv has no figure of row {row}")
    return found


def worst(values, row, highest):
    """The entry of a row with the highest (or lowest) value; the first in file order wins a tie."""
    best = None
    for entry in figures(values, row):
        if best is None or (entry["value"] > best["value"] if highest else entry["value"] < best["value"]):
            best = entry
    return best


def by_corner(values, row, highest, corners):
    """Worst value of a row at each corner, over its samples; every corner given must have one."""
    result = {}
    for entry in figures(values, row):
        value, corner = entry["value"], entry["corner"]
        if corner not in result or (value > result[corner] if highest else value < result[corner]):
            result[corner] = value
    lacking = [corner for corner in corners if corner not in result]
    if lacking:
        raise PlotError(f"values.csv has no {row} figure at {', '.join(lacking)}")
    return {corner: result[corner] for corner in corners}


def logged(path, name):
    """A figure that a testbench printed as 'name = value' in one of its logs; missing or garbled fails."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines of {name}, one expected")
    try:
        value = float(found[0])
    except ValueError:
        raise PlotError(f"{path}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} is not finite")
    return value


def logged_by_corner(spec, bench, log_name, name, corners, highest=True):
    """A printed figure at each corner, the highest (or lowest) over the corner's sample folders."""
    result = {}
    for corner in corners:
        folders = sorted((spec / bench).glob(f"{corner}_sample_*")) or [spec / bench / corner]
        values = [logged(folder / log_name, name) for folder in folders]
        result[corner] = max(values) if highest else min(values)
    return result


def load_limits(path):
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in config.get("corner", [])]
    rows = {spec["name"]: spec for spec in config.get("spec", []) if "name" in spec}
    return corners, rows


def limit(limits, row):
    """Bound, value and corners of a specification row."""
    corners, rows = limits
    if row not in rows:
        raise PlotError(f"the limits have no row {row}")
    spec = rows[row]
    for bound in ("max", "min"):
        if bound in spec:
            return bound, float(spec[bound]), spec.get("corners", corners)
    raise PlotError(f"row {row} has no limit")


# schedules

def macro_read(schedule, time_ns=None):
    """A scheduled read, the output bit to show and where it sits in the array.

    Without a time, the first counted read is taken that changes the output and
    has no write in the WRITE_CYCLES before it, because the lifted data line of
    a write is still decaying in the first cycle of the next access. The bit shown is the lowest one
    that changes (bit 0 if none does), so Q has an edge.
    """
    period = schedule["period_ns"]
    writes = [write["time_ns"] for write in schedule["writes"]]
    previous = None
    for read in schedule["reads"]:
        changed = 0 if previous is None else (read["expected"] ^ previous)
        if time_ns is None:
            settled = not any(0 <= read["time_ns"] - when <= WRITE_CYCLES * period for when in writes)
            if read["counted"] and changed and settled:
                break
        elif abs(read["time_ns"] - time_ns) < 1e-3 * period:
            break
        previous = read["expected"]
    else:
        wanted = "counted read that changes the output" if time_ns is None else f"read at {time_ns} ns"
        raise PlotError(f"the schedule has no {wanted}")

    address = read["address"]
    if not 0 <= address < ROWS * SELECTS:
        raise PlotError(f"read at {read['time_ns']} ns: address {address} out of range")
    bit = (changed & -changed).bit_length() - 1 if changed else 0
    select = address % SELECTS
    cycles = schedule.get("read_cycles", 4)
    return {"time_ns": read["time_ns"], "address": address, "row": address // SELECTS,
            "select": select, "bit": bit, "column": SELECTS * bit + select,
            "start_ns": read["time_ns"] - period / 2, "stop_ns": read["time_ns"] + (cycles + 0.5) * period}


def worst_write(log_path):
    """Row, column and data of the write that the write post log names as the worst."""
    log_path = Path(log_path)
    if not log_path.is_file():
        raise PlotError(f"{log_path}: no such file")
    match = WORST_WRITE.search(log_path.read_text())
    if not match:
        raise PlotError(f"{log_path}: no line naming the worst write")
    return tuple(int(field) for field in match.groups())


def scheduled_write(schedule, row, column_index, data):
    for write in schedule["writes"]:
        if (write["row"], write["column"], write["data"]) == (row, column_index, data):
            period = schedule["period_ns"]
            return {**write, "start_ns": write["time_ns"] - period / 2,
                    "stop_ns": write["time_ns"] + (WRITE_CYCLES + 0.5) * period}
    raise PlotError(f"the write schedule has no write of {data} to row {row} column {column_index}")


# waveforms

def cut(waves, names, start_ns, stop_ns):
    """Time in ns and the named signals within a window, which the waveform must cover."""
    time = column(waves, "time")
    if time[0] > start_ns * NS or time[-1] < stop_ns * NS:
        raise PlotError(f"the waveform ({time[0] / NS:.1f} to {time[-1] / NS:.1f} ns) does not cover "
                        f"{start_ns:.1f} to {stop_ns:.1f} ns")
    inside = (time >= start_ns * NS) & (time <= stop_ns * NS)
    if np.count_nonzero(inside) < 10:
        raise PlotError(f"fewer than 10 points between {start_ns:.1f} and {stop_ns:.1f} ns")
    return time[inside] / NS, {label: column(waves, name)[inside] for label, name in names.items()}


# drawing

def traces(axes, time, signals, scale=1.0):
    for label, signal in signals.items():
        axes.plot(time, signal * scale, label=label, linewidth=1.2)
    axes.legend(loc="upper left", fontsize=8, ncol=len(signals))
    axes.grid(True, linewidth=0.4, alpha=0.5)


def save(figure, path, name):
    figure.savefig(path, dpi=DPI, metadata={"Description": f"generated by scripts/plots.py from sign-off run {name}"})
    plt.close(figure)
    print(f"{path}: {path.stat().st_size / 1024:.0f} kB")


def draw_read(data, name, path):
    read = data["read"]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.6), height_ratios=(1, 1.3))
    traces(upper, data["time"], data["logic"])
    upper.set_ylabel("voltage (V)")
    traces(lower, data["time"], data["analog"], scale=1e3)
    lower.set_ylabel("voltage (mV)")
    lower.set_xlabel("time (ns)")
    lower.set_xlim(read["start_ns"], read["stop_ns"])
    figure.suptitle(f"Read of address {read['address']} (row {read['row']}, column {read['column']}) "
                    f"at {read['time_ns']:g} ns, {READ_CORNER}, run {name}", fontsize=10)
    figure.tight_layout()
    save(figure, path, name)


def draw_write(data, name, path):
    write = data["write"]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.6))
    traces(upper, data["time"], data["control"])
    upper.set_ylabel("voltage (V)")
    traces(lower, data["time"], data["analog"])
    lower.set_ylabel("voltage (V)")
    lower.set_xlabel("time (ns)")
    lower.set_xlim(write["start_ns"], write["stop_ns"])
    figure.suptitle(f"Write of {write['data']} to row {write['row']} column {write['column']} at "
                    f"{write['time_ns']:g} ns, {data['corner']} sample {data['sample']} "
                    f"(rail gap {data['gap']:g} %), run {name}", fontsize=10)
    figure.tight_layout()
    save(figure, path, name)


def draw_butterfly(data, name, path):
    vin, q_out, qb_out = data["curves"]
    side, (q_corner, qb_corner) = data["side"], data["corner_point"]
    figure, axes = plt.subplots(figsize=(4.8, 4.8))
    axes.plot(q_out, vin, label="Q half (Q against QB)", linewidth=1.2)
    axes.plot(vin, qb_out, label="QB half (QB against Q)", linewidth=1.2)
    axes.add_patch(plt.Rectangle((q_corner, qb_corner), side, side, fill=False, color="black",
                                 linewidth=1.2, label=f"SNM {side * 1e3:.1f} mV"))
    axes.set_aspect("equal")
    axes.set_xlabel("Q (V)")
    axes.set_ylabel("QB (V)")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(True, linewidth=0.4, alpha=0.5)
    axes.set_title(f"Read butterfly, {data['corner']} sample {data['sample']}, run {name}", fontsize=10)
    figure.tight_layout()
    save(figure, path, name)


def draw_corners(data, name, path):
    figure, panels = plt.subplots(1, 3, figsize=(11, 3.4))
    for axes, (label, unit, digits, values, bound_level, beside) in zip(panels, data["panels"]):
        corners = list(values)
        positions = np.arange(len(corners))
        width = 0.38 if beside else 0.6
        shift = width / 2 if beside else 0.0
        axes.bar(positions - shift, list(values.values()), width=width, color="tab:blue", label="transistors")
        for position, value in zip(positions - shift, values.values()):
            axes.annotate(f"{value:.{digits}f}", (position, value), ha="center", va="bottom", fontsize=7)
        top = max(values.values())
        if beside:
            axes.bar(positions + shift, list(beside.values()), width=width, color="tab:orange", label="model")
            for position, value in zip(positions + shift, beside.values()):
                axes.annotate(f"{value:.{digits}f}", (position, value), ha="center", va="bottom", fontsize=7)
            top = max(top, *beside.values())
        if bound_level:
            bound, level = bound_level
            axes.axhline(level, color="tab:red", linestyle="--", linewidth=1.2,
                         label=f"limit, {'at most' if bound == 'max' else 'at least'} {level:g}")
            top = max(top, level)
        axes.set_xticks(positions, corners)
        axes.set_ylabel(f"{label} ({unit})" if unit else label)
        axes.set_ylim(0, 1.18 * top)
        axes.legend(loc="lower right", fontsize=7)
        axes.tick_params(axis="x", labelsize=8)
        axes.grid(True, axis="y", linewidth=0.4, alpha=0.5)
    figure.suptitle(f"Read access time with the model beside it, read energy at 1 GHz and read margin ratio "
                    f"by corner, run {name}", fontsize=10)
    figure.tight_layout()
    save(figure, path, name)


# collecting from the run folder

def read_data(spec, read_time):
    read = macro_read(load_schedule(STIMULUS / "macro.json"), read_time)
    waves = read_wrdata(spec / "macro" / READ_CORNER / "macro.txt")
    bit, index = read["bit"], read["column"]
    names = {"CLK": "v(clk)", f"Q{bit}": f"v(q{bit})",
             f"BL{index}": f"v(xdut.xcore.bl{index})", f"BLB{index}": f"v(xdut.xcore.blb{index})",
             f"DL{bit}": f"v(xdut.xcore.xdp{bit}.dl)", f"DLB{bit}": f"v(xdut.xcore.xdp{bit}.dlb)"}
    time, signals = cut(waves, names, read["start_ns"], read["stop_ns"])
    logic = {label: signals[label] for label in ("CLK", f"Q{bit}")}
    analog = {label: signal for label, signal in signals.items() if label not in logic}
    return {"read": read, "time": time, "logic": logic, "analog": analog}


def write_data(spec, values):
    worst_entry = worst(values, "write_flip", highest=True)
    if worst_entry["sample"] is None:
        raise PlotError("the worst write_flip figure names no sample")
    folder = spec / "write" / f"{worst_entry['corner']}_sample_{worst_entry['sample']}"
    row, index, bit = worst_write(folder / "post.log")
    schedule = load_schedule(STIMULUS / "write.json", ("writes", "period_ns"))
    write = scheduled_write(schedule, row, index, bit)
    waves = read_wrdata(folder / "write.txt")
    control = {f"WL{row}": f"v(wl{row})", "WA": "v(wa)"}
    analog = {"DL": "v(xdp.dl)", "DLB": "v(xdp.dlb)", f"BL{index}": f"v(bl{index})", f"BLB{index}": f"v(blb{index})"}
    time, signals = cut(waves, {**control, **analog}, write["start_ns"], write["stop_ns"])
    return {"write": write, "time": time, "corner": worst_entry["corner"], "sample": worst_entry["sample"],
            "gap": worst_entry["value"],
            "control": {label: signals[label] for label in control},
            "analog": {label: signals[label] for label in analog}}


def butterfly_data(spec, values):
    worst_entry = worst(values, "read_snm", highest=False)
    if worst_entry["sample"] is None:
        raise PlotError("the worst read_snm figure names no sample")
    folder = spec / "snm" / f"{worst_entry['corner']}_sample_{worst_entry['sample']}"
    log_path = folder / "post.log"
    if not log_path.is_file():
        raise PlotError(f"{log_path}: no such file")
    match = LOGGED_SNM.search(log_path.read_text())
    try:
        logged = float(match[1]) if match else None
    except ValueError:
        logged = None
    if logged is None:
        raise PlotError(f"{log_path}: no snm_mv line")

    # values.csv and the post log both round to 0.1 mV
    vin, q_out, qb_out = curves(folder / "snm_ground.txt")
    snm = butterfly(vin, q_out, qb_out)[0]
    side, corner_point = square(vin, q_out, qb_out)
    for label, figure in (("values.csv", worst_entry["value"]), ("the post log", logged)):
        if abs(snm * 1e3 - figure) > 0.051:
            raise PlotError(f"{folder}: butterfly gives {snm * 1e3:.2f} mV, {label} {figure} mV")
    if abs(side - snm) > 1e-9:
        raise PlotError(f"{folder}: square of {side * 1e3:.3f} mV against an SNM of {snm * 1e3:.3f} mV")
    return {"curves": (vin, q_out, qb_out), "side": side, "corner_point": corner_point,
            "corner": worst_entry["corner"], "sample": worst_entry["sample"]}


def corners_data(values, limits, spec):
    bound, level, corners = limit(limits, "read_access")
    access = by_corner(values, "read_access", True, corners)
    model = logged_by_corner(spec, "readpath", "command.log", "model_access_ns", corners)
    energy = logged_by_corner(spec, "macro", "post.log", "read_cycle_pj", corners)
    margin_bound, margin_level, _ = limit(limits, "read_margin")
    margin = by_corner(values, "read_margin", False, corners)
    return {"panels": [
        ("read access time", figures(values, "read_access")[0]["unit"], 2, access, (bound, level), model),
        ("read energy per access at 1 GHz", "pJ", 2, energy, None, None),
        ("read margin ratio", "", 1, margin, (margin_bound, margin_level), None)]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run folder.")
    parser.add_argument("run", nargs="?", default="build/signoff/doolatch", type=Path)
    parser.add_argument("--name", required=True, help="the run's name for the titles, such as its commit")
    parser.add_argument("--out", default=ROOT / "doc" / "img", type=Path)
    parser.add_argument("--read-time", type=float, help="time of the macro read to show, in ns")
    parser.add_argument("--limits", default=LIMITS, type=Path)
    arguments = parser.parse_args(argv)

    # every input is read before the first file is written
    spec = arguments.run / "spec"
    try:
        if not spec.is_dir():
            raise PlotError(f"{spec}: no such folder")
        values = load_values(spec / "values.csv")
        limits = load_limits(arguments.limits)
        drawings = [
            (draw_read, read_data(spec, arguments.read_time), "read.png"),
            (draw_write, write_data(spec, values), "write.png"),
            (draw_butterfly, butterfly_data(spec, values), "butterfly.png"),
            (draw_corners, corners_data(values, limits, spec), "corners.png"),
        ]
    except (PlotError, WaveError, MeasureError, ButterflyError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"plots: a schedule entry has no {error}", file=sys.stderr)
        return 1

    arguments.out.mkdir(parents=True, exist_ok=True)
    for draw, data, file_name in drawings:
        draw(data, arguments.name, arguments.out / file_name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
