import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from doolatch.measure import MeasureError
from doolatch.readout import signoff_environment

UA = 1e-6
KIT_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


class OffsetError(RuntimeError):
    pass


def search(decide, copies, span, steps):
    """Fixed-step binary search of the differential input current at which each copy's decision flips.

    decide(currents) takes one differential current a copy (DL minus DLB) and returns one
    decision a copy, 1 where Q went high. Every copy starts at zero and moves against its
    decision by span/2, span/4 and so on, so after the last step its threshold lies within
    span / 2**steps of the estimate. A copy whose decision never changed has its threshold
    outside the span and fails the search.
    """
    if copies < 1 or steps < 1 or not span > 0:
        raise ValueError("search needs at least one copy, one step and a positive span")
    currents = np.zeros(copies)
    seen = [set() for _ in range(copies)]
    step = span / 2
    for _ in range(steps):
        decisions = list(decide(currents.copy()))
        if len(decisions) != copies:
            raise OffsetError(f"{len(decisions)} decisions for {copies} copies")
        for index, decision in enumerate(decisions):
            if decision not in (0, 1):
                raise OffsetError(f"copy {index}: decision {decision!r} is neither 0 nor 1")
            seen[index].add(decision)
            currents[index] += -step if decision else step
        step /= 2
    stuck = [index for index, outcomes in enumerate(seen) if len(outcomes) < 2]
    if stuck:
        raise OffsetError(f"copies {stuck} never flipped: threshold outside +-{span / UA:g} uA")
    return currents


def spread(thresholds):
    """Mean and sample standard deviation of the thresholds of several copies."""
    values = np.asarray(thresholds, dtype=float)
    if values.size < 2:
        raise OffsetError("a spread needs two copies or more")
    return float(np.mean(values)), float(np.std(values, ddof=1))


def deck(copies, common, header, netlist, bitline_cap="27f"):
    """Deck with one slice a copy, each read by its own differential current at CSEL0.

    The currents enter the bitline ports of column 0 as cell current would, from a source
    with the bitline capacitance in parallel. Copy k takes common on BL0 and BLB0, and its
    own source ID{k} moves idiff/2 from BLB0 to BL0, so BL0 gets common + idiff/2 and BLB0
    common - idiff/2. SAE rises at 1 ns.
    """
    lines = ["Doolatch sense offset search: one read of every copy", f".include {header}", f".include {netlist}",
             # trapezoidal at reltol 2e-3 saved 6 % of the search at ss_cold, every threshold unchanged
             # noopiter goes straight to gmin stepping, 108 Newton iterations an operating point against 209
             ".option method=trap reltol=2e-3 noopiter", "",
             "VVDDA VDDA 0 {vdd}", "VLOW LOW 0 0", "VHIGH HIGH 0 {vdd}",
             "VSAE SAE 0 pwl(0 0 1n 0 1.05n {vdd})", ""]
    for index in range(copies):
        lines += [
            f"IP{index} 0 BL{index} pwl(0 0 0.2n {common})",
            f"IN{index} 0 BLB{index} pwl(0 0 0.2n {common})",
            f"ID{index} BLB{index} BL{index} pwl(0 0 0.2n 0)",
            f"CP{index} BL{index} 0 {bitline_cap}",
            f"CN{index} BLB{index} 0 {bitline_cap}",
            f"X{index} BL{index} LOW LOW LOW BLB{index} LOW LOW LOW HIGH HIGH HIGH HIGH LOW HIGH HIGH HIGH"
            f" HIGH LOW LOW LOW LOW SAE LOW HIGH LOW Q{index} VDDA 0 doolatch_datapath",
            f"CQ{index} Q{index} 0 10f", ""]
    lines += [".end"]
    return "\n".join(lines) + "\n"


class Ngspice:
    """One ngspice process in pipe mode, so that every step keeps the mismatch of the first."""

    def __init__(self, deck_path, folder):
        folder = Path(folder)
        spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_SPICEINIT
        if not spiceinit.is_file():
            raise OffsetError(f"{spiceinit}: no such file")
        shutil.copy(spiceinit, folder / ".spiceinit")
        environment = dict(os.environ, PDK="ihp-sg13g2")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck_path)], cwd=folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.marks = 0
        self.run(["set num_threads=1"])

    def run(self, commands):
        self.marks += 1
        mark = f"STEP_DONE_{self.marks}"
        self.process.stdin.write("\n".join(commands + [f"echo {mark}"]) + "\n")
        self.process.stdin.flush()
        lines = []
        for line in self.process.stdout:
            if line.strip() == mark:
                return lines
            if re.search(r"\berror\b", line, re.IGNORECASE) and "osdi" not in line.lower():
                raise OffsetError(f"ngspice: {line.strip()}")
            lines.append(line)
        raise OffsetError("ngspice ended before the step finished")

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=60)


def decider(session, copies, supply, sample="2.9n", stop="3n", unresolved_limit=4):
    """Decision function for search(): one transient read of every copy a step.

    An output left between the bands is taken as a 0. Near its threshold a copy may
    regenerate too slowly to resolve, which moves the estimate by less than the step,
    but a copy left unresolved more than unresolved_limit times fails.
    """
    unresolved = [0] * copies

    def decide(currents):
        # alter in place, since alterparam needs a reset that parsed the deck again for 7 CPU-s a step
        commands = [f"alter @id{index}[pwl] = [ 0 0 0.2n {current / 2:.6e} ]"
                    for index, current in enumerate(currents)]
        # a 25 ps step cap moved two copies of 32 by one last step at tt and ss_cold and halved the search
        commands += [f"tran 10p {stop} 0 25p"]
        commands += [f"meas tran q{index} find v(Q{index}) at={sample}" for index in range(copies)]
        text = "".join(session.run(commands))
        decisions = []
        for index in range(copies):
            found = re.search(rf"^\s*q{index}\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
            if not found:
                raise OffsetError(f"no output level for copy {index}")
            try:
                level = float(found.group(1))
            except ValueError:
                level = float("nan")
            if not np.isfinite(level):
                raise OffsetError(f"copy {index}: output level {found.group(1)!r}")
            if abs(level - supply / 2) < 0.2 * supply:
                unresolved[index] += 1
                if unresolved[index] > unresolved_limit:
                    raise OffsetError(f"copy {index}: output left unresolved {unresolved[index]} times "
                                      f"(last at {level:.3f} V)")
            decisions.append(int(level > supply / 2))
        return decisions
    return decide


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset search of data path slices")
    parser.add_argument("--copies", type=int, default=32)
    parser.add_argument("--common-ua", type=float, default=8.0)
    parser.add_argument("--span-ua", type=float, default=8.0)
    parser.add_argument("--steps", type=int, default=8)
    arguments = parser.parse_args(argv)
    try:
        folder, header, netlist, supply = signoff_environment()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    path = folder / "offset.sp"
    path.write_text(deck(arguments.copies, f"{arguments.common_ua}u", header, netlist))
    started = clock.monotonic()
    session = Ngspice(path, folder)
    try:
        thresholds = search(decider(session, arguments.copies, supply), arguments.copies,
                            arguments.span_ua * UA, arguments.steps)
    except OffsetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        session.close()
    mean, sigma = spread(thresholds)
    for index, threshold in enumerate(thresholds):
        print(f"copy {index}: threshold {threshold / UA:+.3f} uA")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"search of {arguments.copies} copies took {clock.monotonic() - started:.1f} s, "
          f"ngspice cpu {used.ru_utime + used.ru_stime:.1f} s")
    print(f"offset_mean_ua = {mean / UA:.4f}")
    print(f"offset_sigma_ua = {sigma / UA:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
