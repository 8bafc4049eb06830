import numpy as np
import pytest

from doolatch import readmodel
from doolatch.measure import MeasureError
from doolatch.readpath import ReadpathError, model_path, read_cells
from doolatch.waves import WaveError

NS = 1e-9
VDD = 1.2
EXTRACTED = "X1 xsense_heldb xsense_held VDD VDD sg13_lv_pmos w=1u l=0.13u\n"
SCHEMATIC = "Xsense DL DLB SAE SLEEP_N Q VDD VSS doolatch_sense\n"
TIME = np.arange(0, 8.4e-9, 1e-12)


def step(edges, start=0.0):
    """A level that starts at start * VDD and toggles at each edge with a 20 ps ramp."""
    wave = np.full(TIME.size, start * VDD)
    level = start
    for edge in edges:
        level = 1 - level
        ramp = np.clip((TIME - edge) / 20e-12 + 0.5, 0, 1)
        wave = np.where(TIME >= edge - 10e-12, (1 - level) * VDD + (2 * level - 1) * VDD * ramp, wave)
    return wave


def regen_waves(netlist, delays):
    """Waves of the regeneration deck with the given (buffer, regeneration, latch, driver) delays."""
    waves = {"time": TIME}
    sae_edges = []
    for rise in readmodel.SAE_RISES_NS:
        sae_edges += [rise * NS, (rise + 1.0) * NS]
    waves["v(sae)"] = step(sae_edges)
    buffer, regeneration, latch, driver = delays
    for index in range(readmodel.SLICES):
        def name(node):
            return f"v({readmodel.sense_node(netlist, f'xs{index}', node)})".lower()
        waves[name("sael")] = step([edge + buffer for edge in sae_edges])
        rise_two, rise_three = readmodel.SAE_RISES_NS[1] * NS, readmodel.SAE_RISES_NS[2] * NS
        first_read = readmodel.SAE_RISES_NS[0] * NS
        set_at = rise_two + buffer + regeneration
        reset_at = [first_read + buffer + regeneration, rise_three + buffer + regeneration]
        waves[name("setin")] = step([set_at, set_at + 0.5 * NS])
        waves[name("rstin")] = step([reset_at[0], reset_at[0] + 0.5 * NS, reset_at[1], reset_at[1] + 0.5 * NS])
        waves[name("heldb")] = step([reset_at[0] + latch, set_at + latch, reset_at[1] + latch], start=0)
        waves[f"v(q{index})"] = step([reset_at[0] + latch + driver, set_at + latch + driver,
                                     reset_at[1] + latch + driver], start=1)
    return waves


def test_sense_nodes_follow_the_netlist():
    assert readmodel.sense_node(EXTRACTED, "xs0", "sael") == "xs0.xsense_sael"
    assert readmodel.sense_node(SCHEMATIC, "xs0", "sael") == "xs0.xsense.sael"


def test_preset_holds_each_bit():
    lines = readmodel.preset_lines(EXTRACTED, 0b0101)
    assert lines[0] == ".ic v(xdut.xcore.xdp0.xsense_held)={vdd} v(xdut.xcore.xdp0.xsense_heldb)=0"
    assert lines[1] == ".ic v(xdut.xcore.xdp1.xsense_held)=0 v(xdut.xcore.xdp1.xsense_heldb)={vdd}"
    assert len(lines) == readmodel.SLICES


def test_lines_go_before_end_and_a_deck_without_end_fails():
    assert readmodel.with_lines("title\nR1 a 0 1k\n.end\n", [".ic v(a)=1"]) == "title\nR1 a 0 1k\n.ic v(a)=1\n.end\n"
    with pytest.raises(MeasureError):
        readmodel.with_lines("title\nR1 a 0 1k\n", [".ic v(a)=1"])


def test_regen_terms_recover_known_delays():
    delays = (100e-12, 400e-12, 150e-12, 60e-12)
    records = readmodel.regen_terms(regen_waves(EXTRACTED, delays), EXTRACTED, VDD)
    assert len(records) == 2 * readmodel.SLICES
    assert [record["rising"] for record in records] == [True] * 4 + [False] * 4
    for record in records:
        measured = (record["sae_buffer"], record["regeneration"], record["latch"], record["driver"])
        assert measured == pytest.approx(delays, abs=2e-12)


def test_regen_terms_refuse_a_q_that_moves_the_wrong_way():
    waves = regen_waves(EXTRACTED, (100e-12, 400e-12, 150e-12, 60e-12))
    waves["v(q2)"] = VDD - waves["v(q2)"]
    with pytest.raises(MeasureError):
        readmodel.regen_terms(waves, EXTRACTED, VDD)


def test_regen_terms_refuse_a_missing_node():
    waves = regen_waves(EXTRACTED, (100e-12, 400e-12, 150e-12, 60e-12))
    del waves["v(xs1.xsense_heldb)"]
    with pytest.raises(WaveError):
        readmodel.regen_terms(waves, EXTRACTED, VDD)


def clock(edges_ns):
    return step([edge * NS for pair in edges_ns for edge in pair])


SCHEDULE = {"period_ns": 1.0, "sample_after_ns": 2.5, "preset_word": 0b0101,
            "reads": [{"time_ns": 3.0, "expected": 0b1010}]}


