import shutil
from pathlib import Path

import numpy as np
import pytest

from doolatch.measure import MeasureError
from doolatch.post import clamp_startup as post
from doolatch.waves import WaveError

CASES = Path(__file__).parent / "cases"
US = 1e-6
VDD = 1.2
POINT = {"vssc": 0.5, "mirror": 0.1, "r1": 0.45, "shifted": 0.15}

# The footer's supply ramps from 0 to 1.2 V over 10 us and passes 95 % at 9.5 us. VSSC falls
# from 0.3 V to 0 during the ramp, then rises as 0.5 (1 - exp(-(t - 10 us) / 100 us)), which
# comes within 5 mV of 0.5 V at 10 us + 100 ln(100) us.
ARRIVAL = 10 + 100 * np.log(100) - 9.5


def startup_waves(tau=100.0, level=0.5):
    time = np.arange(0, 3000, 0.5) * US
    microseconds = time / US
    supply = np.clip(microseconds / 10, 0, 1) * VDD
    vssc = np.where(microseconds < 10, 0.3 * (1 - microseconds / 10), level * (1 - np.exp(-(microseconds - 10) / tau)))
    return time, supply, vssc


def write_run(folder, waves=None, point=POINT):
    time, supply, vssc = startup_waves() if waves is None else waves
    rows = ["time v(vfooter) v(vssc) v(xfooter.mirror) v(xfooter.r1) v(xfooter.shifted)"]
    rows += [f"{t:.9e} {s:.6e} {v:.6e} {POINT['mirror']} {POINT['r1']} {POINT['shifted']}" for t, s, v in zip(time, supply, vssc)]
    (folder / "clamp_startup.txt").write_text("\n".join(rows) + "\n")
    names = " ".join(point)
    values = " ".join(str(value) for value in point.values())
    (folder / "clamp_startup_op.txt").write_text(f"point {names}\n0 {values}\n")


def test_known_ramp_end_and_arrival():
    time, supply, vssc = startup_waves()
    ramp = post.ramp_end(time, supply, VDD)
    assert ramp / US == pytest.approx(9.5, abs=0.5)
    assert post.arrival(time, vssc, 0.5, ramp) / US == pytest.approx(ARRIVAL, abs=1)


def test_arrival_doubles_with_the_time_constant():
    time, supply, vssc = startup_waves(tau=200.0)
    ramp = post.ramp_end(time, supply, VDD)
    assert post.arrival(time, vssc, 0.5, ramp) / US == pytest.approx(10 + 200 * np.log(100) - 9.5, abs=1)


def test_supply_that_starts_up_fails():
    time, supply, _ = startup_waves()
    with pytest.raises(MeasureError, match="not from 0"):
        post.ramp_end(time, supply + 0.5, VDD)


def test_supply_that_never_arrives_fails():
    time, supply, _ = startup_waves()
    with pytest.raises(MeasureError, match="never reaches"):
        post.ramp_end(time, supply * 0.8, VDD)


def test_rail_that_ends_outside_the_band_fails():
    time, supply, vssc = startup_waves()
    with pytest.raises(MeasureError, match="ends"):
        post.arrival(time, vssc, 0.52, 9.5 * US)


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["startup_mv"]) == pytest.approx(500, abs=0.01)
    assert float(printed["startup_us"]) == pytest.approx(ARRIVAL, abs=1)


@pytest.mark.parametrize("node", ["vssc", "mirror", "r1", "shifted"])
def test_end_away_from_the_operating_point_fails(tmp_path, monkeypatch, capsys, node):
    write_run(tmp_path, point={**POINT, node: POINT[node] + 0.01})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main() != 0
    assert f"with {node} at" in capsys.readouterr().err


def test_rail_still_rising_is_not_settled(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, waves=startup_waves(tau=2000.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main() != 0
    assert "not settled" in capsys.readouterr().err


def test_post_fails_on_missing_operating_point(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "clamp_startup_op.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main() != 0
    assert "clamp_startup_op.txt" in capsys.readouterr().err


def test_post_fails_on_operating_point_without_a_node(tmp_path, monkeypatch):
    write_run(tmp_path)
    shutil.copy(CASES / "clamp_startup_op_short.txt", tmp_path / "clamp_startup_op.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main() != 0
    with pytest.raises(WaveError, match="r1"):
        post.figures(tmp_path, VDD)
