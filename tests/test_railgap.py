from pathlib import Path

import numpy as np
import pytest

from doolatch.measure import MeasureError
from doolatch.railgap import logic_level, rail_gap_pct, wordline_fall, worst_gap, write_gap
from doolatch.waves import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"
NS = 1e-9
VDD = 1.2


def write_case():
    waves = read_wrdata(CASES / "railgap_write.txt")
    return waves["time"], waves["v(wl0)"], waves["v(xr0c0.q)"], waves["v(xr0c0.qb)"]


def test_gap_at_half_point_of_falling_wordline():
    # the wordline falls through 0.6 V at 4.5 ns, where q is 1.1 V and qb 0.04 V
    time, wordline, one, zero = write_case()
    gap, when = write_gap(time, wordline, one, zero, VDD, 3.5 * NS, 5.5 * NS)
    assert when == pytest.approx(4.5 * NS, abs=1e-15)
    assert gap == pytest.approx(100 * 0.1 / 1.2, abs=1e-6)


def test_rising_wordline_is_not_taken():
    time, wordline, one, zero = write_case()
    with pytest.raises(MeasureError):
        write_gap(time, wordline, one, zero, VDD, 0.5 * NS, 2.0 * NS)


def test_shortfall_of_each_rail():
    assert rail_gap_pct(1.14, 0.0, VDD) == pytest.approx(5.0)
    assert rail_gap_pct(VDD, 0.06, VDD) == pytest.approx(5.0)
    assert rail_gap_pct(1.08, 0.03, VDD) == pytest.approx(10.0)
    assert rail_gap_pct(1.32, -0.1, VDD) == 0.0


def test_node_swap_shows():
    time, wordline, one, zero = write_case()
    gap, _ = write_gap(time, wordline, zero, one, VDD, 3.5 * NS, 5.5 * NS)
    assert gap == pytest.approx(100 * 1.16 / 1.2, abs=1e-6)


def test_worst_gap_in_either_order():
    gaps = [("row 0 column 0", 3.0), ("row 15 column 3", 7.5)]
    assert worst_gap(gaps) == ("row 15 column 3", 7.5)
    assert worst_gap(reversed(gaps)) == ("row 15 column 3", 7.5)


def test_worst_gap_refuses_empty_or_nan():
    with pytest.raises(MeasureError):
        worst_gap([])
    with pytest.raises(MeasureError):
        worst_gap([("row 0 column 0", 2.0), ("row 0 column 1", float("nan"))])


def test_wordline_that_never_falls_fails():
    time = np.linspace(0, 4 * NS, 41)
    with pytest.raises(MeasureError):
        wordline_fall(time, np.full_like(time, VDD), VDD, 1 * NS, 3 * NS)


def test_two_falls_in_window_fail():
    time = np.linspace(0, 4 * NS, 401)
    wordline = np.where((time > 1 * NS) & (time < 2 * NS) | (time > 2.5 * NS) & (time < 3 * NS), VDD, 0.0)
    with pytest.raises(MeasureError):
        wordline_fall(time, wordline, VDD, 0.5 * NS, 3.5 * NS)


def test_logic_level():
    assert logic_level(1.1, VDD) == 1
    assert logic_level(0.05, VDD) == 0
    with pytest.raises(MeasureError):
        logic_level(0.6, VDD)


def test_missing_waveform_fails():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "railgap_missing.txt")


def test_garbled_waveform_fails():
    with pytest.raises(WaveError):
        read_wrdata(CASES / "railgap_garbled.txt")
