import importlib.util
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from doolatch.post.snm import curves
from doolatch.snm import butterfly

SCRIPT = Path(__file__).parent.parent / "scripts" / "plots.py"
spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CASES = Path(__file__).parent / "cases"
CORNERS = ["tt", "ss_cold"]


def load(name):
    return plots.load_values(CASES / name)


def schedule(name):
    return json.loads((CASES / name).read_text())


# worst-corner picks, with the worst first in one file and last in the other

def test_highest_rail_gap_in_both_orders():
    worst = plots.worst(load("plots_values.csv"), "write_flip", highest=True)
    assert (worst["corner"], worst["sample"], worst["value"]) == ("ff_hot", 2, 4.342)
    worst = plots.worst(load("plots_values_swapped.csv"), "write_flip", highest=True)
    assert (worst["corner"], worst["sample"], worst["value"]) == ("tt", 1, 4.342)


def test_lowest_snm_in_both_orders():
    worst = plots.worst(load("plots_values.csv"), "read_snm", highest=False)
    assert (worst["corner"], worst["sample"]) == ("fs_hot", 2)
    worst = plots.worst(load("plots_values_swapped.csv"), "read_snm", highest=False)
    assert (worst["corner"], worst["sample"]) == ("tt", 1)


def test_lower_margin_of_the_samples_by_corner():
    assert plots.by_corner(load("plots_values.csv"), "read_margin", False, CORNERS) == \
        {"tt": 24.4847, "ss_cold": 12.5497}
    assert plots.by_corner(load("plots_values_swapped.csv"), "read_margin", False, CORNERS) == \
        {"tt": 12.5497, "ss_cold": 24.4847}


def test_access_by_corner_keeps_the_corner_order():
    access = plots.by_corner(load("plots_values_swapped.csv"), "read_access", True, CORNERS)
    assert list(access.items()) == [("tt", 3.7966), ("ss_cold", 3.0831)]


def test_missing_corner_fails():
    with pytest.raises(plots.PlotError, match="ff_hot"):
        plots.by_corner(load("plots_values.csv"), "read_access", True, CORNERS + ["ff_hot"])


def test_missing_row_fails():
    with pytest.raises(plots.PlotError, match="hold_snm"):
        plots.worst(load("plots_values.csv"), "hold_snm", highest=False)


# values.csv that can't be read

def test_missing_values_fail(tmp_path):
    with pytest.raises(plots.PlotError, match="no such file"):
        plots.load_values(tmp_path / "values.csv")


def test_garbled_value_fails():
    with pytest.raises(plots.PlotError, match=":3: value 'no figure'"):
        load("plots_values_garbled.csv")


def test_short_line_fails():
    with pytest.raises(plots.PlotError, match=":3:"):
        load("plots_values_short.csv")


def test_run_with_garbled_values_draws_nothing(tmp_path, capsys):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    shutil.copy(CASES / "plots_values_garbled.csv", tmp_path / "run" / "spec" / "values.csv")
    assert plots.main([str(tmp_path / "run"), "--name", "x", "--out", str(tmp_path / "img")]) == 1
    assert "no figure" in capsys.readouterr().err
    assert not (tmp_path / "img").exists()


def test_run_without_values_draws_nothing(tmp_path, capsys):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    assert plots.main([str(tmp_path / "run"), "--name", "x", "--out", str(tmp_path / "img")]) == 1
    assert "values.csv: no such file" in capsys.readouterr().err
    assert not (tmp_path / "img").exists()


# read and write windows from the schedules (period 2 ns)

def test_known_read_time_gives_its_window():
    read = plots.macro_read(schedule("plots_schedule.json"), 130.0)
    assert (read["start_ns"], read["stop_ns"]) == (129.0, 139.0)
    assert (read["address"], read["row"], read["select"]) == (1, 0, 1)
    assert (read["bit"], read["column"]) == (1, 5)


