from pathlib import Path

import numpy as np
import pytest

from doolatch import slicesplit
from doolatch.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
NA = 1e-9


def small_split():
    return slicesplit.split_block("colmux", (CASES / "slicesplit_block.spice").read_text())


def test_groups_get_their_own_supply_and_probes():
    split = small_split()
    assert split.groups == ["colmux_eq_buffers", "colmux_clamps", "colmux_headers", "colmux_share", "colmux_other"]
    lines = split.text.splitlines()
    assert lines[0].split()[-5:] == [f"vdd_{group}" for group in split.groups]
    assert "XEP0a mid IN vdd_colmux_eq_buffers vdd_colmux_eq_buffers sg13_lv_pmos" in split.text
    assert "XEN0a mid IN VSS VSS sg13_lv_nmos" in split.text
    assert "XCL0 OUT mid__colmux_clamps VSS VSS" in split.text
    assert "XH0 VDDC0 mid__colmux_headers vdd_colmux_headers vdd_colmux_headers" in split.text
    assert "XAS0 VDDC0__colmux_share IN share vdd_colmux_share" in split.text
    assert "XAC share VSS cap_cmim" in split.text
    assert "XZZ1 OUT IN VSS VSS" in split.text
    assert split.probes == {
        "VP_mid_colmux_clamps": ("colmux_eq_buffers", "colmux_clamps", "mid"),
        "VP_mid_colmux_headers": ("colmux_eq_buffers", "colmux_headers", "mid"),
        "VP_VDDC0_colmux_share": ("colmux_headers", "colmux_share", "VDDC0"),
    }
    assert "VP_VDDC0_colmux_share VDDC0 VDDC0__colmux_share 0" in lines


GATED = """.subckt doolatch_colmux IN OUT SLEEP_N VDD VSS
XSLN1 sleepb SLEEP_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XSLP1 sleepb SLEEP_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XSH vddg sleepb VDD VDD sg13_lv_pmos w=8u l=0.13u
XEP0b OUT IN vddg VDD sg13_lv_pmos w=1u l=0.13u
XEN0b OUT IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XAR share IN reset VSS sg13_lv_nmos w=3u l=0.13u
XAW reset SLEEP_N VSS VSS sg13_lv_nmos w=3u l=0.13u
.ends doolatch_colmux
"""


def test_the_gated_stages_draw_through_a_probe_on_the_sleep_header():
    split = slicesplit.split_block("colmux", GATED)
    assert split.groups == ["colmux_eq_buffers", "colmux_share", "colmux_sleep_gating"]
    assert "XSH vddg sleepb vdd_colmux_sleep_gating vdd_colmux_sleep_gating" in split.text
    assert "XEP0b OUT IN vddg__colmux_eq_buffers vdd_colmux_eq_buffers" in split.text
    assert "XAW reset SLEEP_N VSS VSS" in split.text
    assert split.probes["VP_vddg_colmux_eq_buffers"] == ("colmux_sleep_gating", "colmux_eq_buffers", "vddg")
    supplies = {"colmux_eq_buffers": 0.2 * NA, "colmux_share": 0.0, "colmux_sleep_gating": 3 * NA}
    probes = {("colmux", probe): 0.0 for probe in split.probes}
    probes[("colmux", "VP_vddg_colmux_eq_buffers")] = 2 * NA
    currents, total = slicesplit.group_currents(supplies, probes, [split], [])
    assert currents["colmux_eq_buffers"] == pytest.approx(2.2 * NA)
    assert currents["colmux_sleep_gating"] == pytest.approx(1 * NA)
    assert total == pytest.approx(3.2 * NA)


def test_every_device_of_the_slice_is_split():
    for split in slicesplit.load_splits(ROOT / "cells"):
        source = (ROOT / "cells" / f"doolatch_{split.block}.spice").read_text()
        devices = [line.split()[0] for line in slicesplit.logical_lines(source) if line.upper().startswith("X")]
        assert [line.split()[0] for line in split.text.splitlines() if line.upper().startswith("X")] == devices
        assert " VDD " not in split.text.split("\n", 1)[1]


def test_a_line_that_is_no_device_fails():
    with pytest.raises(MeasureError, match="cannot split"):
        slicesplit.split_block("colmux", (CASES / "slicesplit_block_resistor.spice").read_text())


def test_a_missing_subcircuit_fails():
    with pytest.raises(MeasureError, match="found 0 definitions"):
        slicesplit.split_block("sense", (CASES / "slicesplit_block.spice").read_text())


