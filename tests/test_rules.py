import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(tmp_path, shapes, name="case.gds"):
    cell = gdstk.Cell("case")
    for layer, (x0, y0, x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / name
    library.write_gds(path)
    return path


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 0.3)), (PSD, (x - 0.03, y - 0.03, x + 1.03, y + 0.33)),
            (CONT, (x + 0.07, y + 0.07, x + 0.23, y + 0.23))]


def n_plus(x, y):
    return [(ACTIV, (x, y, x + 1, y + 0.5))]


def result(path, name):
    layout, top = rules.load(path)
    if name == "LU.b":
        return rules.latchup(layout, top)
    return next(item for item in rules.wide_spacing(layout, top) if item["rule"].startswith(name))


# latch-up

@pytest.mark.parametrize("distance, violations", [(15.0, 0), (19.5, 0), (25.0, 1)])
def test_latchup_distance(tmp_path, distance, violations):
    # the n+ area's far corner is 1 um beyond its near edge
    path = write(tmp_path, tie(0, 0) + n_plus(1 + distance - 1, 0))
    found = result(path, "LU.b")
    assert found["violations"] == violations
    assert found["worst_um"] == pytest.approx(distance, abs=0.01)


@pytest.mark.parametrize("order", ["near_first", "far_first"])
def test_latchup_worst_in_both_orders(tmp_path, order):
    near, far = n_plus(5, 0), n_plus(29, 0)
    shapes = tie(0, 0) + (near + far if order == "near_first" else far + near)
    found = result(write(tmp_path, shapes), "LU.b")
    assert found["violations"] == 1
    assert found["worst_um"] == pytest.approx(29.0, abs=0.01)
    assert found["places"][0][0] == pytest.approx(29.5, abs=0.01)


def test_latchup_needs_a_contacted_tie(tmp_path):
    uncontacted = [shape for shape in tie(0, 0) if shape[0] != CONT]
    found = result(write(tmp_path, uncontacted + n_plus(3, 0)), "LU.b")
    assert found["violations"] == 1


def test_latchup_ignores_well_diffusion(tmp_path):
    shapes = tie(0, 0) + [(NWELL, (28, -1, 32, 2))] + n_plus(29, 0)
    assert result(write(tmp_path, shapes), "LU.b")["violations"] == 0


def test_latchup_diagonal_is_euclidean(tmp_path):
    # the far corner is 15.2 um right and 15.2 um up, 21.5 um away, which a square grow would pass
    path = write(tmp_path, tie(0, 0) + [(ACTIV, (16, 15.3, 16.2, 15.5))])
    found = result(path, "LU.b")
    assert found["violations"] == 1
    assert found["worst_um"] == pytest.approx((15.2**2 + 15.2**2) ** 0.5, abs=0.01)


# wide-metal spacing

def pair(layer, width, gap, run, narrow=0.2, length=None):
    length = run + 1 if length is None else length
    return [(layer, (0, 0, length, width)), (layer, (0, width + gap, run, width + gap + narrow))]


@pytest.mark.parametrize("gap, violations", [(0.20, 1), (0.23, 0)])
def test_metal1_wide_line(tmp_path, gap, violations):
    found = result(write(tmp_path, pair(METAL1, 0.5, gap, 2.0)), "Metal1 space 0.22")
    assert found["violations"] == violations


def test_metal1_narrow_lines_are_not_judged(tmp_path):
    found = result(write(tmp_path, pair(METAL1, 0.3, 0.19, 2.0)), "Metal1 space 0.22")
    assert found["violations"] == 0


def test_metal1_short_run_is_not_judged(tmp_path):
    found = result(write(tmp_path, pair(METAL1, 0.5, 0.19, 0.9, length=3)), "Metal1 space 0.22")
    assert found["violations"] == 0


@pytest.mark.parametrize("gap, violations", [(0.23, 1), (0.25, 0)])
def test_metal2_wide_line(tmp_path, gap, violations):
    found = result(write(tmp_path, pair(METAL2, 0.5, gap, 2.0)), "Metal2 space 0.24")
    assert found["violations"] == violations


def test_metal2_threshold_is_its_own(tmp_path):
    # 0.35 um is wide on Metal1 but not on Metal2
    found = result(write(tmp_path, pair(METAL2, 0.35, 0.22, 2.0)), "Metal2 space 0.24")
    assert found["violations"] == 0


@pytest.mark.parametrize("gap, violations", [(0.5, 1), (0.65, 0)])
def test_metal3_very_wide_line(tmp_path, gap, violations):
    found = result(write(tmp_path, pair(METAL3, 11.0, gap, 11.0, narrow=0.3)), "Metal3 space 0.6")
    assert found["violations"] == violations


@pytest.mark.parametrize("gap, run, violations", [(4.0, 60.0, 1), (5.5, 60.0, 0), (4.0, 40.0, 0)])
def test_topmetal2(tmp_path, gap, run, violations):
    found = result(write(tmp_path, pair(TOPMETAL2, 6.0, gap, run, narrow=2.0, length=70)), "TopMetal2")
    assert found["violations"] == violations


@pytest.mark.parametrize("order", ["small_first", "large_first"])
def test_wide_spacing_worst_in_both_orders(tmp_path, order):
    wide = [(METAL1, (0, 0, 4, 0.5))]
    small = [(METAL1, (0, 0.69, 1.6, 0.89))]
    large = [(METAL1, (2.2, 0.71, 3.8, 0.91))]
    shapes = wide + (small + large if order == "small_first" else large + small)
    found = result(write(tmp_path, shapes), "Metal1 space 0.22")
    assert found["violations"] == 2
    assert found["worst_um"] == pytest.approx(0.19, abs=1e-6)


# inputs

def test_missing_gds(tmp_path):
    with pytest.raises(rules.RuleError):
        rules.check(tmp_path / "absent.gds")
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    with pytest.raises(rules.RuleError):
        rules.check(path)
    assert rules.main([str(path)]) == 2


def test_truncated_gds(tmp_path):
    good = write(tmp_path, pair(METAL1, 0.5, 0.3, 2.0))
    path = tmp_path / "truncated.gds"
    path.write_bytes(good.read_bytes()[:60])
    assert rules.main([str(path)]) == 2


# the drawn slice

def test_slice_passes_both_rules(tmp_path):
    gds = tmp_path / "doolatch_datapath.gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "datapath.py"), str(gds)], check=True, cwd=ROOT)
    results = rules.check(gds)
    assert results[0]["areas"] > 0
    assert [item["rule"] for item in results if item["violations"]] == []
