import shutil
from pathlib import Path

import numpy as np
import pytest

from doolatch.post import snm as post
from doolatch.snm import ButterflyError, butterfly
from doolatch.waves import WaveError

CASES = Path(__file__).parent / "cases"

# Both halves switch over 50 mV: the Q half between 0.30 and 0.35 V of QB, the QB half
# between 0.60 and 0.65 V of Q. The largest squares work out by hand to 0.3175/1.05 V
# in the lobe with Q high and 0.6325/1.05 V in the lobe with Q low.
SMALL_LOBE = 0.3175 / 1.05
LARGE_LOBE = 0.6325 / 1.05


def test_known_butterfly():
    snm, q_high, q_low = butterfly(*post.curves(CASES / "snm_steps.txt"))
    assert snm == pytest.approx(SMALL_LOBE, abs=1e-3)
    assert q_high == pytest.approx(SMALL_LOBE, abs=1e-3)
    assert q_low == pytest.approx(LARGE_LOBE, abs=1e-3)


def test_swapped_halves_swap_the_lobes():
    snm, q_high, q_low = butterfly(*post.curves(CASES / "snm_steps_swapped.txt"))
    assert snm == pytest.approx(SMALL_LOBE, abs=1e-3)
    assert q_high == pytest.approx(LARGE_LOBE, abs=1e-3)
    assert q_low == pytest.approx(SMALL_LOBE, abs=1e-3)


def test_closed_lobe_is_negative():
    vin = np.linspace(0, 1, 101)
    q_out = np.where(vin < 0.5, 0.3, 0.0)
    qb_out = np.where(vin < 0.5, 1.0, 0.0)
    snm, q_high, q_low = butterfly(vin, q_out, qb_out)
    assert q_high < -0.1
    assert snm == q_high
    assert q_low > 0.4


def test_rising_curve_fails():
    with pytest.raises(ButterflyError, match="rises"):
        butterfly(*post.curves(CASES / "snm_rising.txt"))


def test_garbled_file_fails():
    with pytest.raises(WaveError):
        post.curves(CASES / "snm_garbled.txt")


def test_missing_column_fails():
    with pytest.raises(WaveError, match="v\\(qb\\)"):
        post.curves(CASES / "snm_no_qb.txt")


def test_short_curve_fails():
    with pytest.raises(ButterflyError):
        butterfly([0.0, 0.5, 1.0], [1.0, 0.5, 0.0], [1.0, 0.5, 0.0])


def test_post_takes_each_lobe_from_its_own_run(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "snm_steps.txt", tmp_path / "snm_ground.txt")
    shutil.copy(CASES / "snm_steps_swapped.txt", tmp_path / "snm_sense_q_high.txt")
    shutil.copy(CASES / "snm_steps.txt", tmp_path / "snm_sense_q_low.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["snm_mv"]) == pytest.approx(SMALL_LOBE * 1e3, abs=1)
    assert float(printed["snm_sensing_mv"]) == pytest.approx(LARGE_LOBE * 1e3, abs=1)


def test_post_fails_on_missing_run(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "snm_steps.txt", tmp_path / "snm_ground.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() != 0
    assert "snm_sense_q_high.txt" in capsys.readouterr().err
