import numpy as np
import pytest

from doolatch import leakmean
from doolatch.measure import MeasureError
from doolatch.post import cellleak

VDD = 1.32


def write_samples(folder, values, corner="ff_hot"):
    for number, value in enumerate(values, start=1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"column_na = {value}\ncell_na = {value / 16}\n")


def test_mean_ratio_of_known_samples(tmp_path):
    write_samples(tmp_path, [18.0, 22.0, 21.0, 19.0])
    samples = leakmean.sample_values(tmp_path, "ff_hot")
    assert samples == [18.0, 22.0, 21.0, 19.0]
    assert leakmean.mean_ratio(16.0, samples) == pytest.approx(1.25)
    assert leakmean.mean_ratio(40.0, samples) == pytest.approx(0.5)


def test_a_gap_in_the_samples_fails(tmp_path):
    write_samples(tmp_path, [18.0, 22.0, 21.0])
    (tmp_path / "ff_hot_sample_2" / "post.log").rename(tmp_path / "moved.log")
    with pytest.raises(MeasureError, match="no such log"):
        leakmean.sample_values(tmp_path, "ff_hot")
    (tmp_path / "ff_hot_sample_2").rmdir()
    with pytest.raises(MeasureError, match="are not 1 to"):
        leakmean.sample_values(tmp_path, "ff_hot")


def test_missing_or_garbled_figures_fail(tmp_path):
    with pytest.raises(MeasureError, match="no sample runs"):
        leakmean.sample_values(tmp_path, "ff_hot")
    log = tmp_path / "post.log"
    log.write_text("column_na = garbled\n")
    with pytest.raises(MeasureError, match="no number"):
        leakmean.printed(log)
    log.write_text("cell_na = 1.2\n")
    with pytest.raises(MeasureError, match="0 lines"):
        leakmean.printed(log)
    with pytest.raises(MeasureError, match="not positive"):
        leakmean.mean_ratio(0.0, [1.0])
    with pytest.raises(MeasureError, match="no samples"):
        leakmean.mean_ratio(1.0, [])


def test_main_prints_the_ratio(tmp_path, capsys):
    nominal = tmp_path / "nominal"
    nominal.mkdir()
    (nominal / "post.log").write_text("column_na = 20\n")
    write_samples(tmp_path / "mc", [20.0, 21.0, 22.0])
    assert leakmean.main([str(nominal), str(tmp_path / "mc")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["mean_ratio"]) == pytest.approx(1.05)
    assert printed["samples"] == "3"
    assert leakmean.main([str(tmp_path / "missing"), str(tmp_path / "mc")]) != 0


def write_column(folder, current=19.4e-9, spread=None):
    spread = spread if spread is not None else [0.72 * (1 if row % 2 == 0 else -1) for row in range(16)]
    rows = ["cell spread"] + [f"{index} {value}" for index, value in enumerate(spread)]
    (folder / "cell_leak.txt").write_text("\n".join(rows) + "\n")
    (folder / "cell_leak_op.txt").write_text(f"point column_current bitline complement\n0 {current} 0.174 0.170\n")


def test_column_figures_of_a_known_point(tmp_path):
    write_column(tmp_path)
    values = cellleak.figures(tmp_path, VDD)
    assert values["column_na"] == pytest.approx(19.4)
    assert values["cell_na"] == pytest.approx(19.4 / 16)
    assert values["bitline_mv"] == pytest.approx(174)


@pytest.mark.parametrize("row", [0, 7, 15])
def test_a_flipped_or_metastable_cell_fails(tmp_path, row):
    spread = [0.72 * (1 if index % 2 == 0 else -1) for index in range(16)]
    spread[row] = -spread[row]
    write_column(tmp_path, spread=spread)
    with pytest.raises(MeasureError, match="lost their state"):
        cellleak.figures(tmp_path, VDD)
    spread[row] = 0.05
    write_column(tmp_path, spread=spread)
    with pytest.raises(MeasureError, match="lost their state"):
        cellleak.figures(tmp_path, VDD)


def test_a_column_that_supplies_current_fails(tmp_path):
    write_column(tmp_path, current=-1e-9)
    with pytest.raises(MeasureError, match="draws"):
        cellleak.figures(tmp_path, VDD)


def test_post_fails_on_missing_or_garbled_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert cellleak.main() != 0
    write_column(tmp_path)
    (tmp_path / "cell_leak.txt").write_text("cell spread\n0 0.7\n1 garbled\n")
    assert cellleak.main() != 0
    write_column(tmp_path)
    assert cellleak.main() == 0
