from pathlib import Path

import numpy as np
import pytest

from doolatch.measure import MeasureError
from doolatch.post import hold as post
from doolatch.waves import read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 1.2

# the butterfly of tests/cases/snm_steps.txt, worked out by hand in test_snm.py: its Q-high
# lobe is the small one, and snm_steps_swapped.txt mirrors it
SMALL_LOBE = 0.3175 / 1.05
LARGE_LOBE = 0.6325 / 1.05
ONE_SIDE = 0.1715
ZERO_SIDE = 0.1770


def write_sweep(path, steps, held, bitline, complement):
    waves = read_wrdata(CASES / steps)
    rows = ["v-sweep v(q) v(qb) v(hold) v(blq) v(blqb)"]
    rows += [f"{x} {q} {qb} {held} {bitline} {complement}"
             for x, q, qb in zip(waves["v-sweep"], waves["v(q)"], waves["v(qb)"])]
    path.write_text("\n".join(rows) + "\n")


def write_float(path, one=ONE_SIDE, zero=ZERO_SIDE, top=post.CLAMP_TOP, cell=(VDD, post.CLAMP_TOP)):
    """A bitline sweep whose currents fall through zero at the given levels (None: never)."""
    level = np.linspace(0, top, 1201)
    rows = ["v-sweep i(vcolbl) i(vcolblb) v(q0) v(qb0)"]
    one_current = 1e-9 * (one - level) if one is not None else 1e-9 * (1 - level)
    zero_current = 1e-9 * (zero - level) if zero is not None else 1e-9 * (1 - level)
    for v, a, b in zip(level, one_current, zero_current):
        rows.append(f"{v} {a} {b} {cell[0]} {cell[1]}")
    path.write_text("\n".join(rows) + "\n")


def write_run(folder, first="snm_steps.txt", second="snm_steps.txt", held=post.CLAMP_TOP, swap_levels=True):
    write_float(folder / "hold_float.txt")
    write_sweep(folder / "hold_snm.txt", first, held, ONE_SIDE, ZERO_SIDE)
    levels = (ZERO_SIDE, ONE_SIDE) if swap_levels else (ONE_SIDE, ZERO_SIDE)
    write_sweep(folder / "hold_snm_swapped.txt", second, held, *levels)


@pytest.mark.parametrize("first, second, expected", [
    ("snm_steps.txt", "snm_steps.txt", SMALL_LOBE),           # the Q-high state is the worse
    ("snm_steps_swapped.txt", "snm_steps_swapped.txt", SMALL_LOBE),  # the Q-low state is the worse
    ("snm_steps_swapped.txt", "snm_steps.txt", LARGE_LOBE),   # each state judged by its own lobe
])
def test_each_state_by_its_own_lobe(tmp_path, first, second, expected):
    write_run(tmp_path, first, second)
    values = post.figures(tmp_path, VDD)
    assert values["hold_snm_mv"] == pytest.approx(expected * 1e3, abs=1)
    assert values["load_source_mv"] == pytest.approx(600, abs=0.1)
    assert values["bitline_one_mv"] == pytest.approx(ONE_SIDE * 1e3, abs=0.01)
    assert values["bitline_zero_mv"] == pytest.approx(ZERO_SIDE * 1e3, abs=0.01)


def test_float_level_of_a_known_line():
    level = np.linspace(0, 0.6, 1201)
    assert post.float_level(level, 2e-9 * (0.25 - level), 0.6) == pytest.approx(0.25, abs=1e-6)
    assert post.float_level(level, 1e-12 * (1.0 - level), 0.6) == pytest.approx(0.6)
    with pytest.raises(MeasureError, match="no current lifts"):
        post.float_level(level, -1e-9 * np.ones_like(level), 0.6)
    with pytest.raises(MeasureError, match="ascending"):
        post.float_level(level[::-1], 1e-9 * (0.25 - level), 0.6)


def test_a_line_that_never_settles_floats_at_the_window_top(tmp_path):
    write_run(tmp_path)
    write_float(tmp_path / "hold_float.txt", one=None, zero=None)
    with pytest.raises(MeasureError, match="floating level of 600.0 mV"):
        post.figures(tmp_path, VDD)


@pytest.mark.parametrize("held", [0.0, 0.3, 1.2])
def test_load_sources_off_the_window_top_fail(tmp_path, held):
    write_run(tmp_path, held=held)
    with pytest.raises(MeasureError, match="not at the top"):
        post.figures(tmp_path, VDD)


def test_sweep_with_the_levels_not_swapped_fails(tmp_path):
    write_run(tmp_path, swap_levels=False)
    with pytest.raises(MeasureError, match="floating level"):
        post.figures(tmp_path, VDD)


def test_a_floating_sweep_left_at_ground_fails(tmp_path):
    write_run(tmp_path)
    write_sweep(tmp_path / "hold_snm.txt", "snm_steps.txt", post.CLAMP_TOP, 0.0, 0.0)
    with pytest.raises(MeasureError, match="floating level"):
        post.figures(tmp_path, VDD)


def test_a_sweep_that_stops_short_of_the_window_top_fails(tmp_path):
    write_run(tmp_path)
    write_float(tmp_path / "hold_float.txt", top=0.4)
    with pytest.raises(MeasureError, match="not at the top of the window"):
        post.figures(tmp_path, VDD)


def test_column_cell_that_lost_its_state_fails(tmp_path):
    write_run(tmp_path)
    write_float(tmp_path / "hold_float.txt", cell=(post.CLAMP_TOP, VDD))
    with pytest.raises(MeasureError, match="lost its 1"):
        post.figures(tmp_path, VDD)


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hold_snm_mv"]) == pytest.approx(SMALL_LOBE * 1e3, abs=1)


def test_post_fails_on_garbled_sweep(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "hold_snm.txt").write_text("v-sweep v(q) v(qb) v(hold) v(blq) v(blqb)\n0 1.2 garbled 0.6 0.17 0.17\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main() != 0
    assert "hold_snm.txt" in capsys.readouterr().err


@pytest.mark.parametrize("missing", ["hold_snm.txt", "hold_snm_swapped.txt", "hold_float.txt"])
def test_post_fails_on_a_missing_file(tmp_path, monkeypatch, capsys, missing):
    write_run(tmp_path)
    (tmp_path / missing).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main() != 0
    assert missing in capsys.readouterr().err
