import json
import os
import random
import subprocess
import sys
from pathlib import Path

from doolatch.measure import MeasureError
from doolatch.readout import load_schedule, reads, signoff_environment
from doolatch.waves import WaveError, read_wrdata

SEGMENTS = 3
ROWS = 16
COLUMNS = 16
DATA_BITS = 4
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


class PatternError(RuntimeError):
    pass


def cell_states(initial, seed=1):
    """Stored value of every cell [row][column]: a fixed random start, then the words written before."""
    generator = random.Random(seed)
    state = [[int(generator.random() < 0.5) for _ in range(COLUMNS)] for _ in range(ROWS)]
    for addr, word in initial:
        row, select = addr >> 2, addr & 3
        for bit in range(DATA_BITS):
            state[row][DATA_BITS * bit + select] = (word >> bit) & 1
    return state


def initial_conditions(state, prefix="xcore.xarray"):
    lines = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            node = f"{prefix}.xr{row}c{column}"
            high = state[row][column]
            lines.append(f".ic v({node}.q)={{{'vdd' if high else '0'}}} v({node}.qb)={{{'0' if high else 'vdd'}}}")
    return "\n".join(lines)


def strip_includes(path):
    return "\n".join(line for line in Path(path).read_text().splitlines()
                     if not line.lower().startswith(".include"))


def resolve(line, root, segment):
    """One include line of the testbench, made to stand in a run folder of its own."""
    target = line.split(None, 1)[1].strip()
    if target.startswith("cells/"):
        # levels above the leaf cells, whose own includes would bring the leaves back in
        return strip_includes(root / target)
    if target == "benches/cosim/doolatch_sequencer_cosim.spice":
        text = (root / target).read_text()
        # ngspice lowers the case of sim_args, so the model names a link in the run folder
        text = text.replace("$ROOT/build/sequencer_cosim.vvp", "cosim.vvp")
        return "\n".join(f".include {root / item.split(None, 1)[1].strip()}"
                         if item.lower().startswith(".include") else item for item in text.splitlines())
    if target.startswith("benches/stimulus/pattern_"):
        return f".include {root / f'benches/stimulus/pattern_{segment}.inc'}"
    if target == "benches/stimulus/array_ic_core.inc":
        schedule = json.loads((root / f"benches/stimulus/pattern_{segment}.json").read_text())
        return initial_conditions(cell_states(schedule.get("initial", [])))
    return f".include {root / target}"


def segment_deck(root, header, netlist, segment):
    source = (root / "benches/pattern.sp").read_text().splitlines()
    body = [resolve(line, root, segment) if line.lower().startswith(".include ") else line for line in source[1:]]
    return "\n".join([source[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def main():
    try:
        folder, header, netlist, vdd = signoff_environment()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    root = Path.cwd()
    vvp = root / "build/sequencer_cosim.vvp"
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPICEINIT
    for needed in (vvp, spiceinit):
        if not needed.is_file():
            print(f"error: {needed}: no such file", file=sys.stderr)
            return 1

    # the three segments run side by side, one thread each
    runs = []
    for segment in range(1, SEGMENTS + 1):
        place = folder / f"segment_{segment}"
        place.mkdir(exist_ok=True)
        (place / ".spiceinit").write_text(spiceinit.read_text())
        link = place / "cosim.vvp"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(vvp)
        (place / "pattern.sp").write_text(segment_deck(root, header, netlist, segment))
        log = open(place / "run.log", "w")
        process = subprocess.Popen(["ngspice", "-b", "pattern.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                                   env=dict(os.environ, PDK="ihp-sg13g2"))
        runs.append((segment, place, process, log))

    failed = []
    for segment, place, process, log in runs:
        process.wait()
        log.close()
        if process.returncode != 0:
            failed.append(f"segment {segment}: ngspice exited with {process.returncode}, see {place / 'run.log'}")
    if failed:
        print("error: " + "; ".join(failed), file=sys.stderr)
        return 1

    total_right = total_words = 0
    try:
        for segment, place, _, _ in runs:
            schedule = load_schedule(root / f"benches/stimulus/pattern_{segment}.json")
            waves = read_wrdata(place / "pattern.txt")
            right, words, _, records = reads(waves, schedule, vdd)
            for record in records:
                read = "x" if record["read"] is None else f"{record['read']:x}"
                print(f"segment {segment} read at {record['time_ns']:.0f} ns: "
                      f"expected {record['expected']:x} read {read}")
            print(f"segment {segment}: {right} of {words} words right")
            total_right += right
            total_words += words
    except (MeasureError, WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"words_ok = {total_right}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
