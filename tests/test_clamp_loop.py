import shutil
from pathlib import Path

import numpy as np
import pytest

from doolatch.measure import MeasureError
from doolatch.post import clamp_loop as post
from doolatch.post import footer
from doolatch.waves import WaveError

CASES = Path(__file__).parent / "cases"
FREQUENCY = np.logspace(0, 9, 181)
VDD = 1.2
CLAMP = 0.55


def two_poles(gain, first, second, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_margin(gain, first, second):
    """Phase margin of the two-pole loop by hand: |L| = 1 solved for the frequency."""
    x = np.logspace(0, 9, 2_000_001)
    magnitude = gain / np.sqrt((1 + (x / first) ** 2) * (1 + (x / second) ** 2))
    crossing = x[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second)), crossing


def impedances(loop):
    """An impedance matrix whose loop gain is loop: z11 = 2, z21 = 4, z22 = 5, z12 = -2.5 loop."""
    ones = np.ones_like(loop)
    return 2 * ones, 4 * ones, -2.5 * loop, 5 * ones


def write_run(folder, loop, frequency=FREQUENCY, spread=None):
    pattern = footer.stored_pattern(CASES / "footer_pattern.sp")
    if spread is None:
        spread = [0.6 if pattern[index] else -0.6 for index in range(256)]
    (folder / "clamp_loop_op.txt").write_text(f"point clamp\n0 {CLAMP}\n")
    lines = ["cell spread"] + [f"{index} {value}" for index, value in enumerate(spread)]
    (folder / "clamp_loop_cells.txt").write_text("\n".join(lines) + "\n")
    z11, z21, z12, z22 = impedances(loop)
    rows = ["frequency z11_re z11_im z21_re z21_im z12_re z12_im z22_re z22_im"]
    for index, f in enumerate(frequency):
        values = [f]
        for z in (z11, z21, z12, z22):
            values += [z[index].real, z[index].imag]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    (folder / "clamp_loop.txt").write_text("\n".join(rows) + "\n")


def test_loop_gain_from_the_impedance_matrix():
    loop = two_poles(100, 1e3, 1e5)
    assert np.allclose(post.loop_gain(*impedances(loop)), loop)
    z11, z21, z12, z22 = impedances(loop)
    assert np.allclose(post.loop_gain(z11, z21, z12, 2 * z22), loop / 2)
    assert np.allclose(post.loop_gain(z11, -z21, z12, z22), -loop)


@pytest.mark.parametrize("gain, first, second", [(50, 1e3, 1e5), (100, 1e3, 1e5), (100, 1e3, 3e4)])
def test_known_two_pole_margin(gain, first, second):
    expected, crossing = two_pole_margin(gain, first, second)
    margin, found = post.phase_margin(FREQUENCY, two_poles(gain, first, second))
    assert margin == pytest.approx(expected, abs=0.5)
    assert found == pytest.approx(crossing, rel=0.02)


def test_doubled_gain_lowers_the_margin():
    low, _ = post.phase_margin(FREQUENCY, two_poles(50, 1e3, 1e5))
    high, _ = post.phase_margin(FREQUENCY, two_poles(100, 1e3, 1e5))
    assert low - high > 5


def test_worst_of_two_crossings_in_either_order():
    # unity gain is crossed four times, with phases of -100 and -150 degrees at the two downward crossings
    magnitude = np.where(FREQUENCY < 1e3, 10.0, np.where(FREQUENCY < 1e5, 0.1, np.where(FREQUENCY < 1e7, 10.0, 0.01)))
    for first, second in ((-100, -150), (-150, -100)):
        phase = np.where(FREQUENCY < 1e5, first, second)
        gain = magnitude * np.exp(1j * np.radians(phase))
        gain[0] = magnitude[0]
        margin, _ = post.phase_margin(FREQUENCY, gain)
        assert margin == pytest.approx(30, abs=0.5)


def test_gain_under_one_has_no_crossover():
    margin, crossing = post.phase_margin(FREQUENCY, two_poles(0.5, 1e3, 1e5))
    assert margin == post.NO_CROSSOVER_MARGIN and crossing is None


def test_weak_positive_feedback_has_no_crossover():
    margin, _ = post.phase_margin(FREQUENCY, -two_poles(0.5, 1e3, 1e5))
    assert margin == post.NO_CROSSOVER_MARGIN


def test_positive_feedback_of_one_fails():
    with pytest.raises(MeasureError, match="latches"):
        post.phase_margin(FREQUENCY, -two_poles(20, 1e3, 1e5))


def test_gain_left_above_one_at_the_top_fails():
    with pytest.raises(MeasureError, match="top of the sweep"):
        post.phase_margin(FREQUENCY, two_poles(1e12, 1e3, 1e5))


def test_sweep_that_starts_above_the_first_pole_fails():
    with pytest.raises(MeasureError, match="not real"):
        post.phase_margin(FREQUENCY, two_poles(100, 1e-2, 1e5))


def test_zero_impedance_fails():
    loop = two_poles(100, 1e3, 1e5)
    z11, z21, z12, z22 = impedances(loop)
    with pytest.raises(MeasureError, match="did not reach"):
        post.loop_gain(z11, z21, z12, np.zeros_like(z22))


@pytest.fixture
def run_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(footer, "DECK", CASES / "footer_pattern.sp")
    return tmp_path


def test_post_prints_the_figures(run_environment, capsys):
    write_run(run_environment, two_poles(100, 1e3, 1e5))
    assert post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["clamp_mv"]) == pytest.approx(550, abs=0.01)
    expected, crossing = two_pole_margin(100, 1e3, 1e5)
    assert float(printed["phase_margin_deg"]) == pytest.approx(expected, abs=0.5)
    assert float(printed["loop_gain_db"]) == pytest.approx(40, abs=0.01)
    assert float(printed["crossover_khz"]) == pytest.approx(crossing / 1e3, rel=0.02)


@pytest.mark.parametrize("name", ["clamp_loop.txt", "clamp_loop_op.txt", "clamp_loop_cells.txt"])
def test_post_fails_on_missing_file(run_environment, capsys, name):
    write_run(run_environment, two_poles(100, 1e3, 1e5))
    (run_environment / name).unlink()
    assert post.main() != 0
    assert name in capsys.readouterr().err


def test_post_fails_on_garbled_file(run_environment):
    write_run(run_environment, two_poles(100, 1e3, 1e5))
    shutil.copy(CASES / "clamp_loop_garbled.txt", run_environment / "clamp_loop.txt")
    assert post.main() != 0
    with pytest.raises(WaveError):
        post.figures(run_environment, VDD)


def test_post_fails_on_a_metastable_cell(run_environment, capsys):
    pattern = footer.stored_pattern(CASES / "footer_pattern.sp")
    spread = [0.6 if pattern[index] else -0.6 for index in range(256)]
    spread[37] = 0.0
    write_run(run_environment, two_poles(100, 1e3, 1e5), spread=spread)
    assert post.main() != 0
    assert "r2c5" in capsys.readouterr().err
