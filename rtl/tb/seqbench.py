import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TB = ROOT / "rtl" / "tb"
RTL = [ROOT / "rtl" / "doolatch_cells.sv", ROOT / "rtl" / "doolatch_sequencer.sv"]

# least coverage of the fixed stimulus; less means the bench itself is broken
COVERAGE = {"checks": 5000, "reads": 300, "writes": 300, "sleeps": 100, "wakes": 100, "ignored": 300,
            "resets": 20, "stops_high": 4, "stops_low": 4}
RESET_SAMPLES = 50


class BenchError(Exception):
    pass


def figures(text):
    """Every 'name = integer' line, with a name printed twice or a garbled value refused."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"garbled figure: {line.strip()!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(value)
    return found


def cocotb_failures(text):
    found = figures(text)
    for name, least in COVERAGE.items():
        if name not in found:
            raise BenchError(f"cocotb result has no {name}")
        if found[name] < least:
            raise BenchError(f"cocotb result: {name} = {found[name]}, fewer than {least}")
    if "failures" not in found:
        raise BenchError("cocotb result has no failures")
    return found["failures"]


def reset_unknowns(text):
    samples = re.findall(r"^reset test: (\d+) samples of 22 outputs$", text, re.MULTILINE)
    if len(samples) != 1 or int(samples[0]) < RESET_SAMPLES:
        raise BenchError("reset test did not finish its samples")
    lines = [line for line in text.splitlines() if line.startswith("unknown_outputs")]
    if len(lines) != 1:
        raise BenchError("reset test printed no unknown_outputs" if not lines else "unknown_outputs printed twice")
    found = figures(lines[0])
    if "unknown_outputs" not in found:
        raise BenchError(f"garbled line: {lines[0]!r}")
    return found["unknown_outputs"]


def cocotb_passed(results):
    """The test ran to its end: one test case with no failure or error in cocotb's results."""
    if not results.exists():
        raise BenchError(f"no cocotb results in {results}")
    cases = ElementTree.parse(results).getroot().iter("testcase")
    cases = list(cases)
    if len(cases) != 1:
        raise BenchError(f"{len(cases)} cocotb test cases, expected 1")
    if cases[0].find("failure") is not None or cases[0].find("error") is not None:
        raise BenchError("the cocotb test stopped with an error (see seqbench_cocotb.log)")


def run(command, folder, log, env=None):
    with open(folder / log, "w") as handle:
        result = subprocess.run(command, cwd=folder, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode} (see {log})")
    return (folder / log).read_text()


def iverilog(folder, top, sources, log):
    output = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(output), "-s", top, *map(str, sources)], folder, log)
    return output


def run_cocotb(folder):
    import cocotb_tools.config
    import find_libpython

    simulation = iverilog(folder, "doolatch_sequencer", RTL, "seqbench_build.log")
    result = folder / "seqbench_cocotb.txt"
    results_xml = folder / "seqbench_results.xml"
    for stale in (result, results_xml):
        stale.unlink(missing_ok=True)

    env = dict(os.environ)
    env.update(
        LIBPYTHON_LOC=find_libpython.find_libpython(),
        PYGPI_PYTHON_BIN=sys.executable,
        PYTHONPATH=os.pathsep.join([str(TB), *sys.path]),
        COCOTB_TOPLEVEL="doolatch_sequencer",
        COCOTB_TEST_MODULES="seqbench_cocotb",
        TOPLEVEL_LANG="verilog",
        COCOTB_RANDOM_SEED="1",
        COCOTB_RESULTS_FILE=str(results_xml),
        SEQBENCH_RESULT=str(result),
    )
    vpi = cocotb_tools.config.lib_name("vpi", "icarus")
    run(["vvp", "-M", str(cocotb_tools.config.libs_dir), "-m", vpi, str(simulation), "-none"], folder,
        "seqbench_cocotb.log", env)
    cocotb_passed(results_xml)
    if not result.exists():
        raise BenchError(f"the cocotb test wrote no {result.name}")
    return cocotb_failures(result.read_text())


def run_reset(folder):
    simulation = iverilog(folder, "sequencer_reset_tb", [*RTL, TB / "sequencer_reset_tb.sv"], "reset_build.log")
    return reset_unknowns(run(["vvp", "-n", str(simulation)], folder, "sequencer_reset.log"))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "seqbench"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        failures = run_cocotb(folder)
        unknowns = run_reset(folder)
    except BenchError as error:
        print(f"seqbench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
