import math

import numpy as np
import pytest

from test_measure_post import figures, garble, jittered_time, run, write_netlist, write_table

TONE_HZ = 2.44e9
VDD = 2.5
TOP_EMF = math.sqrt(0.4 * 10 ** (-10 / 10))


def ramp_columns(ramp=1e-6, early=1.6, late=1.1, other=0.7, trip=318e-9):
    """A tone ramped from 2 ns to -10 dBm, a widest pair that peaks 50 ns after the ramp starts and later on, over a
    steady one, and the latch of the detector rising through half of VDD at trip."""
    t = jittered_time(0, 2e-9 + ramp + 50e-9, 1e-9)
    tone = np.interp(t, [0, 2e-9, 2e-9 + ramp, t[-1]], [0, 0, TOP_EMF, TOP_EMF])
    first = np.exp(-((t - 52e-9) / 3e-9) ** 2)
    second = np.exp(-((t - 700e-9) / 3e-9) ** 2)
    widest = np.maximum(0.2 + (early - 0.2) * first + (late - 0.2) * second, other)
    strong = np.zeros(t.size) if trip is None else VDD * np.clip((t - trip) / 2e-9 + 0.5, 0, 1)
    return {"time": t, "vdd_v": np.full(t.size, VDD), "tone_v": tone, "strong_v": strong, "lv_widest_v": widest,
            "lv_lowest_v": 0 * t, "hv_widest_v": 2.5 + 0 * t}


def ramp_folder(folder, **variant):
    write_table(folder / "ramp.dat", ramp_columns(**variant))
    return write_netlist(folder)


@pytest.mark.parametrize("late, other, expected", [(1.1, 0.7, 1.1), (0.9, 1.05, 1.05)])
def test_ramp_skips_the_first_100_ns(tmp_path, capsys, late, other, expected):
    code, out, err = run("ramp", ramp_folder(tmp_path, late=late, other=other), capsys)
    assert code == 0, err
    assert figures(out)["lv_ramp_v"] == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("trip", [318e-9, 180e-9, 900e-9])
def test_ramp_trip_power(tmp_path, capsys, trip):
    code, out, err = run("ramp", ramp_folder(tmp_path, trip=trip), capsys)
    assert code == 0, err
    assert figures(out)["trip_dbm"] == pytest.approx(-10 + 20 * math.log10((trip - 2e-9) / 1e-6), abs=0.01)


def test_ramp_without_a_trip_reads_far_above_the_ramp(tmp_path, capsys):
    code, out, err = run("ramp", ramp_folder(tmp_path, trip=None), capsys)
    assert code == 0, err
    assert figures(out)["trip_dbm"] == 100


def test_ramp_refuses_another_ramp(tmp_path, capsys):
    code, out, err = run("ramp", ramp_folder(tmp_path, ramp=0.5e-6), capsys)
    assert code == 1 and out == "" and "not 1000 ns" in err


def test_ramp_refuses_a_missing_or_garbled_record(tmp_path, capsys):
    code, out, err = run("ramp", tmp_path, capsys)
    assert code == 1 and out == "" and "ramp.dat" in err

    ramp_folder(tmp_path)
    garble(tmp_path / "ramp.dat")
    code, out, err = run("ramp", tmp_path, capsys)
    assert code == 1 and out == "" and "ramp.dat" in err


@pytest.mark.parametrize("column", ["lv_widest_v", "strong_v", "vdd_v"])
def test_ramp_refuses_a_missing_column(tmp_path, capsys, column):
    columns = ramp_columns()
    del columns[column]
    write_table(tmp_path / "ramp.dat", columns)
    code, out, err = run("ramp", write_netlist(tmp_path), capsys)
    assert code == 1 and out == "" and f"ramp.dat: no column '{column}'" in err
