from pathlib import Path

import numpy as np
import pytest

from doolatch.measure import (MeasureError, access_time, charge, crossings, peak, word_at, words_ok, worst)
from doolatch.readout import block_energies, load_schedule, read_swing, reads
from doolatch.waves import WaveError, read_wrdata

CASES = Path(__file__).parent / "cases"
NS = 1e-9
VDD = 1.2


def ramp(time, start, end, low, high):
    """Level low before start, high after end, a straight edge between."""
    return np.interp(time, [start, end], [low, high])


def clock(time, period=1 * NS, edge=0.05 * NS):
    """Rising edges start at whole periods, falling edges half a period later."""
    phase = np.mod(time, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * np.where(phase < period / 2, rising, 1 - falling)


def test_crossing_of_known_ramp():
    time = np.linspace(0, 2 * NS, 201)
    signal = ramp(time, 0.5 * NS, 1.5 * NS, 0, VDD)
    assert crossings(time, signal, VDD / 2, "rise") == pytest.approx([1.0 * NS], abs=1e-13)
    assert crossings(time, signal, VDD / 2, "fall").size == 0
    assert crossings(time, VDD - signal, VDD / 2, "fall") == pytest.approx([1.0 * NS], abs=1e-13)


def test_access_time_takes_last_changing_bit_in_either_order():
    time = np.linspace(0, 20 * NS, 20001)
    for first, second in ((12.5, 13.0), (13.0, 12.5)):
        bit0 = ramp(time, (first - 0.05) * NS, (first + 0.05) * NS, 0, VDD)
        bit1 = ramp(time, (second - 0.05) * NS, (second + 0.05) * NS, VDD, 0)
        steady = np.full_like(time, VDD)
        value = access_time(time, 10 * NS, [bit0, bit1, steady], 0b110, 0b101, 5.8 * NS, VDD)
        assert value == pytest.approx(3.0 * NS, abs=1e-12)


def test_access_time_ignores_edge_before_clock_and_fails_without_edge():
    time = np.linspace(0, 20 * NS, 20001)
    early = ramp(time, 9.0 * NS, 9.1 * NS, 0, VDD)
    with pytest.raises(MeasureError, match="no edge"):
        access_time(time, 10 * NS, [early], 0, 1, 5.8 * NS, VDD)
    with pytest.raises(MeasureError, match="does not change"):
        access_time(time, 10 * NS, [early], 1, 1, 5.8 * NS, VDD)


def test_word_sampling_and_unknown_level():
    time = np.linspace(0, 1 * NS, 11)
    high, low, middle = np.full(11, VDD), np.zeros(11), np.full(11, VDD / 2)
    assert word_at(time, [high, low, high, low], 0.5 * NS, VDD) == 0b0101
    assert word_at(time, [low, high, low, high], 0.5 * NS, VDD) == 0b1010
    assert word_at(time, [high, middle], 0.5 * NS, VDD) is None


def test_peak_stays_inside_window():
    time = np.linspace(0, 10 * NS, 1001)
    signal = 0.3 * np.exp(-((time - 3 * NS) / (0.2 * NS)) ** 2) + 0.8 * np.exp(-((time - 8 * NS) / (0.2 * NS)) ** 2)
    assert peak(time, signal, 2 * NS, 5 * NS) == pytest.approx(0.3, rel=1e-3)
    assert peak(time, -signal, 2 * NS, 5 * NS) == pytest.approx(0.3, rel=1e-3)
    with pytest.raises(MeasureError):
        peak(time, signal, 5 * NS, 2 * NS)


def test_worst_in_both_orders():
    assert worst({"a": 1.0, "b": 2.0}) == ("b", 2.0)
    assert worst({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    with pytest.raises(MeasureError):
        worst({})


def test_charge_of_constant_current():
    time = np.linspace(0, 10 * NS, 101)
    current = np.full_like(time, 1e-3)
    assert charge(time, current, 2 * NS, 4 * NS) == pytest.approx(2e-12, rel=1e-9)
    assert charge(time, -current, 2 * NS, 4 * NS) == pytest.approx(-2e-12, rel=1e-9)
    with pytest.raises(MeasureError):
        charge(time, current, 4 * NS, 12 * NS)


def test_words_need_every_pass_right():
    schedule = [
        {"word": 0, "expected": 5, "counted": True},
        {"word": 1, "expected": 10, "counted": True},
        {"word": 0, "expected": 5, "counted": True},
        {"word": 1, "expected": 10, "counted": True},
        {"word": -1, "expected": 6, "counted": False},
    ]
    assert words_ok(schedule, [5, 10, 5, 10, None]) == (2, 2)
    assert words_ok(schedule, [5, 10, 5, 11, 6]) == (1, 2)
    assert words_ok(schedule, [None, 10, 5, 10, 6]) == (1, 2)
    with pytest.raises(MeasureError):
        words_ok(schedule, [5, 10])


def synthetic_bench(access_ns, words, second_wrong=False):
    """A clock, and Q changing to each scheduled word access_ns after its read's clock edge."""
    time = np.linspace(0, 40 * NS, 40001)
    reads_list = [{"time_ns": 6.0, "expected": 0, "counted": False, "word": -1, "pass": 0}]
    bits = [np.zeros_like(time) for _ in range(4)]
    level = [0, 0, 0, 0]
    changes = [[] for _ in range(4)]
    for index, word in enumerate(words):
        start = 10.0 + 4 * index
        reads_list.append({"time_ns": start, "expected": word, "counted": True, "word": index % 2,
                           "pass": 1 + index // 2})
        shown = word ^ 1 if (second_wrong and index == len(words) - 1) else word
        for bit in range(4):
            value = (shown >> bit) & 1
            if value != level[bit]:
                changes[bit].append((start + access_ns, value))
                level[bit] = value
    for bit in range(4):
        signal = np.zeros_like(time)
        state = 0
        for when, value in changes[bit]:
            edge = ramp(time, (when - 0.05) * NS, (when + 0.05) * NS, 0, 1)
            signal = signal + (edge if value else -edge)
        bits[bit] = VDD * signal
    waves = {"time": time, "v(clk)": clock(time)}
    waves.update({f"v(q{bit})": bits[bit] for bit in range(4)})
    schedule = {"period_ns": 1.0, "sample_after_ns": 3.8, "reads": reads_list, "writes": []}
    return waves, schedule


def test_reads_gives_known_access_and_words():
    waves, schedule = synthetic_bench(2.5, [0b1010, 0b0101, 0b1010, 0b0101])
    right, total, access, _ = reads(waves, schedule, VDD)
    assert (right, total) == (2, 2)
    assert access == pytest.approx(2.5 - 0.025, abs=0.005)


def test_reads_counts_a_wrong_second_pass():
    waves, schedule = synthetic_bench(2.5, [0b1010, 0b0101, 0b1010, 0b0101], second_wrong=True)
    right, total, access, records = reads(waves, schedule, VDD)
    assert (right, total) == (1, 2)
    assert access is None
    assert "no edge" in records[-1]["error"]


def test_read_swing_picks_worst_node_in_either_order():
    waves, schedule = synthetic_bench(2.5, [0b1010, 0b0101])
    time = waves["time"]
    low = 0.2 * np.exp(-((time - 11.5 * NS) / (0.3 * NS)) ** 2)
    high = 0.4 * np.exp(-((time - 15.5 * NS) / (0.3 * NS)) ** 2)
    for first, second in ((low, high), (high, low)):
        waves["v(x.bl0)"], waves["v(x.blb0)"] = first, second
        value, where = read_swing(waves, schedule, VDD, ["v(x.bl0)", "v(x.blb0)"])
        assert value == pytest.approx(0.4, rel=1e-3)
        assert where[1] == 14.0


def test_read_swing_leaves_out_the_capture_cycle():
    # a write's decaying lift in the capture cycle of the read at 14 ns, and the read's own swing
    waves, schedule = synthetic_bench(2.5, [0b1010, 0b0101])
    time = waves["time"]
    lift = 0.9 * np.exp(-((time - 14.4 * NS) / (0.15 * NS)) ** 2)
    own = 0.3 * np.exp(-((time - 15.5 * NS) / (0.3 * NS)) ** 2)
    waves["v(x.bl0)"] = lift + own
    value, where = read_swing(waves, schedule, VDD, ["v(x.bl0)"])
    assert value == pytest.approx(0.3, rel=1e-2)
    assert where[1] == 14.0
    # the same lift a cycle later is inside the read and counts
    waves["v(x.bl0)"] = 0.9 * np.exp(-((time - 15.4 * NS) / (0.15 * NS)) ** 2)
    value, _ = read_swing(waves, schedule, VDD, ["v(x.bl0)"])
    assert value == pytest.approx(0.9, rel=1e-3)


def test_block_energies_of_known_currents():
    time = np.linspace(0, 10 * NS, 1001)
    pulse = np.where((time > 2 * NS) & (time < 3 * NS), 1e-3, 0.0)
    waves = {"time": time, "i(vrowdec)": -0.5 * pulse, "i(vfooter)": np.full(time.size, -10e-9),
             "i(vsensedelay)": -0.25 * pulse}
    for index in range(4):
        waves[f"i(vslice{index})"] = -pulse if index == 1 else np.zeros(time.size)
    for index in range(16):
        waves[f"i(vcolumn{index})"] = 0.25 * pulse if index in (4, 5) else np.zeros(time.size)
    energies = block_energies(waves, VDD, 1 * NS, 9 * NS)
    assert energies["decoder"] == pytest.approx(VDD * 0.5e-3 * NS, rel=2e-2)
    assert energies["cells"] == pytest.approx(VDD * 0.5e-3 * NS, rel=2e-2)
    assert energies["slices"] == pytest.approx(VDD * 0.5e-3 * NS, rel=2e-2)
    assert energies["footer"] == pytest.approx(VDD * 10e-9 * 8 * NS, rel=1e-6)
    assert energies["sense_delay"] == pytest.approx(VDD * 0.25e-3 * NS, rel=2e-2)
    assert energies["total"] == pytest.approx(VDD * (1.75e-3 * NS + 80e-18), rel=2e-2)
    # a column source turned round would take the cells' share out of the wrong side
    waves["i(vcolumn4)"] = -waves["i(vcolumn4)"]
    assert block_energies(waves, VDD, 1 * NS, 9 * NS)["cells"] == pytest.approx(0.0, abs=1e-18)
    del waves["i(vslice3)"]
    with pytest.raises(WaveError):
        block_energies(waves, VDD, 1 * NS, 9 * NS)
    waves["i(vslice3)"] = np.zeros(time.size)
    del waves["i(vsensedelay)"]
    with pytest.raises(WaveError):
        block_energies(waves, VDD, 1 * NS, 9 * NS)


def test_wave_file_good_missing_and_garbled():
    waves = read_wrdata(CASES / "waves_good.txt")
    assert list(waves) == ["time", "v(clk)", "v(q0)"]
    assert waves["v(q0)"][-1] == pytest.approx(1.2)
    with pytest.raises(WaveError, match="no such file"):
        read_wrdata(CASES / "absent.txt")
    with pytest.raises(WaveError, match="fields"):
        read_wrdata(CASES / "waves_garbled.txt")
    with pytest.raises(WaveError):
        read_wrdata(CASES / "waves_nan.txt")


def test_schedule_without_reads_fails():
    with pytest.raises(MeasureError, match="reads"):
        load_schedule(CASES / "schedule_no_reads.json")
    with pytest.raises(MeasureError, match="no such"):
        load_schedule(CASES / "absent.json")


def test_macro_energies_of_known_current():
    from doolatch.post.macro import access_energies
    waves, schedule = synthetic_bench(2.5, [0b1010, 0b0101])
    time = waves["time"]
    schedule["read_cycles"] = 2
    schedule["write_cycles"] = 5
    schedule["sleeps"] = [{"time_ns": 2.0, "wake_ns": 3.0}]
    first, second = (read["time_ns"] for read in schedule["reads"] if read["counted"])
    current = np.where((time > (first + 0.6) * NS) & (time < (first + 1.1) * NS), 2e-3, 0.0)
    current += np.where((time > (second + 0.6) * NS) & (time < (second + 1.6) * NS), 1e-3, 0.0)
    waves["i(vvdda)"] = -current
    reads_energy, sleeps = access_energies(waves, schedule, VDD)
    assert reads_energy[0] == pytest.approx(VDD * 1e-12, rel=2e-2)
    assert reads_energy[1] == pytest.approx(VDD * 1e-12, rel=2e-2)
    assert len(sleeps) == 1
    # a write that closes on the first read's capture edge takes that read out
    schedule["writes"] = [{"time_ns": first - 5.0, "address": 0, "word": 0}]
    reads_energy, _ = access_energies(waves, schedule, VDD)
    assert len(reads_energy) == 1
    assert reads_energy[0] == pytest.approx(VDD * 1e-12, rel=2e-2)
    schedule["writes"] = [{"time_ns": first - 6.0, "address": 0, "word": 0}]
    assert len(access_energies(waves, schedule, VDD)[0]) == 2
    del schedule["write_cycles"]
    with pytest.raises(KeyError):
        access_energies(waves, schedule, VDD)
    schedule["write_cycles"] = 5
    del waves["i(vvdda)"]
    with pytest.raises(WaveError):
        access_energies(waves, schedule, VDD)


def test_macro_words_of_the_checkerboard_leave_out_the_named_group():
    from doolatch.post.macro import ungrouped_words_ok
    reads = [{"word": 0, "expected": 5, "counted": True}, {"word": 1, "expected": 10, "counted": True},
             {"word": 2, "expected": 11, "counted": True, "group": "opposite"},
             {"word": 3, "expected": 1, "counted": True, "group": "opposite"},
             {"word": -1, "expected": 6, "counted": False}]
    # a wrong word in the named group counts against every word, not the checkerboard's
    observed = [5, 10, 15, 1, 0]
    assert ungrouped_words_ok(reads, observed) == 2
    assert words_ok(reads, observed) == (3, 4)
    # and a wrong checkerboard word against both
    observed = [15, 10, 11, 1, 0]
    assert ungrouped_words_ok(reads, observed) == 1
    assert words_ok(reads, observed) == (3, 4)
    with pytest.raises(MeasureError, match="one observed"):
        ungrouped_words_ok(reads, observed[:-1])
    with pytest.raises(MeasureError, match="named groups"):
        ungrouped_words_ok(reads[2:4], observed[2:4])
