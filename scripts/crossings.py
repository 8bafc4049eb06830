#!/usr/bin/env python3
import argparse
import datetime
import hashlib
import importlib.util
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path("build/crossings")
MODELS_CONFIG = "signoff/doolatch.toml"
DATAPATH_CONFIG = "signoff/datapath.toml"
PAGE = ROOT / "doc" / "crossings.md"

# signoff refuses --samples 1, so the mismatch benches run the smallest draw it takes
SAMPLES = 2


@dataclass
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    corner: str
    at: dict = field(default_factory=dict)
    wire_scale: float = 1.0

    @property
    def label(self):
        text = f"{self.process} {self.vdd:.2f} V {self.temp:g} C"
        if self.wire_scale != 1.0:
            text += f", wire loads {round((self.wire_scale - 1) * 100):+d} %"
        return text


CROSSINGS = [
    Crossing("ss_hot", "ss", 1.08, 85, "ss_cold", {"temp": 85}),
    Crossing("ss_cold_high", "ss", 1.32, -40, "ss_cold", {"vdd": 1.32, "vddd": 1.32}),
    Crossing("ff_hot_low", "ff", 1.08, 85, "ff_hot", {"vdd": 1.08, "vddd": 1.08}),
    Crossing("ff_cold", "ff", 1.32, -40, "ff_hot", {"temp": -40}),
    Crossing("sf_hot_high", "sf", 1.32, 85, "sf_cold", {"vdd": 1.32, "vddd": 1.32, "temp": 85}),
    Crossing("fs_cold_high", "fs", 1.32, -40, "fs_hot", {"vdd": 1.32, "vddd": 1.32, "temp": -40}),
    Crossing("tt_wire_plus30", "tt", 1.2, 27, "tt", wire_scale=1.3),
    Crossing("tt_wire_minus30", "tt", 1.2, 27, "tt", wire_scale=0.7),
]


@dataclass
class Bench:
    name: str
    config: str
    figure: str
    rows: list
    samples: bool = False


BENCHES = [
    Bench("snm", MODELS_CONFIG, "snm_mv", ["read_snm"], samples=True),
    Bench("write", MODELS_CONFIG, "rail_gap_pct", ["write_flip"], samples=True),
    Bench("decode", MODELS_CONFIG, "rows_ok", ["decode_rows"]),
    Bench("slice", DATAPATH_CONFIG, "reads_ok", ["slice_read"]),
    Bench("footer", MODELS_CONFIG, "clamp_mv", ["sleep_clamp_low", "sleep_clamp_high"]),
]


def load_config(config):
    with open(ROOT / config, "rb") as handle:
        source = tomllib.load(handle)
    if "include" in source:
        included = load_config(source["include"])
        for key, value in included.items():
            if isinstance(value, list) and isinstance(source.get(key), list):
                source[key] = value + source[key]
            else:
                source.setdefault(key, value)
    return source


def row_limit(config, name):
    """Return the limit text of a specification row as signoff's table prints it, and its unit."""
    row = next(spec for spec in load_config(config)["spec"] if spec["name"] == name)
    bound = f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"
    return bound, row.get("unit", "")


def row_about(config, name):
    """The text by which signoff's table names a row."""
    return next(spec for spec in load_config(config)["spec"] if spec["name"] == name).get("about", "")


# the output load is the specification's test load, not a wire estimate
KEPT_CAPACITORS = {"CQ"}

SCALED_INCLUDES = {
    "cells/doolatch_array.spice": "doolatch_array.spice",
    "benches/rowdec_fixture.inc": "rowdec_fixture.inc",
}
SCALED_CELLS = {"doolatch_rowdec": "doolatch_rowdec.spice"}


@dataclass
class Result:
    value: str = ""
    statuses: dict = field(default_factory=dict)
    problem: str = ""


def log(text):
    print(text, flush=True)


def at_arguments(at):
    arguments = []
    for name, value in at.items():
        arguments += ["--at", f"{name}={value:g}"]
    return arguments


# wire-load copies

