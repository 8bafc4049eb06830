import numpy as np
import pytest

from doolatch.measure import MeasureError
from doolatch.standby import block_currents, mean_over, settled


def supplies(time, array_columns, slice_own, rowdec, footer, sense_delay=3e-9):
    """Waves of the standby testbench's branches with constant currents per block."""
    ones = np.ones_like(time)
    waves = {"time": time, "i(vrowdec)": -rowdec * ones, "i(vfooter)": -footer * ones,
             "i(vsensedelay)": -sense_delay * ones}
    for index in range(16):
        waves[f"i(vcolumn{index})"] = array_columns[index] * ones
    for index in range(4):
        fed = sum(array_columns[4 * index:4 * index + 4])
        waves[f"i(vslice{index})"] = -(slice_own[index] + fed) * ones
    total = sum(array_columns) + sum(slice_own) + rowdec + footer + sense_delay
    return waves, total


def test_mean_of_a_ramp():
    time = np.linspace(0, 10e-9, 11)
    assert mean_over(time, time * 1e6, 0, 10e-9) == pytest.approx(5e-3)
    assert mean_over(time, time * 1e6, 5e-9, 10e-9) == pytest.approx(7.5e-3)


def test_mean_refuses_a_window_outside_or_reversed():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        mean_over(time, time, 5e-9, 11e-9)
    with pytest.raises(MeasureError):
        mean_over(time, time, 6e-9, 5e-9)


def test_blocks_split_each_slice_from_the_columns_it_feeds():
    time = np.linspace(0, 100e-9, 101)
    columns = [1e-9 * (index + 1) for index in range(16)]
    waves, total = supplies(time, columns, [10e-9, 20e-9, 30e-9, 40e-9], 98e-9, 5e-9)
    blocks, measured = block_currents(waves, 50e-9, 100e-9)
    assert blocks["array"] == pytest.approx(136e-9)
    assert blocks["slice0"] == pytest.approx(10e-9)
    assert blocks["slice3"] == pytest.approx(40e-9)
    assert blocks["rowdec"] == pytest.approx(98e-9)
    assert blocks["footer"] == pytest.approx(5e-9)
    assert blocks["sense_delay"] == pytest.approx(3e-9)
    assert measured == pytest.approx(total)
    assert measured > 0


def test_blocks_need_every_branch():
    time = np.linspace(0, 100e-9, 101)
    waves, _ = supplies(time, [1e-9] * 16, [1e-9] * 4, 1e-9, 1e-9)
    del waves["i(vcolumn7)"]
    with pytest.raises(ValueError):
        block_currents(waves, 50e-9, 100e-9)
    waves, _ = supplies(time, [1e-9] * 16, [1e-9] * 4, 1e-9, 1e-9)
    del waves["i(vsensedelay)"]
    with pytest.raises(ValueError):
        block_currents(waves, 50e-9, 100e-9)


def test_settled_refuses_a_rising_rail_in_either_direction():
    time = np.linspace(0, 100e-9, 101)
    flat = np.full_like(time, 0.5)
    assert abs(settled(time, flat, 0, 100e-9, 0.01)) < 1e-12
    with pytest.raises(MeasureError):
        settled(time, 0.5 * time / 100e-9, 0, 100e-9, 0.01)
    with pytest.raises(MeasureError):
        settled(time, 0.5 - 0.5 * time / 100e-9, 0, 100e-9, 0.01)
