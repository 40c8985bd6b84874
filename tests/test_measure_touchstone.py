from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, touchstone

CASES = Path(__file__).parent / "cases" / "measure"

ROW = " 2.44e+09 0.1 0.0 3.0 0.0 0.01 0.0 0.2 0.0\n"


def write(path, text):
    path.write_text(text)
    return path


def test_reads_the_file_that_wrs2p_writes():
    freq, s, z0 = touchstone.read(CASES / "unilateral.s2p")
    assert freq == pytest.approx([2.40e9, 2.44e9, 2.48e9])
    assert z0 == 50.0
    assert s.shape == (3, 2, 2)
    assert s[:, 0, 0] == pytest.approx(1 / 3, abs=1e-6)
    assert s[:, 1, 0] == pytest.approx(-16 / 3, abs=1e-6)
    assert s[:, 0, 1] == pytest.approx(0, abs=1e-9)
    assert s[:, 1, 1] == pytest.approx(0.6, abs=1e-6)


def test_magnitude_angle_and_decibel_forms(tmp_path):
    angle = write(tmp_path / "ma.s2p", "# GHz S MA R 50\n2.44 0.5 90 2 180 0.1 0 0.3 -90\n")
    freq, s, _ = touchstone.read(angle)
    assert freq == pytest.approx([2.44e9])
    assert s[0] == pytest.approx(np.array([[0.5j, 0.1], [-2, -0.3j]]), abs=1e-12)

    decibel = write(tmp_path / "db.s2p", "# MHz S DB R 75\n2440 -6.0206 0 20 0 -40 0 -20 180\n")
    freq, s, z0 = touchstone.read(decibel)
    assert freq == pytest.approx([2.44e9])
    assert z0 == 75.0
    assert s[0] == pytest.approx(np.array([[0.5, 0.01], [10, -0.1]]), abs=1e-5)


def test_comments_and_trailing_comments_are_skipped(tmp_path):
    path = write(tmp_path / "comment.s2p", "! head\n# Hz S RI R 50 ! options\n" + ROW.rstrip() + " ! row\n")
    freq, s, _ = touchstone.read(path)
    assert freq.size == 1 and s[0, 1, 0] == 3.0


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such Touchstone file"):
        touchstone.read(tmp_path / "absent.s2p")


@pytest.mark.parametrize("text, reason", [
    ("# Hz S RI R 50\n 2.44e+09 0.1 0.0 3.0 0.0 0.01 0.0 0.2\n", "8 columns"),
    ("# Hz S RI R 50\n 2.44e+09 0.1 0.0 3.0 0.0 0.01 0.0 0.2 0.0 0.0\n", "10 columns"),
    ("# Hz S RI R 50\n 2.44e+09 0.1 0.0 3.0 0.0 0.01 x 0.2 0.0\n", "not a number"),
    ("# Hz S RI R 50\n 2.44e+09 0.1 0.0 nan 0.0 0.01 0.0 0.2 0.0\n", "not finite"),
    ("# Hz S RI R 50\n" + ROW + ROW, "does not increase"),
    ("# Hz S RI R 50\n 2.45e+09 0.1 0.0 3.0 0.0 0.01 0.0 0.2 0.0\n" + ROW, "does not increase"),
    (ROW, "data before the option line"),
    ("# Hz Y RI R 50\n" + ROW, "Y parameters"),
    ("# Hz S RI Q 50\n" + ROW, "unknown option"),
    ("# Hz S RI R -50\n" + ROW, "not positive"),
    ("# Hz S RI R 50\n" + ROW + "# Hz S RI R 50\n", "option line after"),
    ("# Hz S RI R 50\n", "no data rows"),
    ("! only a comment\n", "no option line"),
    ("# Hz S RI R 50\n 2.44e+09 0.1 0.0 3.0 0.0 0.01 0.0 0.2 0.0\n 2.45e+09 0.3 -0.1\n 2.46e+09 1.2 0.4 5.2 0.1\n",
     ":3: 3 columns"),
])
def test_garbled_file(tmp_path, text, reason):
    with pytest.raises(MeasureError, match=reason):
        touchstone.read(write(tmp_path / "garbled.s2p", text))
