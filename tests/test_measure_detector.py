import importlib.util
from pathlib import Path

import numpy as np
import pytest

from test_measure_post import figures, garble, run, write_netlist, write_table

CASES = Path(__file__).parent / "cases" / "measure"
_spec = importlib.util.spec_from_file_location("detector_cases", CASES / "detector.py")
cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(cases)


def detector_folder(folder, ac=None, **variant):
    write_table(folder / "detector.dat", cases.detector_columns(**variant))
    write_table(folder / "detector_ac.dat", ac or cases.ac_columns())
    return write_netlist(folder)


def mc_folder(folder, **variant):
    write_table(folder / "detector_mc.dat", cases.mc_columns(**variant))
    return folder


# detector

def test_detector_figures(tmp_path, capsys):
    code, out, err = run("detector", detector_folder(tmp_path), capsys)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["trip_25", "margin_25_mv", "gain_25_error_db", "low_ns", "released", "lv_step_v",
                           "lv_step_lowest_v", "hv_v", "return_error_db"]
    assert found["trip_25"] == 0
    assert found["margin_25_mv"] == pytest.approx(cases.margin_25_mv(), abs=0.05)
    assert found["gain_25_error_db"] == pytest.approx(0.3, abs=0.02)
    assert found["low_ns"] == pytest.approx(545.5 - 502, abs=0.05)
    assert found["released"] == 0
    assert found["lv_step_v"] == pytest.approx(1.1, abs=1e-3)
    assert found["lv_step_lowest_v"] == pytest.approx(-0.2, abs=1e-3)
    assert found["hv_v"] == pytest.approx(3.0, abs=1e-3)
    assert found["return_error_db"] == pytest.approx(0.4, abs=0.02)


@pytest.mark.parametrize("gain_25, back, errors", [(-0.2, -0.45, (0.2, 0.45)), (0.45, 0.1, (0.45, 0.1))])
def test_detector_gain_errors_either_side_of_the_ac_gain(tmp_path, capsys, gain_25, back, errors):
    folder = detector_folder(tmp_path, gain_25_db=cases.S21_DB + gain_25, return_db=cases.S21_DB + back)
    code, out, err = run("detector", folder, capsys)
    assert code == 0, err
    found = figures(out)
    assert (found["gain_25_error_db"], found["return_error_db"]) == pytest.approx(errors, abs=0.02)


@pytest.mark.parametrize("inside, outside", [(1.1, 1.15), (1.15, 1.1)])
def test_detector_lv_figures_only_from_100_ns_after_the_step(tmp_path, capsys, inside, outside):
    folder = detector_folder(tmp_path, lv_inside=inside, lv_outside=outside, lowest_inside=-0.1 * inside,
                             lowest_outside=-0.1 * outside)
    code, out, err = run("detector", folder, capsys)
    assert code == 0, err
    found = figures(out)
    assert found["lv_step_v"] == pytest.approx(inside, abs=1e-3)
    assert found["lv_step_lowest_v"] == pytest.approx(-0.1 * inside, abs=1e-3)


@pytest.mark.parametrize("early, late", [(3.0, 2.8), (2.8, 3.1)])
def test_detector_hv_over_the_whole_record(tmp_path, capsys, early, late):
    code, out, err = run("detector", detector_folder(tmp_path, hv_early=early, hv_late=late), capsys)
    assert code == 0, err
    assert figures(out)["hv_v"] == pytest.approx(max(early, late), abs=1e-3)


def test_detector_trip_at_minus_25_dbm(tmp_path, capsys):
    code, out, err = run("detector", detector_folder(tmp_path, trip=300e-9, low_rise=310e-9), capsys)
    assert code == 0, err
    found = figures(out)
    assert found["trip_25"] == 1
    assert found["margin_25_mv"] == pytest.approx(cases.margin_25_mv(300.5e-9), abs=0.05)
    assert found["low_ns"] == pytest.approx(310.5 - 502, abs=0.05)


def test_detector_low_that_never_rises_reads_the_whole_step(tmp_path, capsys):
    code, out, err = run("detector", detector_folder(tmp_path, trip=None, low_rise=None), capsys)
    assert code == 0, err
    assert figures(out)["low_ns"] == pytest.approx(150, abs=0.05)


def test_detector_reads_low_gain_released_before_the_gain_fall(tmp_path, capsys):
    code, out, err = run("detector", detector_folder(tmp_path, release=800e-9), capsys)
    assert code == 0, err
    assert figures(out)["released"] == 1


