import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "gen_stimulus.py"
spec = importlib.util.spec_from_file_location("gen_stimulus", SCRIPT)
gen = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gen)


def replay(operations, initial=()):
    """Expected words checked against a plain model of the array, in the order of the operations."""
    held = dict(initial)
    misses = []
    for operation in operations:
        if operation[0] == "sleep":
            continue
        kind, addr, word = operation[:3]
        if kind == "write":
            held[addr] = word
        elif held.get(addr) != word:
            misses.append((addr, word, held.get(addr)))
    return misses


@pytest.mark.parametrize("bench, segment", [("macro", None), ("energy", None),
                                            ("pattern", 0), ("pattern", 1), ("pattern", 2)])
def test_every_read_expects_what_the_array_holds(bench, segment):
    earlier = [] if segment is None else [w for writes, _ in gen.pattern_groups()[:segment] for w in writes]
    assert replay(gen.plan(bench, segment), earlier) == []


def test_replay_catches_a_stale_expectation():
    # row 5, select 0 written twice: only the later word may be expected
    operations = [("write", 20, 5), ("write", 20, 1), ("read", 20, 5, 1, 0)]
    assert replay(operations) == [(20, 5, 1)]


def test_address_unique_pass_reads_twenty_words_with_q_changing():
    reads = [op for op in gen.plan("pattern", 2) if op[0] == "read"]
    assert len({op[4] for op in reads}) == 20
    words = [op[2] for op in gen.plan("pattern", 2) if op[0] in ("read", "primer")]
    assert all(a != b for a, b in zip(words, words[1:]))


def test_macro_sleeps_once_between_the_two_read_passes():
    operations = gen.plan("macro")
    sleeps = [index for index, operation in enumerate(operations) if operation[0] == "sleep"]
    assert len(sleeps) == 1
    before, after = operations[sleeps[0] - 1], operations[sleeps[0] + 1]
    assert before[0] == after[0] == "read" and (before[3], after[3]) == (1, 2)
    _, schedule = gen.build("macro", operations, 50.0)
    sleep = schedule["sleeps"][0]
    assert sleep["wake_ns"] - sleep["time_ns"] == gen.SLEEP_CYCLES * gen.PERIOD_NS
    later = [read["time_ns"] for read in schedule["reads"] if read["time_ns"] > sleep["time_ns"]]
    assert min(later) == sleep["wake_ns"] + gen.WAKE_CYCLES * gen.PERIOD_NS


def test_macro_opposite_group_flips_every_cell_and_reads_against_the_last_write():
    operations = gen.plan("macro")
    writes = [operation for operation in operations if operation[0] == "write"]
    opposite_reads = [operation for operation in operations if operation[0] == "read" and operation[5] == "opposite"]
    assert len(opposite_reads) == 4
    held = {}
    first_opposite = len(writes) - 4
    for index, (_, addr, word) in enumerate(writes):
        before = held.get(addr, gen.initial_word(addr))
        if index >= first_opposite:
            assert word == before ^ 0xF
        held[addr] = word
    # the first read follows the last write directly and is its complement
    last_write = len(operations) - 1 - operations[::-1].index(writes[-1])
    assert operations[last_write + 1] == opposite_reads[0]
    assert opposite_reads[0][2] == writes[-1][2] ^ 0xF


def test_initial_word_follows_the_array_initial_conditions():
    # row 6, select 1 and row 9, select 2 of benches/stimulus/array_ic_macro.inc (seed 1)
    assert gen.initial_word(gen.address(6, 1)) == 0x4
    assert gen.initial_word(gen.address(9, 2)) == 0xE