CAPACITOR = re.compile(r"^(C\S*)(\s+\S+\s+\S+\s+)([0-9.]+(?:e-?\d+)?)([fp])(\s*(?:\*.*|\$.*)?)$", re.IGNORECASE)


def scale_capacitors(text, scale):
    lines = []
    control = False
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            control = True
        elif word.startswith(".endc"):
            control = False
        elif line[:1] in ("c", "C") and not control:
            match = CAPACITOR.match(line)
            if not match:
                raise ValueError(f"capacitor line not understood: {line}")
            name, nodes, value, prefix, rest = match.groups()
            if name.upper() not in KEPT_CAPACITORS:
                line = f"{name}{nodes}{float(value) * scale:.4g}{prefix}{rest}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def repoint_includes(text, folder):
    for original, copy in SCALED_INCLUDES.items():
        text = text.replace(f".include {original}", f".include {folder / copy}")
    return text


def array_copy(scale, folder):
    spec = importlib.util.spec_from_file_location("gen_array_copy", ROOT / "scripts" / "gen_array.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    for name in ("BITLINE_FF_PER_UM", "WORDLINE_FF_PER_UM", "SUPPLY_FF_PER_UM", "NWELL_FF_PER_CELL"):
        setattr(generator, name, getattr(generator, name) * scale)
    text = generator.netlist()
    bitcell = os.path.relpath(ROOT / "cells" / "doolatch_bitcell.spice", ROOT / folder)
    text = text.replace(".include doolatch_bitcell.spice", f".include {bitcell}")
    _, rest = text.split("\n", 1)
    return f"* written by scripts/crossings.py from scripts/gen_array.py, every wire load times {scale:g}\n{rest}"


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + " }"
    raise TypeError(f"no TOML form for {value!r}")


def toml_table(header, table):
    return [header] + [f"{key} = {toml_value(value)}" for key, value in table.items()] + [""]


def scratch_config(config, scale, folder, layout):
    """Write a copy of a configuration whose decks and estimated loads are scaled copies."""
    with open(ROOT / config, "rb") as handle:
        source = tomllib.load(handle)
    benches = [bench for bench in source["bench"] if any(bench["name"] == b.name for b in BENCHES)]
    names = {bench["name"] for bench in benches}
    lines = [f"include = {toml_value(source['include'])}", ""]
    if "spice" in source:
        lines += toml_table("[spice]", source["spice"])
    for cell in source["cell"]:
        cell = dict(cell)
        if cell["name"] in SCALED_CELLS:
            copy = folder / SCALED_CELLS[cell["name"]]
            (ROOT / copy).write_text(scale_capacitors((ROOT / cell["schematic"]).read_text(), scale))
            cell["schematic"] = str(copy)
        if "layout" in cell:
            if layout:
                cell["layout"] = str(layout)
            else:
                cell.pop("layout")
        lines += toml_table("[[cell]]", cell)
    for bench in benches:
        bench = dict(bench)
        deck = folder / Path(bench["deck"]).name
        text = repoint_includes((ROOT / bench["deck"]).read_text(), folder)
        (ROOT / deck).write_text(scale_capacitors(text, scale))
        bench["deck"] = str(deck)
        lines += toml_table("[[bench]]", bench)
    for spec in source.get("spec", []):
        if spec["figure"].split(".")[0] in names:
            lines += toml_table("[[spec]]", spec)
    target = folder / Path(config).name
    (ROOT / target).write_text("\n".join(lines))
    return str(target)


def prepare_wire_copies(crossing, layout):
    folder = BUILD / crossing.name / "netlists"
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    scale = crossing.wire_scale
    (ROOT / folder / "doolatch_array.spice").write_text(array_copy(scale, folder))
    fixture = (ROOT / "benches" / "rowdec_fixture.inc").read_text()
    (ROOT / folder / "rowdec_fixture.inc").write_text(scale_capacitors(fixture, scale))
    return {
        MODELS_CONFIG: scratch_config(MODELS_CONFIG, scale, folder, layout),
        DATAPATH_CONFIG: scratch_config(DATAPATH_CONFIG, scale, folder, layout),
    }


# runs

def snapshot_layout():
    """Copy the slice's GDS and point a configuration at the copy, so that every run sees one drawing."""
    folder = BUILD / "layout"
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    cell = next(cell for cell in load_config(DATAPATH_CONFIG)["cell"] if "layout" in cell)
    drawn = ROOT / cell["layout"]
    if not drawn.is_file():
        return None, None, ""
    copy = folder / drawn.name
    shutil.copyfile(drawn, ROOT / copy)
    digest = hashlib.sha256((ROOT / copy).read_bytes()).hexdigest()[:12]
    stamp = datetime.datetime.fromtimestamp(drawn.stat().st_mtime, datetime.timezone.utc)
    described = f"{cell['layout']} of {stamp:%Y-%m-%d %H:%M} UTC, SHA-256 {digest}"
    return copy, scratch_config(DATAPATH_CONFIG, 1.0, folder, copy), described


def layout_passes_lvs(config):
    out = BUILD / "slice_lvs"
    command = ["signoff", "run", "-j", "1", config, "--only", "lvs", "--out", str(out)]
    subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    try:
        report = json.loads((ROOT / out / "report.json").read_text())
        return report["checks"]["lvs"]["status"] == "pass"
    except (OSError, KeyError, ValueError):
        return False


def crossing_folder(crossing, supplies):
    """The name of signoff's run folder for the crossing's own conditions."""
    settings = {name: value for name, value in crossing.at.items() if name in ("temp", *supplies)}
    return "_".join([crossing.corner] + [f"{name}_{float(value) if name == 'temp' else value}"
                                         for name, value in sorted(settings.items())])


def header_problem(run_folder, crossing, supplies):
    """Name the first header setting of a run that is not at the crossing's conditions."""
    # rows with conditions of their own run in folders of their own, which the crossing does not judge
    own = crossing_folder(crossing, supplies)
    decks = sorted(deck for deck in (ROOT / run_folder / "spec").glob("*/*/run.sp")
                   if deck.parent.name == own or deck.parent.name.startswith(own + "_sample_"))
    if not decks:
        return "no run deck"
    for deck in decks:
        settings = {}
        for line in deck.read_text().splitlines()[:40]:
            words = line.split()
            if len(words) == 3 and words[0] == ".lib" and words[1].endswith("cornerMOSlv.lib"):
                settings["process"] = words[2].removeprefix("mos_").removesuffix("_mismatch")
            elif len(words) == 2 and words[0] == ".temp":
                settings["temp"] = float(words[1])
            elif len(words) == 2 and words[0] == ".param" and "=" in words[1]:
                name, value = words[1].split("=", 1)
                if name in supplies:
                    settings[name] = float(value)
        expected = {"process": crossing.process, "temp": float(crossing.temp)}
        expected.update({name: crossing.vdd for name in supplies})
        for name, value in expected.items():
            if settings.get(name) != value:
                return f"{deck.parent.name}: {name} is {settings.get(name)}, not {value}"
    return ""


def deck_uses(config, bench, name):
    with open(ROOT / config, "rb") as handle:
        source = tomllib.load(handle)
    deck = next(entry["deck"] for entry in source["bench"] if entry["name"] == bench)
    return "{" + name + "}" in deck_text(ROOT / deck)


def deck_text(path):
    text = path.read_text()
    parts = [text]
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            for candidate in (ROOT / words[1], path.parent / words[1]):
                if candidate.is_file():
                    parts.append(deck_text(candidate))
                    break
    return "\n".join(parts)


def read_table(path):
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise ValueError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    return [dict(zip(header, (cell.strip() for cell in line.strip("|").split("|")))) for line in lines[2:]]


def collect(bench, out):
    result = Result()
    table = ROOT / out / "spec" / "table.md"
    if not table.exists():
        result.problem = "no table"
        return result
    entries = read_table(table)
    for row in bench.rows:
        limit, _ = row_limit(bench.config, row)
        # a row of the same bench with conditions of its own prints the same limit
        about = row_about(bench.config, row)
        matches = [entry for entry in entries if entry.get("Limit") == limit and entry.get("Row") == about]
        if len(matches) != 1:
            result.statuses[row] = "not in table"
            continue
        entry = matches[0]
        result.statuses[row] = entry.get("Status", "")
        if entry.get("Worst"):
            result.value = entry["Worst"]
    return result


def simulate(bench, crossing, config, schematic):
    out = BUILD / crossing.name / bench.name

    # signoff refuses to set a parameter that the deck never reads (the snm deck has no VDDD)
    supplies = ["vdd"] + (["vddd"] if deck_uses(config, bench.name, "vddd") else [])
    at = {name: value for name, value in crossing.at.items() if name != "vddd" or "vddd" in supplies}

    command = ["signoff", "sim", "-j", "1", config, bench.name, "--corner", crossing.corner,
               *at_arguments(at), "--out", str(out)]
    if bench.samples:
        command += ["--samples", str(SAMPLES)]
    if schematic:
        command.append("--schematic")
    log(f"start  {crossing.name} {bench.name}")
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / BUILD / crossing.name).mkdir(parents=True, exist_ok=True)
    (ROOT / BUILD / crossing.name / f"{bench.name}.log").write_text(
        " ".join(command) + "\n" + run.stdout + run.stderr + f"exit {run.returncode}\n")
    result = collect(bench, out)
    problem = header_problem(out, crossing, supplies)
    if problem and not result.problem:
        result.problem = f"wrong conditions ({problem})"
    if not result.problem and run.returncode not in (0, 1):
        result.problem = f"signoff exit {run.returncode}"
    log(f"done   {crossing.name} {bench.name}: {result.value or '-'} {result.statuses} {result.problem}")
    return result


