import math
from pathlib import Path

import numpy as np
import pytest

from doc import plots
from test_measure_post import A1, A3, garble, p1db_folder, write_s2p

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "slow_hot", "slow_cold", "fast_hot", "fast_cold")


@pytest.fixture
def runs(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(plots, "RUNS", tmp_path / "runs")
    return tmp_path / "runs"


def run_folder(runs, bench, corner="tt"):
    folder = runs / f"{bench}.{corner}" / "spec" / bench / corner
    folder.mkdir(parents=True)
    return folder


def write_wide(runs, corner="tt", stop=4e9):
    freq = np.arange(1.0e9, stop + 1, 0.1e9)
    s = np.zeros((freq.size, 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = 0.1j, 4.0, 0.01, 0.3
    path = run_folder(runs, "sp", corner) / "wide.s2p"
    write_s2p(path, freq, s)
    return path


def test_sparameters_in_db_over_the_plotted_span(runs):
    write_wide(runs)
    freq, s21, s11 = plots.sparameters("tt")
    assert (freq[0], freq[-1], freq.size) == (1.5e9, 3.5e9, 21)
    assert s21 == pytest.approx(np.full(21, 12.0412), abs=1e-4)
    assert s11 == pytest.approx(np.full(21, -20.0), abs=1e-4)


def test_sparameters_refuse_a_short_sweep(runs):
    write_wide(runs, stop=3e9)
    with pytest.raises(plots.PlotError, match="short of 1.5 to 3.5 GHz"):
        plots.sparameters("tt")


def test_sparameters_refuse_a_garbled_file(runs):
    garble(write_wide(runs))
    with pytest.raises(plots.PlotError, match="columns where a two-port row has 9"):
        plots.sparameters("tt")


def test_compression_of_a_cubic(runs):
    pin = np.arange(-40.0, -14.0, 0.5)
    p1db_folder(run_folder(runs, "p1db"), pin)
    levels, gain, point = plots.compression("tt")

    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
    first = A1 - 0.75 * A3 * emf[0] ** 2
    target = first * 10 ** (-1 / 20)
    # the curve stops at the first level 1 dB down
    assert levels == pytest.approx(pin[:len(levels)], abs=1e-3)
    assert 2 < len(levels) < len(pin)
    assert gain[0] == pytest.approx(20 * math.log10(first) + 10 * math.log10(4), abs=0.02)
    assert gain[-1] < gain[0] - 1 < gain[-2]
    assert point == pytest.approx(10 * math.log10((A1 - target) / (0.75 * A3) / (8 * 50) / 1e-3), abs=0.1)


def test_missing_file_draws_nothing(runs, tmp_path, capsys):
    for corner in CORNERS:
        write_wide(runs, corner)
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main(["--reuse", "--out", str(out)]) == 1
    assert "noise.tt/spec/noise/tt/noise.dat: not written" in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_failed_run_fails(runs, tmp_path, capsys):
    assert plots.main(["--signoff", "false", "--out", str(tmp_path)]) == 1
    assert "p1db at tt exited with 1" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_a_run_that_misses_only_excused_rows_serves(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("lna:spec:nf_high        NF over its row\n")
    config = tmp_path / "lna.toml"
    config.write_text("""
[[corner]]
name = "tt"
[[corner]]
name = "slow_hot"
[[spec]]
name = "nf"
figure = "noise.nf_max_db"
max = 3.5
[[spec]]
name = "nf_high"
figure = "noise.nf_max_db"
max = 2.7
[[spec]]
name = "nf_high_tt"
figure = "noise.nf_max_db"
max = 2.2
corners = ["tt"]
[[spec]]
name = "nf_stretch"
figure = "noise.nf_max_db"
max = 2.8
stretch = true
""")
    log = tmp_path / "noise.slow_hot.log"
    log.write_text("noise slow_hot: nf_max_db=2.8\nrow nf, met: 2.8 dB (at most 3.5) at slow_hot\n"
                   "row nf_high, missed: 2.8 dB (at most 2.7) at slow_hot\n"
                   "row nf_high_tt, missed: 2.8 dB (at most 2.2) at slow_hot\n"
                   "row nf_stretch, missed: 2.8 dB (at most 2.8) at slow_hot\n")
    assert plots.only_excused_misses(log, "slow_hot", pending, config)
    assert not plots.only_excused_misses(log, "tt", pending, config)
    log.write_text("row nf, missed: 3.6 dB (at most 3.5) at slow_hot\nrow nf_high, missed: 2.8 dB (at most 2.7)\n")
    assert not plots.only_excused_misses(log, "slow_hot", pending, config)
    log.write_text("row nf_high, missed: 2.8 dB\nrow nf, not measured: 1 of 1 runs gave no value\n")
    assert not plots.only_excused_misses(log, "slow_hot", pending, config)
    log.write_text("ngspice crashed\n")
    assert not plots.only_excused_misses(log, "slow_hot", pending, config)
    assert not plots.only_excused_misses(tmp_path / "none.log", "slow_hot", pending, config)