def test_default_read_skips_the_one_after_a_write():
    read = plots.macro_read(schedule("plots_schedule.json"))
    assert read["time_ns"] == 138.0
    assert (read["start_ns"], read["stop_ns"]) == (137.0, 147.0)
    assert (read["row"], read["select"], read["bit"], read["column"]) == (1, 3, 2, 11)


def test_unscheduled_read_time_fails():
    with pytest.raises(plots.PlotError, match="read at 131"):
        plots.macro_read(schedule("plots_schedule.json"), 131.0)


def test_worst_write_from_the_post_log():
    row, column, data = plots.worst_write(CASES / "plots_write_post.log")
    assert (row, column, data) == (15, 3, 1)
    write = plots.scheduled_write(schedule("plots_write_schedule.json"), row, column, data)
    assert (write["start_ns"], write["stop_ns"]) == (15.0, 29.0)


def test_post_log_without_worst_write_fails():
    with pytest.raises(plots.PlotError, match="worst write"):
        plots.worst_write(CASES / "plots_write_post_cut.log")


def test_unscheduled_write_fails():
    with pytest.raises(plots.PlotError, match="row 15 column 2"):
        plots.scheduled_write(schedule("plots_write_schedule.json"), 15, 2, 1)


# snm square on the step curves of test_snm, both lobes

@pytest.mark.parametrize("name, q_high", [("snm_steps.txt", True), ("snm_steps_swapped.txt", False)])
def test_square_sits_between_the_curves(name, q_high):
    vin, q_out, qb_out = curves(CASES / name)
    side, (q, qb) = plots.square(vin, q_out, qb_out)
    assert side == pytest.approx(butterfly(vin, q_out, qb_out)[0], abs=1e-9)
    assert side == pytest.approx(0.3175 / 1.05, abs=1e-3)
    assert (q > qb) == q_high
    if q_high:
        # lower-left corner on the QB half, upper-right corner on the Q half
        assert qb == pytest.approx(np.interp(q, vin, qb_out), abs=1e-3)
        assert q + side == pytest.approx(np.interp(qb + side, vin, q_out), abs=1e-3)
    else:
        assert q == pytest.approx(np.interp(qb, vin, q_out), abs=1e-3)
        assert qb + side == pytest.approx(np.interp(q + side, vin, qb_out), abs=1e-3)


def test_logged_figure_known_missing_repeated_and_garbled(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("read at 7 ns: expected a read a\nread_cycle_pj = 1.2500\naccess_ns = 3.1\n")
    assert plots.logged(log, "read_cycle_pj") == pytest.approx(1.25)
    with pytest.raises(plots.PlotError):
        plots.logged(log, "sleep_cycle_pj")
    log.write_text("read_cycle_pj = 1.25\nread_cycle_pj = 1.30\n")
    with pytest.raises(plots.PlotError):
        plots.logged(log, "read_cycle_pj")
    log.write_text("read_cycle_pj = nan-ish\n")
    with pytest.raises(plots.PlotError):
        plots.logged(log, "read_cycle_pj")
    with pytest.raises(plots.PlotError):
        plots.logged(tmp_path / "absent.log", "read_cycle_pj")


def test_logged_by_corner_takes_the_worst_sample_in_both_orders(tmp_path):
    for first, second in ((3.1, 3.4), (3.4, 3.1)):
        for sample, value in ((1, first), (2, second)):
            folder = tmp_path / "spec" / "readpath" / f"tt_sample_{sample}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "command.log").write_text(f"model_access_ns = {value}\n")
        spec = tmp_path / "spec"
        assert plots.logged_by_corner(spec, "readpath", "command.log", "model_access_ns", ["tt"]) == {"tt": 3.4}
        assert plots.logged_by_corner(spec, "readpath", "command.log", "model_access_ns", ["tt"],
                                      highest=False) == {"tt": 3.1}
    with pytest.raises(plots.PlotError):
        plots.logged_by_corner(spec, "readpath", "command.log", "model_access_ns", ["tt", "ss_cold"])