def test_clock_to_sae_of_known_delay_at_the_right_edge():
    waves = {"time": TIME, "v(clk)": clock([(edge, edge + 0.5) for edge in range(1, 8)])}
    waves["v(sae)"] = step([5.0 * NS + 320e-12, 6.0 * NS + 320e-12])
    assert readmodel.clock_to_sae(waves, SCHEDULE, VDD, 2) == pytest.approx(320e-12, abs=2e-12)
    waves["v(sae)"] = step([4.0 * NS + 320e-12, 5.0 * NS + 320e-12])
    with pytest.raises(MeasureError):
        readmodel.clock_to_sae(waves, SCHEDULE, VDD, 2)
    # behind the sense delay the crossing falls after the next edge, and is still that edge's
    waves["v(sae)"] = step([5.0 * NS + 1120e-12, 6.0 * NS + 1120e-12])
    assert readmodel.clock_to_sae(waves, SCHEDULE, VDD, 2) == pytest.approx(1120e-12, abs=2e-12)
    # a whole cycle late is no sense delay
    waves["v(sae)"] = step([5.0 * NS + 1620e-12, 6.0 * NS + 1620e-12])
    with pytest.raises(MeasureError):
        readmodel.clock_to_sae(waves, SCHEDULE, VDD, 2)


def q_waves(edges):
    waves = {"time": TIME, "v(clk)": clock([(edge, edge + 0.5) for edge in range(1, 8)])}
    for bit in range(4):
        start = (SCHEDULE["preset_word"] >> bit) & 1
        waves[f"v(q{bit})"] = step([edges[bit]], start=start)
    return waves


def test_transistor_access_is_the_last_bit():
    for edges in ([4.9e-9, 5.1e-9, 5.0e-9, 5.05e-9], [5.1e-9, 4.9e-9, 5.05e-9, 5.0e-9]):
        assert readmodel.transistor_access(q_waves(edges), SCHEDULE, VDD) == pytest.approx(2.1e-9, abs=2e-12)


def test_transistor_access_refuses_a_wrong_word():
    waves = q_waves([4.9e-9, 5.1e-9, 5.0e-9, 5.05e-9])
    waves["v(q3)"] = np.full(TIME.size, 0.0)
    with pytest.raises(MeasureError):
        readmodel.transistor_access(waves, SCHEDULE, VDD)
    with pytest.raises(MeasureError):
        readmodel.transistor_access(q_waves([4.9e-9] * 4), {**SCHEDULE, "preset_word": None} | {"reads": []}, VDD)


def test_input_noise_divides_by_the_gain():
    assert readmodel.input_noise(0.4e-3, 8e3) == pytest.approx(50e-9)
    for output, gain in ((0.0, 8e3), (0.4e-3, 0.0), (float("nan"), 8e3), (0.4e-3, -8e3)):
        with pytest.raises(MeasureError):
            readmodel.input_noise(output, gain)


def test_regen_deck_reads_four_slices():
    deck = readmodel.regen_deck("h.spice", "n.spice", "kit.spice", EXTRACTED, 6e-6, [4e-6, 6e-6, 8e-6, 10e-6])
    assert deck.count("doolatch_datapath") == 4
    assert "wrdata regen.txt" in deck and "v(xs3.xsense_heldb)" in deck
    with pytest.raises(MeasureError):
        readmodel.regen_deck("h.spice", "n.spice", "kit.spice", EXTRACTED, 6e-6, [4e-6])


def test_read_cells_take_each_cell_in_the_state_of_its_bit():
    first = np.zeros((16, 16), dtype=int)
    first[14, 4] = 1
    currents = (np.full((16, 16), 10e-6), np.full((16, 16), 20e-6))
    # row 14, select 0: bits on columns 0, 4, 8 and 12; word 0b0011 wants a 1 at columns 0 and 4
    cells = read_cells((14 << 2) | 0, 0b0011, (first, 1 - first), currents)
    assert cells == pytest.approx([20e-6, 10e-6, 10e-6, 10e-6])
    cells = read_cells((14 << 2) | 0, 0b0011, (1 - first, first), currents)
    assert cells == pytest.approx([10e-6, 20e-6, 20e-6, 20e-6])
    with pytest.raises(ReadpathError):
        read_cells((14 << 2) | 0, 0b0011, (first, first), currents)


def test_model_path_means_and_fit():
    records = []
    for rising, latch, driver in ((True, 100e-12, 60e-12), (False, 180e-12, 75e-12)):
        for current in (4e-6, 8e-6, 16e-6):
            records.append({"rising": rising, "current": current, "sae_buffer": 100e-12, "latch": latch,
                            "driver": driver, "regeneration": 200e-12 + 150e-12 * np.log(1e-6 / current) + 600e-12})
    path = model_path(1e-9, 2, 300e-12, records)
    assert path.regeneration.tau == pytest.approx(150e-12)
    assert (path.latch_rise, path.latch_fall) == pytest.approx((100e-12, 180e-12))
    assert (path.driver_rise, path.driver_fall) == pytest.approx((60e-12, 75e-12))
    with pytest.raises(ReadpathError):
        model_path(1e-9, 2, 300e-12, [record for record in records if record["rising"]])