def test_detector_refuses_a_gain_fall_too_soon_after_the_tone(tmp_path, capsys):
    code, out, err = run("detector", detector_folder(tmp_path, fall=900e-9), capsys)
    assert code == 1 and out == "" and "GAIN falls 248.5 ns after the -10 dBm tone ends" in err


def test_detector_refuses_a_tone_at_another_level(tmp_path, capsys):
    bursts = [(2e-9, 502e-9, -24.0), *cases.BURSTS[1:]]
    code, out, err = run("detector", detector_folder(tmp_path, bursts=bursts), capsys)
    assert code == 1 and out == "" and "holds -24, -10, -30 dBm" in err


def test_detector_refuses_a_gain_fall_during_the_step(tmp_path, capsys):
    code, out, err = run("detector", detector_folder(tmp_path, fall=600e-9), capsys)
    assert code == 1 and out == "" and "GAIN crosses half of VDD" in err


@pytest.mark.parametrize("ac, reason", [
    ({"frequency": np.array([2.44e9]), "s21": np.array([5.0])}, "is real"),
    (cases.ac_columns(frequency=2.40e9), "within 1 kHz of 2.44 GHz"),
])
def test_detector_refuses_a_bad_ac_record(tmp_path, capsys, ac, reason):
    code, out, err = run("detector", detector_folder(tmp_path, ac=ac), capsys)
    assert code == 1 and out == "" and "detector_ac.dat" in err and reason in err


@pytest.mark.parametrize("name", ["detector.dat", "detector_ac.dat"])
def test_detector_refuses_a_missing_or_garbled_record(tmp_path, capsys, name):
    detector_folder(tmp_path)
    (tmp_path / name).unlink()
    code, out, err = run("detector", tmp_path, capsys)
    assert code == 1 and out == "" and name in err

    detector_folder(tmp_path)
    garble(tmp_path / name)
    code, out, err = run("detector", tmp_path, capsys)
    assert code == 1 and out == "" and name in err


@pytest.mark.parametrize("column", ["strong_v", "low_v", "peak_v", "lv_widest_v"])
def test_detector_refuses_a_missing_column(tmp_path, capsys, column):
    detector_folder(tmp_path)
    columns = cases.detector_columns()
    del columns[column]
    write_table(tmp_path / "detector.dat", columns)
    code, out, err = run("detector", tmp_path, capsys)
    assert code == 1 and out == "" and f"detector.dat: no column '{column}'" in err


# detector_mc

@pytest.mark.parametrize("trip, expected, end", [(None, 0, 62e-9), (40e-9, 1, 40.5e-9), (5e-9, 1, 12.5e-9)])
def test_detector_mc_figures(tmp_path, capsys, trip, expected, end):
    code, out, err = run("detector_mc", mc_folder(tmp_path, trip=trip), capsys)
    assert code == 0, err
    found = figures(out)
    assert found == pytest.approx({"trip_mc": expected, "margin_mc_mv": cases.margin_mc_mv(end)}, abs=0.05)


def test_detector_mc_reads_a_latch_set_from_the_start_as_a_trip(tmp_path, capsys):
    code, out, err = run("detector_mc", mc_folder(tmp_path, trip=-1e-9), capsys)
    assert code == 0, err
    assert figures(out)["trip_mc"] == 1


def test_detector_mc_refuses_gain_low_or_a_weaker_tone(tmp_path, capsys):
    code, out, err = run("detector_mc", mc_folder(tmp_path, gain_level=0.0), capsys)
    assert code == 1 and out == "" and "GAIN falls" in err

    code, out, err = run("detector_mc", mc_folder(tmp_path, dbm=-26.0), capsys)
    assert code == 1 and out == "" and "-26 dBm" in err


def test_detector_mc_refuses_a_missing_or_garbled_record(tmp_path, capsys):
    code, out, err = run("detector_mc", tmp_path, capsys)
    assert code == 1 and out == "" and "detector_mc.dat" in err

    mc_folder(tmp_path)
    garble(tmp_path / "detector_mc.dat")
    code, out, err = run("detector_mc", tmp_path, capsys)
    assert code == 1 and out == "" and "detector_mc.dat" in err

    columns = cases.mc_columns()
    del columns["strong_v"]
    write_table(tmp_path / "detector_mc.dat", columns)
    code, out, err = run("detector_mc", tmp_path, capsys)
    assert code == 1 and out == "" and "no column 'strong_v'" in err
