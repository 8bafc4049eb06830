import os
import random
from collections import Counter
from pathlib import Path

import cocotb
from cocotb.triggers import Timer
from cocotb.simtime import get_sim_time

from phase_model import OUTPUTS
from scoreboard import Scoreboard

SEEDS = (11, 23, 47)
RANDOM_CYCLES = 2000
SHOWN = 25


def level(handle):
    text = str(handle.value)
    if text and set(text) <= set("01"):
        return int(text, 2)
    return None


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.score = Scoreboard(shown=SHOWN, report=self.report)
        self.inputs = dict(rst_n=1, cen=0, wen=0, sleep=0, a=0, d=0)
        self.coverage = Counter()

    @property
    def model(self):
        return self.score.model

    def report(self, message):
        self.dut._log.info("%.2f ns %s", get_sim_time("ns"), message)

    def apply(self, **changes):
        for name, value in changes.items():
            self.inputs[name] = value
            getattr(self.dut, name).value = value
        if "rst_n" in changes and not changes["rst_n"]:
            self.score.reset()
            self.coverage["resets"] += 1

    def check(self, rules=True):
        self.score.check({name: level(getattr(self.dut, name)) for name in OUTPUTS}, rules)

    def rising_edge(self, release=False):
        self.dut.clk.value = 1
        sampled = dict(self.inputs)
        self.count_request(sampled)
        if release:
            # RST_N rises with CLK, so the edge may see it low or high
            self.dut.rst_n.value = 1
            self.inputs["rst_n"] = 1
        self.score.edge(sampled, release)

    def count_request(self, sampled):
        if not sampled["rst_n"]:
            return
        if self.model.accepting:
            if sampled["cen"]:
                self.coverage["writes" if sampled["wen"] else "reads"] += 1
            elif sampled["sleep"]:
                self.coverage["sleeps"] += 1
        elif sampled["cen"]:
            self.coverage["ignored"] += 1
        if self.model.state == "asleep" and not sampled["sleep"]:
            self.coverage["wakes"] += 1

    # Inputs change a quarter cycle after the edge, because A and D must be held past the
    # insertion delay of the gated capture clock. Outputs are checked at three quarters.
    async def cycle(self, count=1, release=False, **changes):
        for _ in range(count):
            await Timer(0.25, unit="ns")
            self.apply(**changes)
            await Timer(0.25, unit="ns")
            self.dut.clk.value = 0
            await Timer(0.25, unit="ns")
            self.check()
            await Timer(0.25, unit="ns")
            self.rising_edge(release)
            changes = {}
            release = False

    # clock stopped at a level, inputs changed half way
    async def pause(self, clock_level, length_ns, **changes):
        if not clock_level:
            await Timer(0.5, unit="ns")
            self.dut.clk.value = 0
        self.coverage[f"stops_{'high' if clock_level else 'low'}"] += 1
        steps = 8
        for step in range(steps):
            if step == steps // 2:
                self.apply(**changes)
            await Timer(length_ns / steps, unit="ns")
            self.check(rules=False)

    async def wait_idle(self, limit=40):
        for _ in range(limit):
            if self.model.accepting:
                return
            await self.cycle(cen=0)
        raise RuntimeError(f"model not idle after {limit} cycles")


# directed cases


async def release_between_edges(bench):
    bench.apply(rst_n=0, cen=0, wen=0, sleep=0, a=0, d=0)
    await bench.cycle(3)
    await bench.cycle(rst_n=1, cen=1, wen=0, a=0x2D, d=0x3)
    await bench.cycle(5)
    await bench.cycle(cen=0)
    await bench.wait_idle()


async def reads_and_writes(bench):
    for select in range(4):
        await bench.wait_idle()
        await bench.cycle(cen=1, wen=1, a=(select * 5) << 2 | select, d=select + 9)
        await bench.cycle(cen=0)
        await bench.wait_idle()
        await bench.cycle(cen=1, wen=0, a=(15 - select) << 2 | select, d=15 - select)
        await bench.cycle(cen=0)


async def back_to_back(bench, rng):
    await bench.wait_idle()
    for _ in range(40):
        await bench.cycle(cen=1, wen=rng.getrandbits(1), a=rng.getrandbits(6), d=rng.getrandbits(4))
    await bench.cycle(cen=0)


async def request_while_busy(bench):
    for write in (0, 1):
        await bench.wait_idle()
        await bench.cycle(cen=1, wen=write, a=0x15, d=0x5)
        # a different request at every edge of the access
        await bench.cycle(cen=1, wen=1 - write, a=0x2A, d=0xA)
        while not bench.model.accepting:
            await bench.cycle()
        await bench.cycle(cen=0)


async def sleep_with_request(bench):
    for write in (0, 1):
        await bench.wait_idle()
        await bench.cycle(cen=1, wen=write, sleep=1, a=0x26, d=0x9)
        await bench.cycle(cen=0)
        await bench.cycle(8)
        await bench.cycle(sleep=0)
        await bench.cycle(4)


async def sleep_during_access(bench):
    for write in (0, 1):
        for delay in range(6 if write else 4):
            await bench.wait_idle()
            await bench.cycle(cen=1, wen=write, sleep=0, a=0x31, d=0x6)
            await bench.cycle(delay, cen=0)
            await bench.cycle(cen=0, sleep=1)
            await bench.cycle(9)
            await bench.cycle(sleep=0)
            await bench.cycle(3)


