import shutil
from pathlib import Path

import numpy as np
import pytest

from doolatch.measure import MeasureError
from doolatch.post import sleep_entry as post
from doolatch.waves import WaveError

CASES = Path(__file__).parent / "cases"
US = 1e-6
VDD = 1.2

# SLEEP_N falls from 1.2 V to 0 between 2.00 and 2.01 us, so its 50 % point is 2.005 us. VSSC
# rises from 0 to 560 mV at 4 us, falls to 500 mV at 6 us and stays there until 40 us.
EDGE = 2.005


def entry_waves(bumps=(), late=0.0):
    time = np.arange(0, 40, 0.001) * US
    microseconds = time / US
    sleep_n = np.clip((2.01 - microseconds) / 0.01, 0, 1) * VDD
    vssc = np.interp(microseconds, [0, 2.0, 4.0, 6.0, 40], [0, 0, 0.56, 0.5, 0.5 + late])
    for start, height in bumps:
        vssc = vssc + height * np.clip(1 - np.abs(microseconds - start) / 0.5, 0, None)
    return time, sleep_n, vssc


def write_run(folder, waves):
    time, sleep_n, vssc = waves
    rows = ["time v(sleep_n) v(vssc) v(xfooter.shifted)"]
    rows += [f"{t:.9e} {s:.6e} {v:.6e} {0.2 * v:.6e}" for t, s, v in zip(time, sleep_n, vssc)]
    (folder / "sleep_entry.txt").write_text("\n".join(rows) + "\n")


def test_known_peak_and_level():
    time, sleep_n, vssc = entry_waves()
    edge = post.entry_edge(time, sleep_n)
    assert edge / US == pytest.approx(EDGE, abs=1e-3)
    peak, when = post.entry_peak(time, vssc, edge)
    assert peak == pytest.approx(0.56, abs=1e-6)
    assert when / US == pytest.approx(4.0 - EDGE, abs=2e-3)
    assert post.settled_level(time, vssc, edge) == pytest.approx(0.5, abs=1e-6)


def test_higher_of_two_peaks_in_either_order():
    for bumps in (((10, 0.2), (20, 0.1)), ((10, 0.1), (20, 0.2))):
        time, sleep_n, vssc = entry_waves(bumps)
        peak, when = post.entry_peak(time, vssc, post.entry_edge(time, sleep_n))
        assert peak == pytest.approx(0.7, abs=1e-6)
        higher = 10 if bumps[0][1] > bumps[1][1] else 20
        assert when / US == pytest.approx(higher - EDGE, abs=2e-3)


def test_rail_before_the_entry_is_not_the_peak():
    time, sleep_n, vssc = entry_waves()
    vssc = np.where((time > 0.5 * US) & (time < 1.5 * US), 0.9, vssc)
    peak, _ = post.entry_peak(time, vssc, post.entry_edge(time, sleep_n))
    assert peak == pytest.approx(0.56, abs=1e-6)


def test_rising_sleep_n_is_no_entry():
    time, sleep_n, vssc = entry_waves()
    with pytest.raises(MeasureError, match="expected one fall|never falls"):
        post.entry_edge(time, sleep_n[::-1])


def test_sleep_n_that_stays_low_is_no_entry():
    time, _, _ = entry_waves()
    with pytest.raises(MeasureError, match="never falls"):
        post.entry_edge(time, np.zeros_like(time))


def test_entry_from_a_rail_already_up_fails():
    time, sleep_n, vssc = entry_waves()
    with pytest.raises(MeasureError, match="not from the awake state"):
        post.entry_peak(time, vssc + 0.3, post.entry_edge(time, sleep_n))


def test_rail_still_moving_is_not_settled():
    time, sleep_n, vssc = entry_waves(late=0.01)
    with pytest.raises(MeasureError, match="not settled"):
        post.settled_level(time, vssc, post.entry_edge(time, sleep_n))


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, entry_waves())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["entry_peak_mv"]) == pytest.approx(560, abs=0.01)
    assert float(printed["entry_settled_mv"]) == pytest.approx(500, abs=0.01)
    assert float(printed["entry_overshoot_mv"]) == pytest.approx(60, abs=0.01)


def test_post_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() != 0
    assert "sleep_entry.txt" in capsys.readouterr().err


def test_post_fails_on_garbled_wave(tmp_path, monkeypatch):
    shutil.copy(CASES / "sleep_entry_garbled.txt", tmp_path / "sleep_entry.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() != 0
    with pytest.raises(WaveError):
        post.figures(tmp_path)
