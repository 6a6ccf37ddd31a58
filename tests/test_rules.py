# ------------------------------------------------------------------
# test_rules.py : rules.py figures on cases with known answers
# ------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rules                # noqa: E402
import rules_cases as cases  # noqa: E402

SPACE_TOL = 0.0005
LU_TOL    = 0.005
PLACE_TOL = 0.01

METALN = {"Metal2": "m2", "Metal3": "m3", "Metal4": "m4", "Metal5": "m5"}


def run(gds):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(gds)],
                          capture_output=True, text=True, timeout=120)


def statements(results, *names):
    return {name: results[name] for name in names if isinstance(results[name], str)}


def assert_figure(figure, value, margin, x, y, tol):
    assert figure.value == pytest.approx(value, abs=tol)
    assert figure.margin == pytest.approx(margin, abs=tol)
    assert figure.x == pytest.approx(x, abs=PLACE_TOL)
    assert figure.y == pytest.approx(y, abs=PLACE_TOL)


# ==================================================================
# LU.b
# ==================================================================
@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("distance", [19.0, 21.0])
def test_lu_b_straight(tmp_path, distance, mirror):
    gds = cases.lu_rows(tmp_path / "lu.gds", [distance], mirror=mirror)
    figure = rules.measure(str(gds))["lu_b"]
    assert figure.value == pytest.approx(distance, abs=LU_TOL)
    assert figure.margin == pytest.approx(20.0 - distance, abs=LU_TOL)
    assert figure.x == pytest.approx(0.0, abs=PLACE_TOL)
    assert 0.0 <= figure.y <= 2.0
    assert run(gds).returncode == (0 if distance < 20 else 1)


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("distance", [19.0, 21.0])
def test_lu_b_diagonal(tmp_path, distance, mirror):
    gds = cases.lu_rows(tmp_path / "lu.gds", [distance], mirror=mirror, diagonal=True)
    figure = rules.measure(str(gds))["lu_b"]
    assert_figure(figure, distance, 20.0 - distance, 0.0, 0.0, LU_TOL)
    assert run(gds).returncode == (0 if distance < 20 else 1)


@pytest.mark.parametrize("mirror", [False, True])
@pytest.mark.parametrize("distances", [[5.0, 21.0], [21.0, 5.0]])
def test_lu_b_worst_row(tmp_path, distances, mirror):
    gds = cases.lu_rows(tmp_path / "lu.gds", distances, mirror=mirror)
    figure = rules.measure(str(gds))["lu_b"]
    row = distances.index(21.0) * cases.ROW_PITCH
    assert figure.value == pytest.approx(21.0, abs=LU_TOL)
    assert figure.x == pytest.approx(0.0, abs=PLACE_TOL)
    assert row <= figure.y <= row + 2.0


def test_lu_b_wells(tmp_path):
    gds = cases.lu_wells(tmp_path / "wells.gds")
    figure = rules.measure(str(gds))["lu_b"]
    assert figure.value == pytest.approx(19.0, abs=LU_TOL)
    assert figure.x == pytest.approx(0.0, abs=PLACE_TOL)
    assert 0.0 <= figure.y <= 2.0


def test_lu_b_no_tie(tmp_path):
    gds = cases.lu_no_tie(tmp_path / "no_tie.gds")
    with pytest.raises(rules.RuleError, match="no substrate tie"):
        rules.measure(str(gds))
    result = run(gds)
    assert result.returncode != 0
    assert "lu_b_worst_um" not in result.stdout


# ==================================================================
# Metal1
# ==================================================================
@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("space", [0.21, 0.23])
def test_m1_e(tmp_path, space, side, wide_first):
    gds = cases.lines(tmp_path / "m1.gds", "Metal1", 0.5, 5.0, [(side, space, 5.0)],
                      wide_first=wide_first)
    results = rules.measure(str(gds))
    assert_figure(results["m1_e"], space, space - 0.22,
                  *cases.place(side, 0.5, 5.0, space), SPACE_TOL)
    assert results["m1_f"] == "no line wider than 10 um"
    assert len(statements(results, "m2_e", "m3_e", "m4_e", "m5_e", "tm2_br")) == 5
    assert run(gds).returncode == (0 if space > 0.22 else 1)


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("near", ["right", "left"])
@pytest.mark.parametrize("near_listed_first", [True, False])
def test_m1_e_worst_side(tmp_path, near, near_listed_first, wide_first):
    far = "left" if near == "right" else "right"
    neighbours = [(near, 0.23, 5.0), (far, 0.30, 5.0)]
    if not near_listed_first:
        neighbours.reverse()
    gds = cases.lines(tmp_path / "m1.gds", "Metal1", 0.5, 5.0, neighbours,
                      wide_first=wide_first)
    figure = rules.measure(str(gds))["m1_e"]
    assert_figure(figure, 0.23, 0.01, *cases.place(near, 0.5, 5.0, 0.23), SPACE_TOL)


@pytest.mark.parametrize("width, expected", [(0.30, None), (0.32, 0.19)])
def test_m1_e_width(tmp_path, width, expected):
    gds = cases.lines(tmp_path / "m1.gds", "Metal1", width, 5.0, [("right", 0.19, 5.0)])
    result = rules.measure(str(gds))["m1_e"]
    if expected is None:
        assert result == "no line wider than 0.3 um"
    else:
        assert result.value == pytest.approx(expected, abs=SPACE_TOL)


