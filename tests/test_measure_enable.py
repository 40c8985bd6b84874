import importlib.util
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import post
from test_measure_post import write_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"

spec = importlib.util.spec_from_file_location("enable_record", CASES / "enable_record.py")
enable_record = importlib.util.module_from_spec(spec)
spec.loader.exec_module(enable_record)

GAIN_DB = 20 * math.log10(enable_record.GAIN) + 10 * math.log10(4)


def run(folder, capsys):
    code = post.main(["enable", "--dir", str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def folder_with(tmp_path, **variant):
    enable_record.write(tmp_path / "enable.dat", enable_record.record(**variant))
    return write_netlist(tmp_path)


def test_the_committed_record(tmp_path, capsys):
    shutil.copy(CASES / "enable.dat", tmp_path / "enable.dat")
    code, out, err = run(write_netlist(tmp_path), capsys)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["x_fall_1us_v", "lv_fall_1us_v", "x_fall_10us_v", "lv_fall_10us_v", "lv_node_min_v",
                           "gain_vih_db", "off_current_vil_ua"]
    assert found == pytest.approx({"x_fall_1us_v": 1.1, "lv_fall_1us_v": 1.15, "x_fall_10us_v": 1.0,
                                   "lv_fall_10us_v": 1.05, "lv_node_min_v": -0.12, "gain_vih_db": GAIN_DB,
                                   "off_current_vil_ua": 4.0}, abs=1e-3)


@pytest.mark.parametrize("x_peaks, lv_peaks, dips", [
    ((1.1, 1.0), (1.15, 1.05), (-0.12, -0.08)),
    ((1.0, 1.1), (1.05, 1.15), (-0.08, -0.12)),
])
def test_each_fall_keeps_its_own_peaks(tmp_path, capsys, x_peaks, lv_peaks, dips):
    code, out, err = run(folder_with(tmp_path, x_peaks=x_peaks, lv_peaks=lv_peaks, dips=dips), capsys)
    assert code == 0, err
    found = figures(out)
    assert (found["x_fall_1us_v"], found["x_fall_10us_v"]) == pytest.approx(x_peaks, abs=1e-6)
    assert (found["lv_fall_1us_v"], found["lv_fall_10us_v"]) == pytest.approx(lv_peaks, abs=1e-6)
    assert found["lv_node_min_v"] == pytest.approx(-0.12, abs=1e-6)


@pytest.mark.parametrize("gains", [(2.0, 3.16), (3.16, 2.0)])
def test_the_lowest_gain_at_vih(tmp_path, capsys, gains):
    tones = ((1.5e-6, 1.51e-6, gains[0]), (2.35e-6, 2.36e-6, gains[1]))
    code, out, err = run(folder_with(tmp_path, tones=tones), capsys)
    assert code == 0, err
    assert figures(out)["gain_vih_db"] == pytest.approx(20 * math.log10(2.0) + 10 * math.log10(4), abs=1e-3)


def test_the_off_current_window_ends_before_the_edge(tmp_path, capsys):
    record = enable_record.record()
    t = record["time"]
    creep = np.where((t > 2.6e-6) & (t <= 3.5e-6), (t - 2.6e-6) * 10, 0)
    record["supply_a"] = record["supply_a"] + creep
    enable_record.write(tmp_path / "enable.dat", record)
    code, out, err = run(write_netlist(tmp_path), capsys)
    assert code == 0, err

    # a creep of 1 uA each 100 ns, averaged from 320 to 20 ns before the rise at 3.5 us
    assert figures(out)["off_current_vil_ua"] == pytest.approx(4.0 + (3.33e-6 - 2.6e-6) * 10 * 1e6, abs=1e-3)


def test_refuses_a_record_without_a_fall_over_10_us(tmp_path, capsys):
    times = list(enable_record.EN_TIMES)
    times[11] = 14e-6
    code, out, err = run(folder_with(tmp_path, en_times=times), capsys)
    assert code == 1 and out == ""
    assert "0 falls of EN over 10 us" in err and "5 us" in err


def test_refuses_a_tone_away_from_vih(tmp_path, capsys):
    code, out, err = run(folder_with(tmp_path, tones=((3.0e-6, 3.01e-6, 3.16),)), capsys)
    assert code == 1 and out == ""
    assert "gain_vih_db" in err and "at 0.7 of VDD" in err


def test_refuses_a_record_without_a_tone(tmp_path, capsys):
    code, out, err = run(folder_with(tmp_path, tones=()), capsys)
    assert code == 1 and out == "" and "never holds a level" in err


def test_refuses_a_record_without_a_hold_at_vil(tmp_path, capsys):
    levels = list(enable_record.EN_LEVELS)
    levels[3] = levels[4] = 0.2
    code, out, err = run(folder_with(tmp_path, en_levels=levels), capsys)
    assert code == 1 and out == ""
    assert "off_current_vil_ua" in err and "never stays" in err


@pytest.mark.parametrize("column", ["x_v", "rfout_v", "lv_widest_v", "lv_lowest_v"])
def test_refuses_a_missing_column(tmp_path, capsys, column):
    record = enable_record.record()
    del record[column]
    enable_record.write(tmp_path / "enable.dat", record)
    code, out, err = run(write_netlist(tmp_path), capsys)
    assert code == 1 and out == "" and f"enable.dat: no column '{column}'" in err


def test_refuses_a_netlist_that_lacks_a_listed_device(tmp_path, capsys):
    folder_with(tmp_path)
    write_netlist(tmp_path, lambda text: text.replace("xm1 d1 g1 s1 vss", "xm1 d1 g1 vss vss"))
    code, out, err = run(tmp_path, capsys)
    assert code == 1 and out == "" and "lacks sg13_lv_nmos xinput.xm1" in err


def test_refuses_a_missing_or_garbled_record(tmp_path, capsys):
    code, out, err = run(tmp_path, capsys)
    assert code == 1 and out == "" and "enable.dat: no such table" in err

    shutil.copy(CASES / "enable.dat", tmp_path / "enable.dat")
    lines = (tmp_path / "enable.dat").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].split()[0]
    (tmp_path / "enable.dat").write_text("\n".join(lines) + "\n")
    code, out, err = run(tmp_path, capsys)
    assert code == 1 and out == "" and "values where the header names" in err
