from pathlib import Path

import numpy as np
import pytest

from doolatch.measure import MeasureError, decoded_rows
from doolatch.post.decode import figures
from doolatch.waves import WaveError

CASES = Path(__file__).parent / "cases"
NS = 1e-9
VDD = 1.2
ORDER = [0, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8]


def walk(decode, glitch=None):
    """Address walk of 4 ns slots, enable high from 1 to 3 ns of each slot.

    decode maps an address to the row that rises; glitch (slot, row, level)
    lifts one more wordline in one slot.
    """
    time = np.arange(0, len(ORDER) * 4 * NS, 0.01 * NS)
    slot = (time // (4 * NS)).astype(int)
    phase = time - slot * 4 * NS
    enable = VDD * ((phase >= 1 * NS) & (phase < 3 * NS))
    address = np.array(ORDER)[slot]
    bits = [VDD * ((address >> bit) & 1) for bit in range(4)]
    lines = [np.zeros_like(time) for _ in range(16)]
    for index, value in enumerate(ORDER):
        on = (slot == index) & (phase >= 1.1 * NS) & (phase < 3.1 * NS)
        lines[decode(value)][on] = VDD
    if glitch is not None:
        index, row, level = glitch
        lines[row][(slot == index) & (phase >= 2 * NS) & (phase < 2.2 * NS)] = level
    return time, enable, bits, lines


def test_every_row_decoded_right():
    right, accesses = decoded_rows(*walk(lambda a: a), VDD)
    assert right == set(range(16)) and accesses == 16


def test_stuck_low_address_bit_halves_the_count():
    right, _ = decoded_rows(*walk(lambda a: a & ~1), VDD)
    assert right == set(range(0, 16, 2))


def test_swapped_rows_count_neither():
    swap = {3: 12, 12: 3}
    right, _ = decoded_rows(*walk(lambda a: swap.get(a, a)), VDD)
    assert right == set(range(16)) - {3, 12}


def test_second_wordline_fails_its_access_only():
    # slot 1 is address 15; row 4 lifted to half the supply there
    right, _ = decoded_rows(*walk(lambda a: a, glitch=(1, 4, VDD / 2)), VDD)
    assert right == set(range(15))
    # a lift below a tenth of the supply is allowed
    right, _ = decoded_rows(*walk(lambda a: a, glitch=(1, 4, 0.05 * VDD)), VDD)
    assert right == set(range(16))


def test_low_wordline_is_not_selected():
    time, enable, bits, lines = walk(lambda a: a)
    lines[7] = lines[7] * 0.8
    right, _ = decoded_rows(time, enable, bits, lines, VDD)
    assert right == set(range(16)) - {7}


def test_enable_that_never_rises_fails():
    time, _, bits, lines = walk(lambda a: a)
    with pytest.raises(MeasureError, match="never rises"):
        decoded_rows(time, np.zeros_like(time), bits, lines, VDD)


def test_unknown_address_fails():
    time, enable, bits, lines = walk(lambda a: a)
    bits[2] = np.full_like(time, VDD / 2)
    with pytest.raises(MeasureError, match="address unknown"):
        decoded_rows(time, enable, bits, lines, VDD)


def test_missing_and_garbled_files_fail():
    with pytest.raises(WaveError, match="no such file"):
        figures(CASES / "decode_missing.txt", VDD)
    with pytest.raises(WaveError):
        figures(CASES / "waves_garbled.txt", VDD)
    with pytest.raises(WaveError, match="not in waveform file"):
        figures(CASES / "waves_good.txt", VDD)