@pytest.mark.parametrize("run_length, expected", [(0.9, None), (1.1, 0.19)])
def test_m1_e_run(tmp_path, run_length, expected):
    gds = cases.lines(tmp_path / "m1.gds", "Metal1", 0.5, 5.0, [("right", 0.19, run_length)])
    result = rules.measure(str(gds))["m1_e"]
    if expected is None:
        assert result == "no space under 2.2 um beside a wide line"
        assert run(gds).returncode == 0
    else:
        assert result.value == pytest.approx(expected, abs=SPACE_TOL)
        assert run(gds).returncode == 1


# ==================================================================
# Metal2 to Metal5
# ==================================================================
@pytest.mark.parametrize("space", [0.23, 0.25])
@pytest.mark.parametrize("layer", list(METALN))
def test_mn_e(tmp_path, layer, space):
    gds = cases.lines(tmp_path / "mn.gds", layer, 0.5, 5.0, [("right", space, 5.0)])
    results = rules.measure(str(gds))
    name = METALN[layer] + "_e"
    assert_figure(results[name], space, space - 0.24,
                  *cases.place("right", 0.5, 5.0, space), SPACE_TOL)
    others = [other + "_e" for other in METALN.values() if other + "_e" != name]
    assert len(statements(results, "m1_e", "tm2_br", *others)) == 5
    assert run(gds).returncode == (0 if space > 0.24 else 1)


@pytest.mark.parametrize("layer, name, expected", [
    ("Metal1", "m1_e", 0.23),
    ("Metal2", "m2_e", None),
    ("Metal5", "m5_e", None),
])
def test_mn_e_width(tmp_path, layer, name, expected):
    gds = cases.lines(tmp_path / "mn.gds", layer, 0.35, 5.0, [("right", 0.23, 5.0)])
    result = rules.measure(str(gds))[name]
    if expected is None:
        assert result == "no line wider than 0.39 um"
    else:
        assert result.value == pytest.approx(expected, abs=SPACE_TOL)


# ==================================================================
# Lines wider than 10 um
# ==================================================================
@pytest.mark.parametrize("side", ["right", "left"])
@pytest.mark.parametrize("space", [0.59, 0.61])
@pytest.mark.parametrize("layer, metal", [("Metal1", "m1"), ("Metal4", "m4")])
def test_f(tmp_path, layer, metal, space, side):
    gds = cases.lines(tmp_path / "f.gds", layer, 11.0, 12.0, [(side, space, 11.0)])
    results = rules.measure(str(gds))
    assert_figure(results[metal + "_f"], space, space - 0.60,
                  *cases.place(side, 11.0, 12.0, space), SPACE_TOL)
    assert results[metal + "_e"].value == pytest.approx(space, abs=SPACE_TOL)
    assert results[metal + "_e"].margin > 0
    assert run(gds).returncode == (0 if space > 0.60 else 1)


@pytest.mark.parametrize("width, run_length, expected", [
    (9.9, 11.0, "no line wider than 10 um"),
    (11.0, 9.0, "no space under 6 um beside a wide line"),
])
def test_f_thresholds(tmp_path, width, run_length, expected):
    gds = cases.lines(tmp_path / "f.gds", "Metal3", width, 12.0, [("right", 0.59, run_length)])
    results = rules.measure(str(gds))
    assert results["m3_f"] == expected
    assert results["m3_e"].value == pytest.approx(0.59, abs=SPACE_TOL)


# ==================================================================
# TopMetal2
# ==================================================================
@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("space", [4.9, 5.1])
def test_tm2_br(tmp_path, space, wide_first):
    gds = cases.lines(tmp_path / "tm2.gds", "TopMetal2", 6.0, 60.0, [("right", space, 55.0)],
                      neighbour=2.0, wide_first=wide_first)
    results = rules.measure(str(gds))
    assert_figure(results["tm2_br"], space, space - 5.0,
                  *cases.place("right", 6.0, 60.0, space), SPACE_TOL)
    assert run(gds).returncode == (0 if space > 5.0 else 1)


@pytest.mark.parametrize("width, run_length, expected", [
    (4.8, 55.0, "no line wider than 5 um"),
    (6.0, 45.0, "no space under 50 um beside a wide line"),
])
def test_tm2_br_thresholds(tmp_path, width, run_length, expected):
    gds = cases.lines(tmp_path / "tm2.gds", "TopMetal2", width, 60.0,
                      [("right", 4.9, run_length)], neighbour=2.0)
    assert rules.measure(str(gds))["tm2_br"] == expected


# ==================================================================
# Output and broken inputs
# ==================================================================
def test_output_lines(tmp_path):
    gds = cases.lines(tmp_path / "m1.gds", "Metal1", 0.5, 5.0, [("right", 0.21, 5.0)])
    result = run(gds)
    assert result.returncode == 1
    values = dict(re.fullmatch(r"(\w+) += (.+)", line).groups()
                  for line in result.stdout.splitlines())
    assert values["lu_b_worst_um"] == "3.000"
    assert values["m1_e_space_um"] == "0.210"
    assert values["m1_e_margin_um"] == "-0.010"
    assert values["m1_e_place_um"] == "0.605, 2.500"
    assert values["m2_e"] == "no line wider than 0.39 um"
    assert "m1_e" in result.stderr


@pytest.mark.parametrize("build, message", [
    (None, "no GDS"),
    (cases.garbage, "unreadable"),
    (cases.truncated, "unreadable"),
    (cases.other_top, "no cell pecfa"),
    (cases.metal_only, "no Activ"),
])
def test_broken_input(tmp_path, build, message):
    gds = tmp_path / "broken.gds"
    if build is not None:
        build(gds)
    with pytest.raises(rules.RuleError, match=message):
        rules.measure(str(gds))
    result = run(gds)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr
