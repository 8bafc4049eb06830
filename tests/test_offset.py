import numpy as np
import pytest

from doolatch.offset import OffsetError, deck, decider, search, spread

UA = 1e-6


def comparator(thresholds, record=None):
    """Decides 1 where the applied current exceeds the copy's threshold."""
    def decide(currents):
        if record is not None:
            record.append(list(currents))
        return [int(current > threshold) for current, threshold in zip(currents, thresholds)]
    return decide


def test_known_thresholds_within_the_step():
    thresholds = [0.37 * UA, -1.91 * UA, 2.6 * UA]
    found = search(comparator(thresholds), 3, span=8 * UA, steps=8)
    assert np.all(np.abs(found - thresholds) <= 8 * UA / 2 ** 8)


def test_sign_is_kept():
    found = search(comparator([1.5 * UA, -1.5 * UA]), 2, span=4 * UA, steps=10)
    assert found[0] == pytest.approx(1.5 * UA, abs=4 * UA / 2 ** 10)
    assert found[1] == pytest.approx(-1.5 * UA, abs=4 * UA / 2 ** 10)


def test_steps_are_fixed_and_halve():
    record = []
    search(comparator([0.1 * UA], record), 1, span=8 * UA, steps=4)
    probes = [row[0] / UA for row in record]
    assert probes == pytest.approx([0.0, 4.0, 2.0, 1.0])


def test_search_that_never_flips_fails():
    with pytest.raises(OffsetError):
        search(comparator([9 * UA]), 1, span=8 * UA, steps=8)
    with pytest.raises(OffsetError):
        search(comparator([0.0, -9 * UA]), 2, span=8 * UA, steps=8)


def test_bad_decisions_fail():
    with pytest.raises(OffsetError):
        search(lambda currents: [1], 2, span=1 * UA, steps=3)
    with pytest.raises(OffsetError):
        search(lambda currents: [0.5], 1, span=1 * UA, steps=3)


def test_spread_of_known_values():
    mean, sigma = spread([1 * UA, 2 * UA, 3 * UA])
    assert mean == pytest.approx(2 * UA)
    assert sigma == pytest.approx(1 * UA)
    with pytest.raises(OffsetError):
        spread([1 * UA])


def test_deck_drives_every_copy():
    text = deck(3, "8u", "header.spice", "netlist.spice")
    for index in range(3):
        assert f"IP{index} 0 BL{index} pwl(0 0 0.2n 8u)" in text
        assert f"IN{index} 0 BLB{index} pwl(0 0 0.2n 8u)" in text
        assert f"ID{index} BLB{index} BL{index} pwl(0 0 0.2n 0)" in text
        assert f" Q{index} VDDA 0 doolatch_datapath" in text


class Session:
    """Stands in for Ngspice: records the commands and answers with given output levels."""

    def __init__(self, levels):
        self.levels = levels
        self.commands = []

    def run(self, commands):
        self.commands.append(commands)
        return [f"q{index}                  =  {level}\n" for index, level in enumerate(self.levels)]


def test_decider_alters_half_the_difference_into_bl():
    session = Session([1.2, 0.0])
    decisions = decider(session, 2, 1.2)([2 * UA, -3 * UA])
    assert decisions == [1, 0]
    commands = session.commands[0]
    assert "alter @id0[pwl] = [ 0 0 0.2n 1.000000e-06 ]" in commands
    assert "alter @id1[pwl] = [ 0 0 0.2n -1.500000e-06 ]" in commands
    assert not any(command.startswith(("reset", "alterparam")) for command in commands)


def test_decider_reads_levels_against_half_the_supply():
    assert decider(Session([0.0, 1.08]), 2, 1.08)([0.0, 0.0]) == [0, 1]
    assert decider(Session([0.6, 0.48]), 2, 1.08)([0.0, 0.0]) == [1, 0]


def test_decider_fails_on_a_missing_or_unresolved_output():
    with pytest.raises(OffsetError):
        decider(Session([1.2]), 2, 1.2)([0.0, 0.0])
    for garbled in ("nan", "1.2e", "inf"):
        with pytest.raises(OffsetError):
            decider(Session([1.2, garbled]), 2, 1.2)([0.0, 0.0])
    decide = decider(Session([0.6]), 1, 1.2, unresolved_limit=2)
    decide([0.0])
    decide([0.0])
    with pytest.raises(OffsetError):
        decide([0.0])
