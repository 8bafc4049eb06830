import copy
from pathlib import Path

import numpy as np
import pytest

from doolatch.measure import MeasureError
from doolatch.post.write import load_schedule, report
from doolatch.railgap import flip_time, lowest, node_split, peak_swing
from doolatch.waves import WaveError

CASES = Path(__file__).parent / "cases"
NS = 1e-9
VDD = 1.2
TIME = np.linspace(0, 20 * NS, 20001)


def pwl(*points):
    times, levels = zip(*points)
    return np.interp(TIME, np.array(times) * NS, levels)


def one_write():
    # a write of 0 into row 0 column 0: the nodes meet at 0.35 and 0.30 V by the end of the clamped
    # step, QB rises through Q at 4.5 ns, and at the 50 % point of the wordline fall (6.05 ns)
    # QB is 1.14 V and Q 0 V under a column supply 10 mV short of VDDA
    return {
        "time": TIME,
        "v(wl0)": pwl((0, 0), (3, 0), (3.1, VDD), (6, VDD), (6.1, 0), (20, 0)),
        "v(wa)": pwl((0, 0), (3, 0), (3.05, VDD), (5, VDD), (5.05, 0), (20, 0)),
        "v(vddc0)": pwl((0, VDD), (3, VDD), (3.5, 0.4), (5, 0.4), (5.5, 1.15), (6.05, 1.19), (7, VDD), (20, VDD)),
        "v(xr0c0.q)": pwl((0, VDD), (3, VDD), (4, 0.35), (4.2, 0.35), (4.8, 0.05), (6.05, 0.0), (20, 0)),
        "v(xr0c0.qb)": pwl((0, 0), (3, 0), (4, 0.30), (4.2, 0.30), (4.8, 0.65), (6.05, 1.14), (7, VDD), (20, VDD)),
        "v(bl0)": pwl((0, 0), (4, 0), (4.5, 0.1), (7, 0.1), (7.5, 0), (20, 0)),
        "v(blb0)": pwl((0, 0), (4, 0), (5.5, 0.3), (7, 0.3), (7.5, 0), (20, 0)),
        "v(xdp.dl)": pwl((0, 0), (4, 0), (5.5, 0.29), (7, 0.29), (7.5, 0), (20, 0)),
        "v(xdp.dlb)": pwl((0, 0), (4, 0), (5.5, 0.28), (7, 0.28), (7.5, 0), (20, 0)),
        "v(xr1c0.q)": pwl((0, VDD), (20, VDD)),
        "v(q)": pwl((0, 0), (20, 0)),
    }


def schedule():
    return load_schedule(CASES / "write_post_schedule.json")


def figures(waves, plan=None):
    return report(waves, plan or schedule(), VDD)[1]


def test_known_write():
    lines, values = report(one_write(), schedule(), VDD)
    assert values["rail_gap_pct"] == pytest.approx(5.0, abs=0.01)
    assert values["clamp_split_mv"] == pytest.approx(50.0, abs=0.1)
    assert values["write_swing_mv"] == pytest.approx(300.0, abs=0.1)
    assert values["write_bitline_mv"] == pytest.approx(300.0, abs=0.1)
    assert values["write_dataline_mv"] == pytest.approx(290.0, abs=0.1)
    assert values["assist_vddc_min_mv"] == pytest.approx(400.0, abs=0.1)
    assert values["assist_recovery_mv"] == pytest.approx(10.0, abs=0.1)
    write = lines[0]
    assert "|Q - QB| 50.0 mV" in write and "peak BLB0 300.0 mV" in write and "peak DL 290.0 mV" in write
    # QB - Q rises through zero where 0.30 + 0.35 s = 0.35 - 0.30 s, s = 0.05 / 0.65 of 0.6 ns after 4.2 ns
    assert "flipped at 4.246 ns (+0.246 ns from the release" in write
    assert "worst write: row 0 column 0 data 0" in lines


def test_swapped_data_fails():
    plan = schedule()
    plan["writes"][0]["data"] = 1
    with pytest.raises(MeasureError):
        report(one_write(), plan, VDD)


def test_late_release_changes_the_split():
    # sampled a cycle late, the nodes are already apart: a swapped edge shows
    plan = schedule()
    plan["writes"][0]["clamp_end_ns"] = 5.0
    assert figures(one_write(), plan)["clamp_split_mv"] > 500


