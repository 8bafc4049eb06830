import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from doolatch import offset
from doolatch.measure import MeasureError
from doolatch.readout import signoff_environment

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


def main(argv=None):
    parser = argparse.ArgumentParser(description="read margin of the array against the sense offset")
    parser.add_argument("--copies", type=int, default=32)
    # Six steps leave each threshold within 0.125 uA of its estimate, which by estimate adds about
    # 1 % to the smallest sigma seen (0.53 uA); a seventh step cost a seventh of the run.
    parser.add_argument("--steps", type=int, default=6)
    parser.add_argument("--span-ua", type=float, default=8.0)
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

        worst, mean = None, []
        first = states()
        for name, stored in (("cells_a", first), ("cells_b", 1 - first)):
            deck = cell_deck(header, netlist, root, stored, supply, one_level, zero_level)
            currents = differential(*parse_cells(run_ngspice(deck, folder, name)), stored)
            mean.append(currents.mean())
            low = currents.min()
            worst = low if worst is None else min(worst, low)
        print(f"cell_mean_ua = {np.mean(mean) / UA:.4f}")
        print(f"cell_worst_ua = {worst / UA:.4f}")

        common = f"{0.5 * np.mean(mean) / UA:.3f}u"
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
    except (ReadpathError, offset.OffsetError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
