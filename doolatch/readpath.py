import argparse
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from doolatch import offset, readmodel
from doolatch.measure import MeasureError
from doolatch.readout import load_schedule, signoff_environment
from doolatch.waves import WaveError, read_wrdata
from model import ModelError
from model.access import ReadPath, error_pct, fit_regeneration, word_access
from model.failure import draw, log10_rate, resolved_below

UA = 1e-6
ROWS = 16
COLUMNS = 16


class ReadpathError(RuntimeError):
    pass


def states(seed=1):
    """Stored value of every cell in the first state; the second state is its inverse."""
    generator = np.random.default_rng(seed)
    return generator.integers(0, 2, size=(ROWS, COLUMNS))


def inline(path):
    """A level above the leaf cells, without its own includes, which would bring the leaves back in
    and override the netlist that signoff supplies."""
    return "\n".join(line for line in Path(path).read_text().splitlines()
                     if not line.lower().startswith(".include"))


def cell_deck(header, netlist, root, stored, supply, one_level=0.0, zero_level=0.0):
    """Array alone, read one wordline at a time by operating points.

    Each column's bitline on the side of the stored 1 is held at one_level and the other at
    zero_level (volts), the levels that the sense inputs take in a read at that corner.
    """
    lines = ["Doolatch cell currents: every cell of the array read into grounded bitlines",
             f".include {header}", f".include {netlist}",
             inline(root / "cells/doolatch_bitcell.spice"), inline(root / "cells/doolatch_array.spice"),
             "VVDDA VDDA 0 {vdd}"]
    lines += [f"VWL{row} WL{row} 0 0" for row in range(ROWS)]
    lines += [f"VBL{column} BL{column} 0 0" for column in range(COLUMNS)]
    lines += [f"VBLB{column} BLB{column} 0 0" for column in range(COLUMNS)]
    wordlines = " ".join(f"WL{row}" for row in range(ROWS))
    bitlines = " ".join(f"BL{column}" for column in range(COLUMNS))
    complements = " ".join(f"BLB{column}" for column in range(COLUMNS))
    supplies = " ".join("VDDA" for _ in range(COLUMNS))
    lines.append(f"XARRAY {wordlines} {bitlines} {complements} {supplies} 0 0 doolatch_array")
    for row in range(ROWS):
        for column in range(COLUMNS):
            node = f"xarray.xr{row}c{column}"
            high = "{vdd}" if stored[row, column] else "0"
            low = "0" if stored[row, column] else "{vdd}"
            lines.append(f".nodeset v({node}.q)={high} v({node}.qb)={low}")
    lines += [".control", "set num_threads=1"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            high, low = (one_level, zero_level) if stored[row, column] else (zero_level, one_level)
            lines += [f"alter VBL{column} dc={high:.5f}", f"alter VBLB{column} dc={low:.5f}"]
        lines += [f"alter VWL{row} dc={supply}", "op"]
        for column in range(COLUMNS):
            lines += [f"let bl = i(VBL{column})", f"let blb = i(VBLB{column})",
                      f'echo "cell {row} {column} $&bl $&blb"']
        lines.append(f"alter VWL{row} dc=0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_cells(text):
    """Bitline currents of every cell from the echo lines of the cell deck, as arrays [row, column]."""
    bitline = np.full((ROWS, COLUMNS), np.nan)
    complement = np.full((ROWS, COLUMNS), np.nan)
    for match in re.finditer(r"^cell (\d+) (\d+) (\S+) (\S+)\s*$", text, re.MULTILINE):
        row, column = int(match.group(1)), int(match.group(2))
        try:
            bitline[row, column] = float(match.group(3))
            complement[row, column] = float(match.group(4))
        except (ValueError, IndexError):
            raise ReadpathError(f"unreadable cell line: {match.group(0).strip()}") from None
    if np.isnan(bitline).any() or np.isnan(complement).any():
        raise ReadpathError("cell deck gave no current for some cells")
    return bitline, complement


def differential(bitline, complement, stored):
    """Read current of each cell in the direction its data should give, in amperes.

    A source that delivers current into a bitline shows it as positive at the
    grounded bitline source. The current on the side of the node holding 1 less
    that on the other side is positive for a cell that reads right; a cell that
    the read flipped comes out negative.
    """
    bitline, complement = np.asarray(bitline), np.asarray(complement)
    stored = np.asarray(stored)
    if bitline.shape != complement.shape or bitline.shape != stored.shape:
        raise ReadpathError("current and state arrays differ in shape")
    return np.where(stored == 1, bitline - complement, complement - bitline)


def margin_ratio(worst_current, sigma):
    if not sigma > 0:
        raise ReadpathError(f"offset sigma must be positive, got {sigma}")
    return worst_current / sigma


def run_ngspice(deck_text, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / offset.KIT_SPICEINIT
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise ReadpathError(f"ngspice failed on {name}; see {folder / (name + '.log')}")
    return log


SCHEMATIC_SLICE = "doolatch_datapath_schematic"


def slice_read_deck(header, netlist, root):
    """The slice read check with the signoff header and netlist in place of the models and leaf cells.

    The check probes the threshold of the latch's input device, which only the schematic names,
    so it reads through the schematic slice under a name of its own, beside the netlist's slice.
    """
    source = (root / "benches/slice_read.sp").read_text().splitlines()
    body = []
    for line in source[1:]:
        if line.lower().startswith(".include "):
            target = line.split(None, 1)[1].strip()
            body.append(inline(root / target) if target.startswith("cells/") else f".include {root / target}")
        else:
            body.append(line.replace(" doolatch_datapath", f" {SCHEMATIC_SLICE}"))
    slice_cells = [inline(root / "cells" / f"doolatch_{name}.spice") for name in ("colmux", "sense", "write")]
    slice_cells.append(inline(root / "cells/doolatch_datapath.spice").replace("doolatch_datapath", SCHEMATIC_SLICE))
    return "\n".join([source[0], f".include {header}", f".include {netlist}"] + slice_cells + body) + "\n"


def printed(log, name):
    """A figure that a deck printed as 'name = value'; a missing or unreadable one raises."""
    found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise ReadpathError(f"the transistor read printed no {name}")
    try:
        return float(found.group(1))
    except ValueError:
        raise ReadpathError(f"the transistor read printed {name} = {found.group(1)!r}") from None


def phase_table(root):
    """The read's phase table from the sequencer's Python model, which its cocotb testbench checks against the RTL."""
    spec = importlib.util.spec_from_file_location("phase_model", root / "rtl/tb/phase_model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.READ


def read_cells(address, word, stored_states, currents):
    """Differential current (A) of each cell that a read of address takes, in the state that gives word.

    stored_states and currents hold the cell decks' states and currents; each cell is
    taken from the deck in which it holds its bit of word.
    """
    row, select = address >> 2, address & 3
    cells = []
    for bit in range(readmodel.SLICES):
        column = readmodel.SLICES * bit + select
        value = (word >> bit) & 1
        found = [current[row, column] for stored, current in zip(stored_states, currents)
                 if stored[row, column] == value]
        if not found:
            raise ReadpathError(f"no cell deck holds {value} at row {row}, column {column}")
        cells.append(found[0])
    return cells


def model_path(period, sae_cycles, clock_to_sae, records):
    """The read path's parameters from the sequencer and regeneration runs."""
    def mean(name, rising=None):
        values = [record[name] for record in records if rising is None or record["rising"] == rising]
        if not values:
            raise ReadpathError(f"no {name} delays")
        return float(np.mean(values))
    currents = [record["current"] for record in records]
    delays = [record["regeneration"] for record in records]
    return ReadPath(period=period, sae_cycles=sae_cycles, clock_to_sae=clock_to_sae,
                    sae_buffer=mean("sae_buffer"), regeneration=fit_regeneration(currents, delays),
                    latch_rise=mean("latch", True), latch_fall=mean("latch", False),
                    driver_rise=mean("driver", True), driver_fall=mean("driver", False))


def run_model(header, netlist, root, folder, supply, cell_mean, stored_states, currents):
    """Block runs of the read path at this corner, the model's access time, and the transistor read it is compared with."""
    netlist_text = Path(netlist).read_text()
    schedule = load_schedule(root / "benches/stimulus/readpath.json")
    read = phase_table(root)
    period = schedule["period_ns"] * readmodel.NS

    run_ngspice(readmodel.template_deck(root / "benches/readpath_sequencer.sp", header, netlist, root, inline),
                folder, "sequencer")
    clock_to_sae = readmodel.clock_to_sae(read_wrdata(folder / "readpath_sequencer.txt"), schedule, supply,
                                          read.sae[0])

    differences = [fraction * cell_mean for fraction in readmodel.REGEN_FRACTIONS]
    run_ngspice(readmodel.regen_deck(header, netlist, root / "build/kit_stdcells.spice", netlist_text,
                                     0.5 * cell_mean, differences), folder, "regen")
    records = readmodel.regen_terms(read_wrdata(folder / "regen.txt"), netlist_text, supply)
    for record in records:
        record["current"] = differences[record["slice"]]
    path = model_path(period, read.sae[0], clock_to_sae, records)

    deck = readmodel.template_deck(root / "benches/readpath_read.sp", header, netlist, root, inline)
    deck = readmodel.with_lines(deck, readmodel.preset_lines(netlist_text, schedule["preset_word"]))
    run_ngspice(deck, folder, "read")
    measured = readmodel.transistor_access(read_wrdata(folder / "readpath_read.txt"), schedule, supply)

    entry = schedule["reads"][0]
    cells = read_cells(entry["address"], entry["expected"], stored_states, currents)
    changing = entry["expected"] ^ schedule["preset_word"]
    bits = [(cells[bit], bool((entry["expected"] >> bit) & 1)) for bit in range(readmodel.SLICES)
            if (changing >> bit) & 1]
    predicted, terms = word_access(path, bits)
    return path, predicted, terms, measured


def main(argv=None):
    parser = argparse.ArgumentParser(description="read margin of the array against the sense offset")
    parser.add_argument("--copies", type=int, default=32)
    # Six steps leave each threshold within 0.125 uA of its estimate, which by estimate adds about
    # 1 % to the smallest sigma seen (0.53 uA); a seventh step cost a seventh of the run.
    parser.add_argument("--steps", type=int, default=6)
    parser.add_argument("--span-ua", type=float, default=8.0)
    parser.add_argument("--cells-only", action="store_true",
                        help="stop after the array's cell currents, for the cells testbench")
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist, supply = signoff_environment()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    root = Path.cwd()

    try:
        log = run_ngspice(slice_read_deck(header, netlist, root), folder, "slice_read")
        headroom = printed(log, "headroom_mv")
        one_level, zero_level = printed(log, "one_static_mv") / 1000, printed(log, "zero_static_mv") / 1000
        print(f"read_bitline_mv = {one_level * 1000:.2f}")
        print(f"read_zero_bitline_mv = {zero_level * 1000:.2f}")

        first = states()
        stored_states, currents = (first, 1 - first), []
        for name, stored in zip(("cells_a", "cells_b"), stored_states):
            deck = cell_deck(header, netlist, root, stored, supply, one_level, zero_level)
            currents.append(differential(*parse_cells(run_ngspice(deck, folder, name)), stored))
        every = np.concatenate([current.ravel() for current in currents])
        worst, cell_mean, cell_sigma = every.min(), float(every.mean()), float(every.std(ddof=1))
        print(f"cell_mean_ua = {cell_mean / UA:.4f}")
        print(f"cell_sigma_ua = {cell_sigma / UA:.4f}")
        print(f"cell_worst_ua = {worst / UA:.4f}")
        if arguments.cells_only:
            return 0

        common = f"{0.5 * cell_mean / UA:.3f}u"
        path = folder / "offset.sp"
        path.write_text(offset.deck(arguments.copies, common, header, netlist))
        session = offset.Ngspice(path, folder)
        try:
            thresholds = offset.search(offset.decider(session, arguments.copies, supply), arguments.copies,
                                       arguments.span_ua * UA, arguments.steps)
        finally:
            session.close()
        offset_mean, sigma = offset.spread(thresholds)
        print(f"offset_mean_ua = {offset_mean / UA:.4f}")
        print(f"offset_sigma_ua = {sigma / UA:.4f}")
        print(f"margin_ratio = {margin_ratio(worst, sigma):.4f}")
        print(f"headroom_mv = {headroom:.2f}")

        path, predicted, terms, measured = run_model(header, netlist, root, folder, supply, cell_mean,
                                                     stored_states, currents)
        print(f"clock_to_sae_ps = {path.clock_to_sae * 1e12:.1f}")
        print(f"sae_buffer_ps = {path.sae_buffer * 1e12:.1f}")
        print(f"latch_tau_ps = {path.regeneration.tau * 1e12:.2f}")
        print(f"latch_rise_ps = {path.latch_rise * 1e12:.1f}")
        print(f"latch_fall_ps = {path.latch_fall * 1e12:.1f}")
        print(f"driver_rise_ps = {path.driver_rise * 1e12:.1f}")
        print(f"driver_fall_ps = {path.driver_fall * 1e12:.1f}")
        for bit, term in enumerate(terms):
            print(f"model bit {bit}: regeneration {term['regeneration'] * 1e12:.1f} ps, total {term['total'] / readmodel.NS:.4f} ns")
        print(f"model_access_ns = {predicted / readmodel.NS:.4f}")
        print(f"transistor_access_ns = {measured / readmodel.NS:.4f}")
        print(f"model_error_pct = {error_pct(predicted, measured):.3f}")

        deck = readmodel.noise_deck(header, netlist, 0.5 * cell_mean)
        log = run_ngspice(deck, folder, "noise")
        noise = readmodel.input_noise(printed(log, "output_noise_v"), printed(log, "transimpedance_ohm"))
        print(f"noise_ua = {noise / UA:.4f}")
        failures, reads = draw(cell_mean, cell_sigma, offset_mean, sigma, noise)
        print(f"reads_drawn = {reads}")
        print(f"read_failures_drawn = {failures}")
        print(f"draw_resolves_log10 = {np.log10(resolved_below(reads)):.2f}")
        print(f"read_failure_log10 = {log10_rate(cell_mean, cell_sigma, offset_mean, sigma, noise):.2f}")
    except (ReadpathError, offset.OffsetError, MeasureError, WaveError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
