import importlib.util
import shutil
from pathlib import Path

import pytest

SCRIPT = Path(__file__).parent.parent / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

CASES = Path(__file__).parent / "cases"


def test_folder_keys_sorted_and_temperature_as_float():
    crossing = crossings.Crossing("x", "fs", 1.32, -40, "fs_hot", {"vdd": 1.32, "vddd": 1.32, "temp": -40})
    assert crossings.crossing_folder(crossing, ["vdd", "vddd"]) == "fs_hot_temp_-40.0_vdd_1.32_vddd_1.32"
    assert crossings.crossing_folder(crossing, ["vdd"]) == "fs_hot_temp_-40.0_vdd_1.32"


def test_folder_of_a_plain_corner():
    crossing = crossings.Crossing("x", "tt", 1.2, 27, "tt", wire_scale=1.3)
    assert crossings.crossing_folder(crossing, ["vdd", "vddd"]) == "tt"


@pytest.fixture
def two_rows(monkeypatch, tmp_path):
    shutil.copytree(CASES / "crossings_two_rows", tmp_path / "out")
    abouts = {"first": "First row", "second": "Second row"}
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "row_limit", lambda config, name: ("at least 8", ""))
    monkeypatch.setattr(crossings, "row_about", lambda config, name: abouts[name])
    return tmp_path


@pytest.mark.parametrize("row, value, status", [("first", "8", "met"), ("second", "7", "missed")])
def test_row_found_by_its_text_when_limits_agree(two_rows, row, value, status):
    bench = crossings.Bench("slice", "config", "reads_ok", [row])
    result = crossings.collect(bench, "out")
    assert result.value == value
    assert result.statuses == {row: status}


def test_missing_table_gives_no_figure(two_rows):
    bench = crossings.Bench("slice", "config", "reads_ok", ["first"])
    result = crossings.collect(bench, "elsewhere")
    assert result.problem == "no table"
    assert result.value == ""
