from pathlib import Path

import pytest

from doolatch.measure import MeasureError
from doolatch.post import hold as post
from doolatch.waves import read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 1.2

# the butterfly of tests/cases/snm_steps.txt, worked out by hand in test_snm.py
SMALL_LOBE = 0.3175 / 1.05
LARGE_LOBE = 0.6325 / 1.05


def write_run(folder, steps="snm_steps.txt", held=post.CLAMP_TOP):
    waves = read_wrdata(CASES / steps)
    rows = ["v-sweep v(q) v(qb) v(hold)"]
    rows += [f"{x} {q} {qb} {held}" for x, q, qb in zip(waves["v-sweep"], waves["v(q)"], waves["v(qb)"])]
    (folder / "hold_snm.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("steps, lobes", [("snm_steps.txt", (SMALL_LOBE, LARGE_LOBE)),
                                          ("snm_steps_swapped.txt", (LARGE_LOBE, SMALL_LOBE))])
def test_smaller_lobe_in_either_order(tmp_path, steps, lobes):
    write_run(tmp_path, steps)
    values = post.figures(tmp_path)
    assert values["hold_snm_mv"] == pytest.approx(min(lobes) * 1e3, abs=1)
    assert values["load_source_mv"] == pytest.approx(600, abs=0.1)


@pytest.mark.parametrize("held", [0.0, 0.3, 1.2])
def test_load_sources_off_the_window_top_fail(tmp_path, held):
    write_run(tmp_path, held=held)
    with pytest.raises(MeasureError, match="not at the top"):
        post.figures(tmp_path)


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["hold_snm_mv"]) == pytest.approx(SMALL_LOBE * 1e3, abs=1)


def test_post_fails_on_garbled_sweep(tmp_path, monkeypatch, capsys):
    (tmp_path / "hold_snm.txt").write_text("v-sweep v(q) v(qb) v(hold)\n0 1.2 garbled 0.6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main() != 0
    assert "hold_snm.txt" in capsys.readouterr().err


def test_post_fails_on_missing_sweep(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main() != 0
    assert "hold_snm.txt" in capsys.readouterr().err
