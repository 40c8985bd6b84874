import math

import numpy as np
import pytest

from test_measure_post import figures, garble, run, write_netlist, write_table

TONE_HZ = 2.44e9
VDD = 2.5
EMF = math.sqrt(0.4 * 10 ** (-20 / 10))
FALL, RISE = 60e-9, 1160e-9
# the middle of the 30 ns window that starts 1 us after the GAIN source crosses half of VDD, half a ns after its corner
CHECK_MIDDLE = 1.0155e-6
BURSTS = [(10e-9, 210e-9), (1050e-9, 1095e-9), (1120e-9, 1310e-9), (2150e-9, 2195e-9)]


def time_base(stop, bursts):
    """Steps of 16 ps inside the tone bursts and of 1 ns between them."""
    pieces, now = [], 0.0
    for start, end in bursts:
        if start > now:
            pieces.append(np.arange(now, start, 1e-9))
        pieces.append(np.arange(start, min(end + 1e-9, stop), 1 / TONE_HZ / 25))
        now = min(end + 1e-9, stop)
    if now < stop:
        pieces.append(np.arange(now, stop, 1e-9))
    return np.append(np.concatenate(pieces), stop)


def envelope(t, bursts):
    corners_t, corners_y = [0.0], [0.0]
    for start, end in bursts:
        corners_t += [start, start + 0.2e-9, end, end + 0.2e-9]
        corners_y += [0.0, EMF, EMF, 0.0]
    return np.interp(t, corners_t, corners_y)


def ratio(db):
    """Voltage ratio from the source EMF to RFOUT that gives a transducer gain of db into 50 ohm."""
    return 10 ** ((db - 10 * math.log10(4)) / 20)


def edges_columns(high_db=16.0, low_db=-4.0, fall_error_db=0.0, rise_error_db=0.0, lv_peak=1.0, hv_peak=2.8,
                  trips=()):
    """A record whose gain settles to each mode after its edge, with the latch of the detector high from each
    start in trips until the GAIN fall, or to the end after the rise, where the gain then settles to low gain."""
    stop = BURSTS[-1][1] + 0.2e-9
    t = time_base(stop, BURSTS)
    tone = envelope(t, BURSTS)
    strong = np.zeros(t.size)
    for trip in trips:
        strong[(t >= trip) & ((t < FALL) | (trip > RISE))] = VDD
    tripped = strong[-1] > 0

    # gain that settles to each mode, off by the given error in the middle of the window 1 us after its edge
    settle = 400e-9
    fall_start = fall_error_db * math.exp(CHECK_MIDDLE / settle)
    rise_start = rise_error_db * math.exp(CHECK_MIDDLE / settle)
    gain_db = np.where(t < FALL, high_db, low_db + fall_start * np.exp(-(t - FALL) / settle))
    gain_db = np.where(t < RISE, gain_db, (low_db if tripped else high_db) + rise_start * np.exp(-(t - RISE) / settle))
    rfout = ratio(gain_db) * tone * np.sin(2 * np.pi * TONE_HZ * t)

    gain = np.interp(t, [0, FALL, FALL + 1e-9, RISE, RISE + 1e-9, stop], [VDD, VDD, 0, 0, VDD, VDD])
    bump = np.exp(-((t - 100e-9) / 2e-9) ** 2)
    columns = {"time": t, "vdd_v": np.full(t.size, VDD), "gain_v": gain, "tone_v": tone, "rfout_v": rfout,
               "strong_v": strong}
    columns.update({"lv_widest_v": 0.5 + (lv_peak - 0.5) * bump, "lv_lowest_v": 0 * t,
                    "hv_widest_v": 2.0 + (hv_peak - 2.0) * bump})
    return columns


def low_columns(low_db=-4.0):
    t = time_base(60e-9, [(10e-9, 60e-9)])
    tone = envelope(t, [(10e-9, 60e-9)])
    return {"time": t, "gain_v": 0 * t, "tone_v": tone,
            "rfout_v": ratio(low_db) * tone * np.sin(2 * np.pi * TONE_HZ * t)}


def folder_with(folder, low_db=-4.0, **variant):
    write_table(folder / "gain_edges.dat", edges_columns(low_db=low_db, **variant))
    write_table(folder / "gain_low.dat", low_columns(low_db))
    return write_netlist(folder)