def test_gate_current_moves_to_the_gate_and_the_array_leaves_the_headers():
    split = small_split()
    supplies = {"colmux_eq_buffers": 10 * NA, "colmux_clamps": 0.0, "colmux_headers": 50 * NA,
                "colmux_share": 1 * NA, "colmux_other": 2 * NA}
    probes = {("colmux", "VP_mid_colmux_clamps"): 3 * NA,
              ("colmux", "VP_mid_colmux_headers"): -0.5 * NA,
              ("colmux", "VP_VDDC0_colmux_share"): 4 * NA}
    currents, total = slicesplit.group_currents(supplies, probes, [split], [40 * NA])
    assert currents["colmux_eq_buffers"] == pytest.approx(7 * NA)
    assert currents["colmux_clamps"] == pytest.approx(3 * NA)
    # the header's own gate current left through its gate and stays with it
    assert currents["colmux_headers"] == pytest.approx(6 * NA)
    assert currents["colmux_share"] == pytest.approx(5 * NA)
    assert total == pytest.approx(23 * NA)
    assert sum(currents.values()) == pytest.approx(total)


def test_a_missing_probe_or_supply_fails():
    split = small_split()
    supplies = {group: 0.0 for group in split.groups}
    with pytest.raises(MeasureError, match="no current for probe"):
        slicesplit.group_currents(supplies, {}, [split], [0.0])
    del supplies["colmux_share"]
    with pytest.raises(MeasureError, match="no supply current"):
        slicesplit.group_currents(supplies, {}, [split], [0.0])


def sleep_waves(split, own, ramp=0.0):
    """A settled sleep run: each group's supply delivers own[group] plus the array's share."""
    time = np.linspace(0, 20e-6, 201)
    ones = np.ones_like(time)
    supplies, probes, columns = slicesplit.current_names([split])
    waves = {"time": time}
    for group, name in supplies.items():
        waves[name] = -(own.get(group, 0.0) + (2 * NA if group == "colmux_headers" else 0.0)) * ones
    waves[supplies["colmux_eq_buffers"]] = waves[supplies["colmux_eq_buffers"]] - ramp * time / time[-1]
    for name in probes.values():
        waves[name] = 0 * ones
    for name in columns:
        waves[name] = 0.5 * NA * ones
    for index in range(slicesplit.COLUMNS):
        waves[f"v(bl{index})"] = (0.16 + 0.001 * index) * ones
        waves[f"v(blb{index})"] = 0.17 * ones
    waves.update({"v(dl)": 0.09 * ones, "v(dlb)": 0.18 * ones, "v(q)": 0.0 * ones})
    return waves


def test_sleep_figures_of_a_known_run():
    split = small_split()
    values = slicesplit.sleep_figures(sleep_waves(split, {"colmux_eq_buffers": 20 * NA, "colmux_share": 4 * NA}), [split])
    assert values["colmux_eq_buffers_na"] == pytest.approx(20)
    assert values["colmux_share_na"] == pytest.approx(4)
    assert values["colmux_headers_na"] == pytest.approx(0, abs=1e-9)
    assert values["colmux_na"] == pytest.approx(24)
    assert values["slice_na"] == pytest.approx(24)
    assert values["array_columns_na"] == pytest.approx(2)
    assert values["bitline_low_mv"] == pytest.approx(160)
    assert values["bitline_high_mv"] == pytest.approx(170)


def test_sleep_figures_refuse_a_current_still_moving():
    split = small_split()
    with pytest.raises(MeasureError, match="not settled"):
        slicesplit.sleep_figures(sleep_waves(split, {"colmux_eq_buffers": 20 * NA}, ramp=20 * NA), [split])


def test_sleep_figures_need_every_branch():
    split = small_split()
    waves = sleep_waves(split, {})
    del waves["i(vcolumn2)"]
    with pytest.raises(ValueError):
        slicesplit.sleep_figures(waves, [split])


def test_both_states_average_and_keep_the_extremes():
    first = {"slice_na": 100.0, "sense_na": 30.0, "bitline_low_mv": 160.0, "bitline_high_mv": 170.0}
    second = {"slice_na": 80.0, "sense_na": 10.0, "bitline_low_mv": 150.0, "bitline_high_mv": 175.0}
    for runs in ({0: first, 1: second}, {0: second, 1: first}):
        values = slicesplit.both_states(runs)
        assert values["slice_na"] == pytest.approx(90)
        assert values["sense_na"] == pytest.approx(20)
        assert values["bitline_low_mv"] == pytest.approx(150)
        assert values["bitline_high_mv"] == pytest.approx(175)
    assert slicesplit.both_states({0: first, 1: second})["slice_state0_na"] == 100.0
    with pytest.raises(MeasureError, match="a run with each state"):
        slicesplit.both_states({0: first})


def test_a_latch_in_the_wrong_state_fails():
    slicesplit.held_state({"q_mv": 1310.0}, 1, 1.32)
    slicesplit.held_state({"q_mv": 5.0}, 0, 1.32)
    with pytest.raises(MeasureError, match="Q settled"):
        slicesplit.held_state({"q_mv": 1310.0}, 0, 1.32)
    with pytest.raises(MeasureError, match="Q settled"):
        slicesplit.held_state({"q_mv": 600.0}, 1, 1.32)