def footer_ready(attempts, wait):
    probe = BENCHES[-1]
    tt = Crossing("footer_probe", "tt", 1.2, 27, "tt")
    for attempt in range(1, attempts + 1):
        result = simulate(probe, tt, MODELS_CONFIG, False)
        if result.value and not result.problem:
            return True
        if attempt < attempts:
            log(f"footer gives no figure at tt yet (attempt {attempt} of {attempts}), waiting {wait} s")
            time.sleep(wait)
    return False


# page

def cell_text(bench, result):
    if result is None:
        return "not run"
    if result.problem:
        return f"**no figure** ({result.problem})"
    if not result.value:
        status = "; ".join(sorted(set(result.statuses.values()))) or "no value"
        return f"**no figure** ({status})"
    missed = [name for name, status in result.statuses.items() if not status.startswith("met")]
    text = result.value
    if missed:
        text = f"**{text} MISSED** ({', '.join(missed)})"
    return text


def write_page(results, layout, footer_run, footer_attempts):
    today = datetime.date.today().isoformat()
    heads = []
    for bench in BENCHES:
        limits = [row_limit(bench.config, row) for row in bench.rows]
        unit = f" ({limits[0][1]})" if limits[0][1] else ""
        rows = ", ".join(f"{row} {limit}" for row, (limit, _) in zip(bench.rows, limits))
        heads.append(f"{bench.name}.{bench.figure}{unit}, {rows}")
    lines = [
        "# Crossings",
        "",
        "The sign-off corners pair the slow process with low supply and cold, and the fast process with "
        "high supply and heat, which is where access time and leakage are worst. The specification's ranges "
        "(VDDA 1.08 to 1.32 V, -40 to 85 C) also allow the other pairings, in which a circuit that relies on "
        "one device being stronger than another can lose its margin. Each block's shortest testbench is "
        "therefore run once at each crossing below, outside CI. The crossings are the slow process hot at "
        "low supply and cold at high supply, the fast process hot at low supply and cold at high supply, "
        "the skewed processes at high supply with the opposite temperature of their corner, and the typical "
        "corner with every estimated wire capacitor at +30 % and -30 % of its value. The design has no kit "
        "resistor or capacitor, so its estimated wire capacitors are the passives that are moved against "
        "the transistors.",
        "",
        "## Conditions",
        "",
        "Every run takes its process models and passives from a sign-off corner and moves only the supply "
        "(VDDA and VDDD together) and the temperature. The header of every run deck is compared with the "
        "intended process, supply and temperature, and a run whose header differs is given no figure. "
        f"The mismatch testbenches (snm, write) run {SAMPLES} samples, the fewest that signoff accepts, "
        "and the table gives the worst of them.",
        "",
        "For the wire-load cases every capacitor in the testbenches, in the row decoder and in the array "
        "netlist is scaled, including the gate share of the lumped wordline loads. The 10 fF output load "
        "is the specification's test load and is left as it is. The copies and their configurations are "
        "written under build/crossings/ and no product file is changed. The snm testbench contains no "
        "capacitor and the footer's clamp level is an operating point, so their wire-load figures repeat tt.",
        "",
        "The snm, write, decode and footer figures come from the schematic. "
        + (f"The slice figures come from the extracted layout of the data path slice ({layout}), which "
           "was copied once before the runs and passed LVS. In the wire-load cases only the testbench's bitline and column supply loads "
           "are scaled, while the slice's own wiring stays as extracted."
           if layout else
           "The slice figures also come from the schematic, because its layout did not pass LVS before "
           "the runs."),
        "",
        "## Results",
        "",
        f"The table was made on {today} by `.venv/bin/python scripts/crossings.py` (or `make crossings`). "
        "A missed row is marked MISSED in bold, and a run that failed or printed no figure is marked no "
        "figure, never as met.",
        "",
        "| Crossing | " + " | ".join(heads) + " |",
        "|---" * (len(BENCHES) + 1) + "|",
    ]
    for crossing in CROSSINGS:
        cells = [cell_text(bench, results.get((crossing.name, bench.name))) for bench in BENCHES]
        lines.append(f"| {crossing.label} | " + " | ".join(cells) + " |")
    lines.append("")
    if not footer_run:
        lines += [
            f"The footer testbench gave no figure at tt in {footer_attempts} attempts before the crossings, "
            "so its column was not run.",
            "",
        ]
    lines += [
        "Each run leaves its deck, logs and signoff's own table under build/crossings/CROSSING/BENCH/.",
        "",
    ]
    PAGE.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", type=int, default=2, choices=(1, 2))
    parser.add_argument("--footer-attempts", type=int, default=3)
    parser.add_argument("--footer-wait", type=int, default=300)
    arguments = parser.parse_args()
    os.chdir(ROOT)
    (ROOT / BUILD).mkdir(parents=True, exist_ok=True)

    layout, layout_config, layout_text = snapshot_layout()
    if layout and not layout_passes_lvs(layout_config):
        layout = None
    log(f"slice layout: {layout_text or 'none'}, used: {bool(layout)}")

    configs = {}
    for crossing in CROSSINGS:
        if crossing.wire_scale != 1.0:
            configs[crossing.name] = prepare_wire_copies(crossing, layout)
        elif layout:
            configs[crossing.name] = {DATAPATH_CONFIG: layout_config}

    def job(bench, crossing):
        config = configs.get(crossing.name, {}).get(bench.config, bench.config)
        return (crossing.name, bench.name), simulate(bench, crossing, config, bench.name == "slice" and not layout)

    results = {}
    with ThreadPoolExecutor(max_workers=arguments.j) as pool:
        futures = [pool.submit(job, bench, crossing) for bench in BENCHES[:-1] for crossing in CROSSINGS]
        for future in futures:
            key, result = future.result()
            results[key] = result

    # footer last: its copies are taken only once it runs at tt
    footer = BENCHES[-1]
    footer_run = footer_ready(arguments.footer_attempts, arguments.footer_wait)
    if footer_run:
        for crossing in CROSSINGS:
            if crossing.wire_scale != 1.0:
                configs[crossing.name].update(prepare_wire_copies(crossing, layout))
        with ThreadPoolExecutor(max_workers=arguments.j) as pool:
            futures = [pool.submit(job, footer, crossing) for crossing in CROSSINGS]
            for future in futures:
                key, result = future.result()
                results[key] = result

    write_page(results, layout_text if layout else "", footer_run, arguments.footer_attempts)
    log(f"wrote {PAGE.relative_to(ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