@pytest.mark.parametrize("fall_error, rise_error", [(0.3, -0.7), (-0.7, 0.3)])
def test_gain_errors_one_microsecond_after_each_edge(tmp_path, capsys, fall_error, rise_error):
    code, out, err = run("gain_edges", folder_with(tmp_path, fall_error_db=fall_error, rise_error_db=rise_error),
                         capsys)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["gain_error_fall_db", "gain_error_rise_db", "gain_error_db", "rise_tripped",
                           "gain_high_db", "gain_low_db", "lv_vmax_v", "hv_vmax_v"]
    assert found["rise_tripped"] == 0
    assert found["gain_error_fall_db"] == pytest.approx(abs(fall_error), abs=0.05)
    assert found["gain_error_rise_db"] == pytest.approx(abs(rise_error), abs=0.05)
    assert found["gain_error_db"] == pytest.approx(0.7, abs=0.05)
    assert found["gain_high_db"] == pytest.approx(16.0, abs=0.02)
    assert found["gain_low_db"] == pytest.approx(-4.0, abs=0.02)
    assert found["lv_vmax_v"] == pytest.approx(1.0, abs=1e-3)
    assert found["hv_vmax_v"] == pytest.approx(2.8, abs=1e-3)


@pytest.mark.parametrize("rise_error", [0.3, -0.6])
def test_a_rise_that_trips_again_is_read_against_low_gain(tmp_path, capsys, rise_error):
    folder = folder_with(tmp_path, rise_error_db=rise_error, trips=[RISE + 40e-9])
    code, out, err = run("gain_edges", folder, capsys)
    assert code == 0, err
    found = figures(out)
    assert found["rise_tripped"] == 1
    assert found["gain_error_rise_db"] == pytest.approx(abs(rise_error), abs=0.05)
    assert found["gain_high_db"] == pytest.approx(16.0, abs=0.02)


def test_a_trip_cleared_by_the_gain_fall_does_not_count(tmp_path, capsys):
    code, out, err = run("gain_edges", folder_with(tmp_path, trips=[FALL - 2e-9]), capsys)
    assert code == 0, err
    found = figures(out)
    assert found["rise_tripped"] == 0
    assert found["gain_error_rise_db"] == pytest.approx(0, abs=0.05)


def test_refuses_a_trip_inside_the_window_of_the_high_gain_value(tmp_path, capsys):
    code, out, err = run("gain_edges", folder_with(tmp_path, trips=[40e-9]), capsys)
    assert code == 1 and out == "" and "before the high-gain value" in err


def test_refuses_a_trip_inside_or_after_the_window_of_the_rise(tmp_path, capsys):
    code, out, err = run("gain_edges", folder_with(tmp_path, trips=[RISE + 1.02e-6]), capsys)
    assert code == 1 and out == "" and "moves after" in err


def test_the_low_gain_value_comes_from_its_own_run(tmp_path, capsys):
    folder_with(tmp_path, low_db=-4.0)
    write_table(tmp_path / "gain_low.dat", low_columns(-6.0))
    code, out, err = run("gain_edges", tmp_path, capsys)
    assert code == 0, err
    found = figures(out)
    assert found["gain_low_db"] == pytest.approx(-6.0, abs=0.02)
    assert found["gain_error_fall_db"] == pytest.approx(2.0, abs=0.05)


def test_refuses_a_record_without_both_edges(tmp_path, capsys):
    folder_with(tmp_path)
    columns = edges_columns()
    columns["gain_v"] = np.full(columns["time"].size, VDD)
    write_table(tmp_path / "gain_edges.dat", columns)
    code, out, err = run("gain_edges", tmp_path, capsys)
    assert code == 1 and out == "" and "crosses half of VDD 0 times" in err


def test_refuses_a_low_gain_run_with_gain_high(tmp_path, capsys):
    folder_with(tmp_path)
    columns = low_columns()
    columns["gain_v"] = np.full(columns["time"].size, VDD)
    write_table(tmp_path / "gain_low.dat", columns)
    code, out, err = run("gain_edges", tmp_path, capsys)
    assert code == 1 and out == "" and "GAIN is not low" in err


@pytest.mark.parametrize("name", ["gain_edges.dat", "gain_low.dat"])
def test_refuses_a_missing_or_garbled_record(tmp_path, capsys, name):
    folder_with(tmp_path)
    (tmp_path / name).unlink()
    code, out, err = run("gain_edges", tmp_path, capsys)
    assert code == 1 and out == "" and name in err

    folder_with(tmp_path)
    garble(tmp_path / name)
    code, out, err = run("gain_edges", tmp_path, capsys)
    assert code == 1 and out == "" and name in err


@pytest.mark.parametrize("column", ["lv_widest_v", "hv_widest_v", "strong_v"])
def test_refuses_a_missing_column(tmp_path, capsys, column):
    folder_with(tmp_path)
    columns = edges_columns()
    del columns[column]
    write_table(tmp_path / "gain_edges.dat", columns)
    code, out, err = run("gain_edges", tmp_path, capsys)
    assert code == 1 and out == "" and f"gain_edges.dat: no column '{column}'" in err