def energy_waves(split, vdd, flip=True, read_right=True, moved=True):
    time = np.linspace(0, 50e-9, 5001)
    ones = np.ones_like(time)
    supplies, probes, columns = slicesplit.current_names([split])
    waves = {"time": time}
    for name in list(supplies.values()) + list(probes.values()) + columns:
        waves[name] = 0 * ones
    # 10 uA from the share group's supply for 2 ns in the write, 5 uA from the eq buffers for 1 ns in the read
    waves[supplies["colmux_share"]] = np.where((time > 3e-9) & (time < 5e-9), -10e-6, 0.0)
    waves[supplies["colmux_eq_buffers"]] = np.where((time > 31e-9) & (time < 32e-9), -5e-6, 0.0)
    written = vdd if flip else -vdd
    waves["v(xr0c0.q)"] = np.where(time > 6e-9, vdd if written > 0 else 0.0, 0.0)
    waves["v(xr0c0.qb)"] = vdd - waves["v(xr0c0.q)"]
    waves["v(q)"] = np.where(time > 33e-9, vdd if read_right else 0.0, 0.0 if moved else vdd)
    return waves


SCHEDULE = {"writes": [{"time_ns": 2.0, "row": 0, "column": 0, "data": 1}, {"time_ns": 10.0, "row": 15, "column": 3, "data": 0}],
            "reads": [{"time_ns": 30.0, "row": 0, "column": 0, "expected": 1, "sample_ns": 33.9},
                      {"time_ns": 34.0, "row": 15, "column": 3, "expected": 0, "sample_ns": 37.9}]}


def test_energy_of_a_known_write_and_read():
    split = small_split()
    values = slicesplit.energy_figures(energy_waves(split, 1.2), [split], 1.2, SCHEDULE)
    assert values["write_colmux_share_pj"] == pytest.approx(0.024, rel=1e-2)
    assert values["write_slice_pj"] == pytest.approx(0.024, rel=1e-2)
    assert values["read_colmux_eq_buffers_pj"] == pytest.approx(0.006, rel=1e-2)
    assert values["read_colmux_share_pj"] == pytest.approx(0, abs=1e-9)
    assert values["read_slice_pj"] == pytest.approx(0.006, rel=1e-2)


def test_energy_needs_the_write_and_the_read_to_work():
    split = small_split()
    with pytest.raises(MeasureError, match="first write"):
        slicesplit.energy_figures(energy_waves(split, 1.2, flip=False), [split], 1.2, SCHEDULE)
    with pytest.raises(MeasureError, match="first read"):
        slicesplit.energy_figures(energy_waves(split, 1.2, read_right=False), [split], 1.2, SCHEDULE)
    with pytest.raises(MeasureError, match="would not move"):
        slicesplit.energy_figures(energy_waves(split, 1.2, moved=False), [split], 1.2, SCHEDULE)


def test_stored_pattern_of_the_standby_run():
    pattern = slicesplit.stored_pattern(ROOT / slicesplit.STORED)
    assert len(pattern) == 64
    assert pattern[(0, 0)] is True and pattern[(0, 1)] is False


def test_garbled_inputs_fail(tmp_path):
    bad = tmp_path / "bad.inc"
    bad.write_text(".ic v(xarray.xr0c0.q)={vdd} v(xarray.xr0c0.qb)={vdd}\n")
    with pytest.raises(MeasureError, match="not stored as one high"):
        slicesplit.stored_pattern(bad)
    bad.write_text("* nothing\n")
    with pytest.raises(MeasureError, match="covers 0"):
        slicesplit.stored_pattern(bad)
    with pytest.raises(MeasureError, match="no stimulus sources"):
        slicesplit.stimulus_lines(bad)
    with pytest.raises(MeasureError, match="no such"):
        slicesplit.stimulus_lines(tmp_path / "missing.inc")


def test_sleep_deck_holds_the_slice_in_its_state():
    splits = slicesplit.load_splits(ROOT / "cells")
    pattern = slicesplit.stored_pattern(ROOT / slicesplit.STORED)
    for state, held, heldb, data in ((0, "0", "{vdd}", "0"), (1, "{vdd}", "0", "VDDD")):
        deck = slicesplit.sleep_deck("header.spice", "cells.spice", ROOT, splits, pattern, state)
        assert f".ic v(xsense.held)={held} v(xsense.heldb)={heldb}" in deck
        assert f"XBD D {data} VDDD 0 sg13g2_buf_2" in deck
        for net in ("EQ0", "CSEL3", "WA", "WE", "SAE", "SLEEP_N"):
            assert f"XB{net} {net} 0 VDDD 0 sg13g2_buf_2" in deck
        for split in splits:
            for group in split.groups:
                assert f"V_{group} vdd_{group} 0 {{vdd}}" in deck
        assert deck.count("doolatch_bitcell\n") == 64
