import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from doolatch.measure import MeasureError
from doolatch.post import footer as post
from doolatch.waves import WaveError

CASES = Path(__file__).parent / "cases"
NS = 1e-9
VDD = 1.2
CLAMP = 0.5

# SLEEP_N ramps 0 to 1.2 V from 2.0 to 2.1 ns, so its 50 % point is 2.05 ns. VSSC falls from
# 0.5 V at 2.1 ns with a 0.2 ns time constant and passes 50 mV at 2.1 + 0.2 ln 10 ns.
EDGE = 2.05
WAKE = 2.1 + 0.2 * math.log(10) - EDGE


def wake_waves(tau=0.2, bounce=None):
    time = np.arange(0, 6, 0.001) * NS
    sleep_n = np.clip((time / NS - 2.0) / 0.1, 0, 1) * VDD
    vssc = np.where(time < 2.1 * NS, CLAMP, CLAMP * np.exp(-(time / NS - 2.1) / tau))
    if bounce is not None:
        start, stop = bounce
        vssc = np.where((time >= start * NS) & (time < stop * NS), 0.08, vssc)
    return time, sleep_n, vssc


def write_run(folder, waves=None, spread=None, clamp=CLAMP):
    pattern = post.stored_pattern(CASES / "footer_pattern.sp")
    if spread is None:
        spread = [0.6 if pattern[index] else -0.6 for index in range(256)]
    (folder / "footer_op.txt").write_text(f"point clamp supply footer\n0 {clamp} 7.9e-09 4.2e-10\n")
    lines = ["cell spread"] + [f"{index} {value}" for index, value in enumerate(spread)]
    (folder / "footer_cells.txt").write_text("\n".join(lines) + "\n")
    time, sleep_n, vssc = wake_waves() if waves is None else waves
    rows = ["time v(sleep_n) v(vssc)"] + [f"{t:.6e} {s:.6e} {v:.6e}" for t, s, v in zip(time, sleep_n, vssc)]
    (folder / "footer_wake.txt").write_text("\n".join(rows) + "\n")


def test_known_wake():
    assert post.wake_time(*wake_waves()) / NS == pytest.approx(WAKE, abs=2e-3)


def test_wake_doubles_with_the_time_constant():
    slow = post.wake_time(*wake_waves(tau=0.4)) / NS
    assert slow == pytest.approx(2.1 + 0.4 * math.log(10) - EDGE, abs=2e-3)


def test_wake_takes_the_last_fall_through_the_limit():
    # a bounce above 50 mV after the first fall moves the wake to the end of the bounce
    late = post.wake_time(*wake_waves(bounce=(3.0, 3.5))) / NS
    assert late == pytest.approx(3.5 - EDGE, abs=2e-3)
    early = post.wake_time(*wake_waves(bounce=(2.3, 2.4))) / NS
    assert early == pytest.approx(WAKE, abs=2e-3)


def test_falling_sleep_n_fails():
    time, sleep_n, vssc = wake_waves()
    with pytest.raises(MeasureError, match="does not rise"):
        post.wake_time(time, sleep_n[::-1], vssc)


def test_rail_that_stays_up_fails():
    time, sleep_n, _ = wake_waves()
    with pytest.raises(MeasureError, match="still"):
        post.wake_time(time, sleep_n, np.full_like(time, CLAMP))


def test_rail_already_down_at_the_wake_fails():
    time, sleep_n, _ = wake_waves()
    with pytest.raises(MeasureError, match="already"):
        post.wake_time(time, sleep_n, np.zeros_like(time))


def test_stored_pattern_reads_both_states():
    pattern = post.stored_pattern(CASES / "footer_pattern.sp")
    assert len(pattern) == 256
    assert pattern[0] is True and pattern[1] is False
    assert 0 < sum(pattern.values()) < 256


def test_both_low_guesses_are_read():
    # the short case still stores its low nodes at 0
    with pytest.raises(MeasureError, match="200 of 256"):
        post.stored_pattern(CASES / "footer_pattern_short.sp")
    pattern = post.stored_pattern(CASES / "footer_pattern.sp")
    assert pattern[3] is True and pattern[2] is False


@pytest.mark.parametrize("line", [
    ".nodeset v(xarray.xr0c0.q)={vdd} v(xarray.xr0c0.qb)={vdd}",
    ".nodeset v(xarray.xr0c0.q)={vssc_guess} v(xarray.xr0c0.qb)={vssc_guess}",
    ".nodeset v(xarray.xr0c0.q)={vdd} v(xarray.xr0c0.qb)={vddd}",
])
def test_cell_without_one_high_and_one_low_node_fails(tmp_path, line):
    lines = (CASES / "footer_pattern.sp").read_text().splitlines()
    assert lines[0].startswith(".nodeset v(xarray.xr0c0.q)")
    deck = tmp_path / "pattern.sp"
    deck.write_text("\n".join([line] + lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="r0c0 is not stored"):
        post.stored_pattern(deck)


def test_short_pattern_fails():
    with pytest.raises(MeasureError, match="200 of 256"):
        post.stored_pattern(CASES / "footer_pattern_short.sp")


def test_flipped_and_metastable_cells_are_named():
    pattern = post.stored_pattern(CASES / "footer_pattern.sp")
    spread = np.array([0.6 if pattern[index] else -0.6 for index in range(256)])
    spread[0] = -spread[0]
    spread[17] = 0.01 * np.sign(spread[17])
    assert post.unheld_cells(spread, pattern, VDD, CLAMP) == ["r0c0", "r1c1"]
    spread = np.array([0.6 if pattern[index] else -0.6 for index in range(256)])
    spread[255] = -spread[255]
    spread[16] = 0.0
    assert post.unheld_cells(spread, pattern, VDD, CLAMP) == ["r1c0", "r15c15"]


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(post, "DECK", CASES / "footer_pattern.sp")
    assert post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["clamp_mv"]) == pytest.approx(500, abs=0.1)
    assert float(printed["sleep_na"]) == pytest.approx(7.9, abs=0.01)
    assert float(printed["wake_ns"]) == pytest.approx(WAKE, abs=2e-3)


def test_post_fails_when_the_transient_leaves_the_settled_level(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, clamp=0.51)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(post, "DECK", CASES / "footer_pattern.sp")
    assert post.main() != 0
    assert "moved" in capsys.readouterr().err


def test_post_fails_on_missing_file(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    (tmp_path / "footer_cells.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(post, "DECK", CASES / "footer_pattern.sp")
    assert post.main() != 0
    assert "footer_cells.txt" in capsys.readouterr().err


def test_post_fails_on_garbled_wave(tmp_path, monkeypatch):
    write_run(tmp_path)
    shutil.copy(CASES / "footer_wake_garbled.txt", tmp_path / "footer_wake.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(post, "DECK", CASES / "footer_pattern.sp")
    assert post.main() != 0
    with pytest.raises(WaveError):
        post.figures(tmp_path, CASES / "footer_pattern.sp", VDD)