async def wake_up(bench):
    # requests in sleep are ignored, and one held through the wake is taken at
    # the first idle edge
    await bench.wait_idle()
    await bench.cycle(sleep=1)
    await bench.cycle(cen=1, wen=1, a=0x3F, d=0xF)
    await bench.cycle(3)
    await bench.cycle(sleep=0, cen=1, wen=0, a=0x15, d=0x5)
    await bench.cycle(8)
    await bench.cycle(cen=0)

    # SLEEP back high on each of the wake-up cycles
    for delay in range(4):
        await bench.wait_idle()
        await bench.cycle(sleep=1)
        await bench.cycle(2)
        await bench.cycle(sleep=0)
        await bench.cycle(delay)
        await bench.cycle(sleep=1)
        await bench.cycle(4)
        await bench.cycle(sleep=0)
        await bench.cycle(3)

    # a one-cycle sleep pulse
    await bench.wait_idle()
    await bench.cycle(sleep=1)
    await bench.cycle(sleep=0)
    await bench.cycle(6)


async def clock_stopped(bench):
    for clock_level in (0, 1):
        await bench.wait_idle()
        await bench.cycle(cen=1, wen=1, a=0x0C, d=0x3)
        await bench.cycle(cen=0, sleep=1)
        await bench.cycle(8)
        await bench.pause(clock_level, 40.0)
        await bench.cycle(3)

        # SLEEP dropped and CEN raised while stopped: the first edge wakes
        await bench.pause(clock_level, 40.0, sleep=0, cen=1, wen=0, a=0x0D, d=0x1)
        await bench.cycle(6)
        await bench.cycle(cen=0)


async def reset_in_sleep(bench):
    for clock_running in (1, 0):
        await bench.wait_idle()
        await bench.cycle(sleep=1)
        await bench.cycle(4)
        if clock_running:
            await bench.cycle(rst_n=0)
            await bench.cycle(2)
        else:
            await bench.pause(0, 10.0, rst_n=0)
            await bench.pause(0, 10.0)
        # SLEEP still high at the release: sleep again at the first idle edge
        await bench.cycle(rst_n=1)
        await bench.cycle(6)
        await bench.cycle(sleep=0)
        await bench.cycle(4)


async def reset_during_access(bench):
    for write, length in ((0, 4), (1, 6)):
        for delay in range(length):
            await bench.wait_idle()
            await bench.cycle(cen=1, wen=write, a=0x3F, d=0xF)
            await bench.cycle(delay, cen=0)
            await bench.cycle(cen=0, rst_n=0)
            await bench.cycle(rst_n=1)
            await bench.cycle(4)


async def release_at_edge(bench):
    for write in (0, 1):
        await bench.wait_idle()
        await bench.cycle(rst_n=0)
        await bench.cycle(2, cen=1, wen=write, a=0x15, d=0xA)
        await bench.cycle(release=True)
        await bench.cycle(10)
        await bench.cycle(cen=0)
        await bench.wait_idle()
        await bench.cycle(2)


async def random_traffic(bench, rng, cycles):
    sleep = 0
    reset_left = 0
    for _ in range(cycles):
        changes = dict(cen=int(rng.random() < 0.45), wen=rng.getrandbits(1), a=rng.getrandbits(6),
                       d=rng.getrandbits(4))
        if rng.random() < 0.12:
            sleep ^= 1
        changes["sleep"] = sleep
        if reset_left:
            reset_left -= 1
            if not reset_left:
                changes["rst_n"] = 1
        elif rng.random() < 0.004:
            changes["rst_n"] = 0
            reset_left = rng.randint(1, 3)
        await bench.cycle(**changes)
        if bench.model.state == "asleep" and rng.random() < 0.05:
            await bench.pause(rng.getrandbits(1), rng.choice((8.0, 16.0, 24.0)))
    if reset_left:
        await bench.cycle(rst_n=1)
    await bench.cycle(cen=0, sleep=0)


@cocotb.test()
async def phase_table(dut):
    bench = Bench(dut)
    dut.clk.value = 0
    bench.apply(rst_n=0, cen=0, wen=0, sleep=0, a=0, d=0)
    await Timer(0.2, unit="ns")
    bench.check(rules=False)

    rng = random.Random(SEEDS[0])
    cases = [
        ("release between edges", release_between_edges(bench)),
        ("reads and writes", reads_and_writes(bench)),
        ("back to back", back_to_back(bench, rng)),
        ("request while busy", request_while_busy(bench)),
        ("sleep with request", sleep_with_request(bench)),
        ("sleep during access", sleep_during_access(bench)),
        ("wake up", wake_up(bench)),
        ("clock stopped", clock_stopped(bench)),
        ("reset in sleep", reset_in_sleep(bench)),
        ("reset during access", reset_during_access(bench)),
        ("release at edge", release_at_edge(bench)),
    ]
    cases += [(f"random seed {seed}", random_traffic(bench, random.Random(seed), RANDOM_CYCLES)) for seed in SEEDS]

    for name, case in cases:
        bench.score.where = name
        before = bench.score.failures
        await case
        dut._log.info("%s: %d failures", name, bench.score.failures - before)

    lines = [f"checks = {bench.score.checks}", f"failures = {bench.score.failures}"]
    lines += [f"{name} = {count}" for name, count in sorted(bench.coverage.items())]
    lines += [f"mismatch_{name} = {count}" for name, count in sorted(bench.score.mismatches.items())]
    Path(os.environ.get("SEQBENCH_RESULT", "seqbench_cocotb.txt")).write_text("\n".join(lines) + "\n")
