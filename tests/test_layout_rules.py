import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import rules  # noqa: E402


def write(path, shapes):
    """A one-cell GDS of rectangles given as (layer, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for (layer, datatype), left, bottom, right, upper in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, upper))
    layout.write(str(path))
    return path


def figure(path, rule):
    return next(found for found in rules.check(path) if found.rule == rule)


# LU.b

def n_plus(left, bottom, size=2.0):
    return (rules.ACTIV, left, bottom, left + size, bottom + size)


def tie(left, bottom, size=1.0):
    return [(rules.ACTIV, left, bottom, left + size, bottom + size), (rules.PSD, left - 0.1, bottom - 0.1,
                                                                       left + size + 0.1, bottom + size + 0.1)]


@pytest.mark.parametrize("gap, passed", [(19.9, True), (20.1, False)])
def test_tie_distance_held_and_broken(tmp_path, gap, passed):
    # the far edge of the 2 um N+ area lies gap from the tie
    path = write(tmp_path / "tie.gds", tie(0, 0) + [n_plus(1.0 + gap - 2.0, 0)])
    found = figure(path, "LU.b")
    assert found.worst_um == pytest.approx(gap, abs=0.02)
    assert found.passed is passed


@pytest.mark.parametrize("order", [(10.0, 15.0), (15.0, 10.0)])
def test_tie_distance_takes_the_farthest_area(tmp_path, order):
    shapes = tie(0, 0) + [n_plus(1.0 + order[0] - 2.0, 0), n_plus(0, 1.0 + order[1] - 2.0)]
    assert figure(write(tmp_path / "tie.gds", shapes), "LU.b").worst_um == pytest.approx(15.0, abs=0.02)


def test_tie_distance_leaves_out_n_plus_in_a_well(tmp_path):
    shapes = tie(0, 0) + [n_plus(8.0, 0), n_plus(40.0, 0), (rules.NWELL, 39.0, -1.0, 43.0, 3.0)]
    assert figure(write(tmp_path / "tie.gds", shapes), "LU.b").worst_um == pytest.approx(9.0, abs=0.02)


def test_tie_distance_without_any_tie_fails(tmp_path):
    found = figure(write(tmp_path / "tie.gds", [n_plus(0, 0)]), "LU.b")
    assert not found.passed and found.note == "no substrate tie"


# wide-metal spacing

def lines(layer, wide, narrow, space, run=5.0):
    """A wide line and a narrow one beside it, space apart, over a common run."""
    return [(layer, 0, 0, wide, run), (layer, wide + space, 0, wide + space + narrow, run)]


@pytest.mark.parametrize("rule, layer, wide, value", [
    ("M1.e", (8, 0), 0.35, 0.22),
    ("M3.e", (30, 0), 0.45, 0.24),
    ("M5.e", (67, 0), 0.45, 0.24),
])
@pytest.mark.parametrize("offset, passed", [(0.005, True), (-0.005, False)])
def test_wide_spacing_held_and_broken(tmp_path, rule, layer, wide, value, offset, passed):
    found = figure(write(tmp_path / "m.gds", lines(layer, wide, 0.2, value + offset)), rule)
    assert found.worst_um == pytest.approx(value + offset, abs=1e-6)
    assert found.passed is passed


@pytest.mark.parametrize("space, passed", [(0.245, True), (0.235, False)])
def test_wide_spacing_between_two_wide_lines(tmp_path, space, passed):
    found = figure(write(tmp_path / "m.gds", lines((50, 0), 0.5, 0.5, space)), "M4.e")
    assert found.worst_um == pytest.approx(space, abs=1e-6)
    assert found.passed is passed


def test_wide_spacing_applies_only_beside_a_wide_line(tmp_path):
    found = figure(write(tmp_path / "m.gds", lines((10, 0), 0.38, 0.2, 0.2)), "M2.e")
    assert found.worst_um is None and found.passed


def test_wide_spacing_needs_a_run_above_the_rule(tmp_path):
    shapes = [((10, 0), 0, 0, 0.5, 5.0), ((10, 0), 0.7, 0, 0.9, 1.0)]
    assert figure(write(tmp_path / "m.gds", shapes), "M2.e").worst_um is None
    shapes[1] = ((10, 0), 0.7, 0, 0.9, 1.01)
    assert figure(write(tmp_path / "m.gds", shapes), "M2.e").worst_um == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("left, right", [(0.30, 0.25), (0.25, 0.30)])
def test_wide_spacing_takes_the_nearer_neighbour(tmp_path, left, right):
    shapes = [((10, 0), 0, 0, 0.2, 5.0), ((10, 0), 0.2 + left, 0, 0.7 + left, 5.0),
              ((10, 0), 0.7 + left + right, 0, 0.9 + left + right, 5.0)]
    assert figure(write(tmp_path / "m.gds", shapes), "M2.e").worst_um == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("space, passed", [(0.61, True), (0.59, False)])
def test_very_wide_spacing(tmp_path, space, passed):
    found = figure(write(tmp_path / "m.gds", lines((50, 0), 11.0, 1.0, space, run=12.0)), "M4.f")
    assert found.worst_um == pytest.approx(space, abs=1e-6) and found.passed is passed


@pytest.mark.parametrize("space, passed", [(5.05, True), (4.95, False)])
def test_top_metal_spacing(tmp_path, space, passed):
    found = figure(write(tmp_path / "m.gds", lines((134, 0), 6.0, 2.0, space, run=60.0)), "TM2.bR")
    assert found.worst_um == pytest.approx(space, abs=1e-6) and found.passed is passed


# the command

def run(*arguments):
    return subprocess.run([sys.executable, "layout/rules.py", *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_prints_every_rule_and_fails_on_a_break(tmp_path):
    done = run(write(tmp_path / "ok.gds", tie(0, 0) + [n_plus(5.0, 0)] + lines((8, 0), 0.35, 0.2, 0.3)))
    assert done.returncode == 0, done.stderr
    assert [line.split()[0] for line in done.stdout.splitlines()[1:]] == ["LU.b"] + [rule.name for rule in rules.SPACINGS]

    done = run(write(tmp_path / "bad.gds", tie(0, 0) + [n_plus(5.0, 0)] + lines((8, 0), 0.35, 0.2, 0.2)))
    assert done.returncode == 1 and "M1.e broken" in done.stderr


def test_command_fails_on_a_missing_or_unreadable_gds(tmp_path):
    done = run(tmp_path / "none.gds")
    assert done.returncode == 2 and "no such GDS" in done.stderr
    (tmp_path / "junk.gds").write_bytes(b"\x00\x06\x00\x02garbage that is no stream")
    done = run(tmp_path / "junk.gds")
    assert done.returncode == 2 and "cannot read" in done.stderr