def test_worst_write_in_both_orders():
    waves = one_write()
    # a second write of 1 into the same cell, later and with a larger swing and gap
    later = {name: np.roll(signal, 6000) for name, signal in waves.items() if name != "time"}
    combined = {"time": TIME}
    for name, signal in waves.items():
        if name == "time":
            continue
        combined[name] = np.where(TIME < 7.5 * NS, signal, later[name])
    combined["v(xr0c0.q)"], combined["v(xr0c0.qb)"] = (np.where(TIME < 7.5 * NS, waves["v(xr0c0.q)"], later["v(xr0c0.qb)"]),
                                                       np.where(TIME < 7.5 * NS, waves["v(xr0c0.qb)"], later["v(xr0c0.q)"]))
    combined["v(xr0c0.q)"] = np.where(TIME < 7.5 * NS, combined["v(xr0c0.q)"], combined["v(xr0c0.q)"] * 1.08 / 1.14)
    combined["v(blb0)"] = np.where(TIME < 7.5 * NS, waves["v(blb0)"], 1.5 * later["v(blb0)"])
    first = schedule()["writes"][0]
    second = {**first, "data": 1, **{key: first[key] + 6 for key in first if key.endswith("_ns")}}
    for order in ([first, second], [second, first]):
        plan = schedule()
        plan["writes"] = copy.deepcopy(order)
        plan["reads"] = [{"row": 0, "column": 0, "expected": 0, "sample_ns": 2.0}]
        plan["held"] = []
        lines, values = report(combined, plan, VDD)
        assert values["write_bitline_mv"] == pytest.approx(450.0, abs=0.1)
        assert values["rail_gap_pct"] == pytest.approx(10.0, abs=0.01)
        assert "worst write: row 0 column 0 data 1" in lines


def test_peak_swing_in_both_orders():
    low, high = pwl((0, 0), (5, 0.2), (20, 0)), pwl((0, 0), (6, -0.45), (12, 0))
    assert peak_swing(TIME, {"BL0": low, "BLB0": high}, 1 * NS, 11 * NS) == ("BLB0", pytest.approx(0.45))
    assert peak_swing(TIME, {"BLB0": high, "BL0": low}, 1 * NS, 11 * NS) == ("BLB0", pytest.approx(0.45))
    assert peak_swing(TIME, {"BL0": low}, 1 * NS, 3 * NS)[1] == pytest.approx(0.12)
    with pytest.raises(MeasureError):
        peak_swing(TIME, {}, 1 * NS, 3 * NS)


def test_split_lowest_and_flip_helpers():
    waves = one_write()
    assert node_split(TIME, waves["v(xr0c0.qb)"], waves["v(xr0c0.q)"], 4 * NS) == pytest.approx(0.05)
    assert lowest(TIME, waves["v(vddc0)"], 2 * NS, 4 * NS) == pytest.approx(0.4)
    with pytest.raises(MeasureError):
        lowest(TIME, waves["v(vddc0)"], 4 * NS, 2 * NS)
    # a wobble through zero during the clamped step comes before the real flip, which is the one taken
    high = pwl((0, 0), (3, 0.1), (3.2, -0.1), (4, 0.0), (4.5, 1.0), (12, 1.0))
    assert flip_time(TIME, high, np.zeros_like(TIME), 2 * NS, 8 * NS) == pytest.approx(4.0 * NS, abs=2e-12)


def test_lost_cell_fails():
    waves = one_write()
    waves["v(xr1c0.q)"] = pwl((0, VDD), (5, VDD), (5.5, 0), (12, 0))
    with pytest.raises(MeasureError):
        report(waves, schedule(), VDD)


def test_wrong_read_fails():
    waves = one_write()
    waves["v(q)"] = pwl((0, VDD), (12, VDD))
    with pytest.raises(MeasureError):
        report(waves, schedule(), VDD)


def test_missing_signal_fails():
    waves = one_write()
    del waves["v(blb0)"]
    with pytest.raises(WaveError):
        report(waves, schedule(), VDD)


def test_schedule_without_release_fails():
    with pytest.raises(MeasureError):
        load_schedule(CASES / "write_post_schedule_no_release.json")
    with pytest.raises(MeasureError):
        load_schedule(CASES / "no_such_schedule.json")
