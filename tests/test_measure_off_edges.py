import numpy as np
import pytest

from test_measure_post import figures, garble, run, write_netlist, write_table

VDD = 2.5
STEP = 0.05e-9
FALL = 100e-9
RISE = 300e-9


def emf(dbm):
    return np.sqrt(0.4 * 10 ** (dbm / 10))


def envelope(t, bursts, level):
    tone = np.zeros(t.size)
    for start, stop in bursts:
        tone += np.interp(t, [start, start + 0.2e-9, stop, stop + 0.2e-9], [0, level, level, 0], left=0, right=0)
    return tone


def en_wave(t, rise=None):
    times, levels = [0, FALL, FALL + 1e-9], [VDD, VDD, 0]
    if rise is not None:
        times, levels = times + [rise, rise + 1e-9], levels + [0, VDD]
    return np.interp(t, times, levels)


def dip(t, at, depth, base):
    """A base level with one triangular dip of 1 ns to depth at the given time."""
    return base + (depth - base) * np.clip(1 - np.abs(t - at) / 0.5e-9, 0, None)


def high_record(tone_at=600e-9, dbm=6.0, close=350e-9, pair=0.6, lowest=-0.15, hv=2.7, running=2e-3, rise=None,
                pull=30e-9):
    """The high-gain record: the figures are pair, lowest and hv during the tone, while larger ones before the
    tone and after it must not count."""
    t = np.arange(0, 621e-9 + STEP / 2, STEP)
    tone = envelope(t, [(tone_at, tone_at + 20e-9)], emf(dbm))
    during = tone > 0
    widest = np.where(t < FALL + 50e-9, 1.0, 0.3) + np.where(during, pair - 0.3, 0)
    lowest_v = dip(t, 400e-9, -0.28, 0.0) + np.where(during, dip(t, tone_at + 5e-9, lowest, -0.05), 0)
    hv_v = np.where(t < FALL + 50e-9, 2.9, 2.4) + np.where(during, hv - 2.4, 0)
    return {"time": t, "supply_a": np.where(t < FALL, running, 2e-7), "vdd_v": np.full(t.size, VDD),
            "en_v": en_wave(t, rise), "gain_v": np.full(t.size, VDD), "tone_v": tone,
            "hold_v": np.interp(t, [0, FALL + close, FALL + close + 2e-9], [0, 0, VDD]),
            "stop_v": np.interp(t, [0, FALL + pull, FALL + pull + 1e-9], [0, 0, VDD]),
            "lv_widest_v": widest, "lv_lowest_v": lowest_v, "hv_widest_v": hv_v}


def low_record(fall_dip=-0.1, rise_dip=-0.26, close=50e-9, open_=60e-9, bursts=((90e-9, 185e-9), (290e-9, 430e-9)),
               gain=0.0, dbm=-10.0):
    """The low-gain record: a dip after each edge, and deeper ones before the fall, before the rise and in the
    EN-low stretch between the bursts, which must not count."""
    t = np.arange(0, 431e-9 + STEP / 2, STEP)
    lowest = np.full(t.size, -0.05)
    for at, depth in ((FALL + 30e-9, fall_dip), (RISE + open_ + 2e-9, rise_dip), (95e-9, -0.5), (250e-9, -0.45),
                      (RISE - 3e-9, -0.4)):
        lowest = np.minimum(lowest, dip(t, at, depth, -0.05))
    hold = np.interp(t, [0, FALL + close, FALL + close + 2e-9, RISE + open_, RISE + open_ + 2e-9], [0, 0, VDD, VDD, 0])
    return {"time": t, "supply_a": np.full(t.size, 0.4e-3), "vdd_v": np.full(t.size, VDD), "en_v": en_wave(t, RISE),
            "gain_v": np.full(t.size, gain), "tone_v": envelope(t, bursts, emf(dbm)), "hold_v": hold,
            "lv_widest_v": np.full(t.size, 1.0), "lv_lowest_v": lowest, "hv_widest_v": np.full(t.size, 2.9)}


def tripped_record(pair=0.9, lowest=-0.2, hv=3.0, set_at=20e-9, tone_end=185e-9, relatch=None, gain=VDD):
    """The record with the detector tripped over the EN fall: the figures are pair and lowest from the fall to
    the tone's end and hv over the whole record, while wider swings before the fall and after the tone must not
    count. The latch clears at the fall and, when relatch is given, sets again then."""
    t = np.arange(0, 2000e-9 + STEP / 2, STEP)
    tone = envelope(t, [(2e-9, tone_end)], emf(-10.0))
    inside = (t >= FALL) & (t <= tone_end)
    widest = np.where(t < FALL, 1.3, 0.4) + np.where(inside, dip(t, 150e-9, pair, 0.4) - 0.4, 0)
    lowest_v = np.where(t < FALL, -0.35, 0.0) + np.where(inside, dip(t, 140e-9, lowest, 0.0), 0)
    lowest_v = np.minimum(lowest_v, dip(t, 400e-9, -0.32, 0.0))
    strong = np.interp(t, [0, set_at, set_at + 2e-9, FALL + 5e-9, FALL + 7e-9], [0, 0, VDD, VDD, 0])
    if relatch is not None:
        strong = np.maximum(strong, np.interp(t, [0, relatch, relatch + 2e-9], [0, 0, VDD]))
    return {"time": t, "supply_a": np.full(t.size, 2e-3), "vdd_v": np.full(t.size, VDD), "en_v": en_wave(t, RISE),
            "gain_v": np.full(t.size, gain), "tone_v": tone, "hold_v": np.zeros(t.size), "strong_v": strong,
            "lv_widest_v": widest, "lv_lowest_v": lowest_v, "hv_widest_v": dip(t, 450e-9, hv, 2.5)}


def off_edges_folder(folder, high=None, low=None, tripped=None):
    write_table(folder / "off_edges_high.dat", high or high_record())
    write_table(folder / "off_edges_low.dat", low or low_record())
    write_table(folder / "off_edges_tripped.dat", tripped or tripped_record())
    return write_netlist(folder)


def test_off_edges_figures(tmp_path, capsys):
    code, out, err = run("off_edges", off_edges_folder(tmp_path), capsys)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["hold_close_ns", "hold_after_pull_ns", "high_lv_pair_v", "high_lv_node_min_v", "high_hv_pair_v",
                           "low_fall_lv_node_min_v", "low_rise_lv_node_min_v", "hold_open_ns", "low_lv_node_min_v",
                           "tripped_lv_pair_v", "tripped_lv_node_min_v", "tripped_hv_pair_v", "set_after_rise"]

    # EN crosses half of VDD at 100.5 ns and 300.5 ns and stop at 130.5 ns, and the hold's gate passes 0.9 of
    # VDD 1.8 ns into its rise at 450 ns and 0.1 of VDD 1.8 ns into its fall at 360 ns
    assert found["hold_close_ns"] == pytest.approx(351.3, abs=0.1)
    assert found["hold_after_pull_ns"] == pytest.approx(321.3, abs=0.1)
    assert found["hold_open_ns"] == pytest.approx(61.3, abs=0.1)
    assert found["high_lv_pair_v"] == pytest.approx(0.6, abs=1e-6)
    assert found["high_lv_node_min_v"] == pytest.approx(-0.15, abs=1e-6)
    assert found["high_hv_pair_v"] == pytest.approx(2.7, abs=1e-6)
    assert found["low_fall_lv_node_min_v"] == pytest.approx(-0.1, abs=1e-6)
    assert found["low_rise_lv_node_min_v"] == pytest.approx(-0.26, abs=1e-6)
    assert found["low_lv_node_min_v"] == pytest.approx(-0.26, abs=1e-6)
    assert found["tripped_lv_pair_v"] == pytest.approx(0.9, abs=1e-6)
    assert found["tripped_lv_node_min_v"] == pytest.approx(-0.2, abs=1e-6)
    assert found["tripped_hv_pair_v"] == pytest.approx(3.0, abs=1e-6)
    assert found["set_after_rise"] == 0


@pytest.mark.parametrize("relatch, found", [(1800e-9, 1), (405e-9, 1), (330e-9, 0)])
def test_off_edges_reads_a_latch_set_from_100_ns_after_the_en_rise(tmp_path, capsys, relatch, found):
    record = tripped_record(relatch=relatch)
    if relatch < 400e-9:
        record["strong_v"] = np.where(record["time"] > 380e-9, 0.0, record["strong_v"])
    code, out, err = run("off_edges", off_edges_folder(tmp_path, tripped=record), capsys)
    assert code == 0, err
    assert figures(out)["set_after_rise"] == found


@pytest.mark.parametrize("record, reason", [
    (lambda: tripped_record(set_at=110e-9), "clear at the EN fall at 100.5 ns, where the tone must have set it"),
    (lambda: tripped_record(tone_end=90e-9), "where it must hold over the EN fall at 100.5 ns"),
    (lambda: tripped_record(gain=0.0), "GAIN falls below 0.7 of VDD"),
])
def test_off_edges_refuses_a_tripped_record(tmp_path, capsys, record, reason):
    code, out, err = run("off_edges", off_edges_folder(tmp_path, tripped=record()), capsys)
    assert code == 1 and out == "" and reason in err


@pytest.mark.parametrize("fall_dip, rise_dip", [(-0.12, -0.27), (-0.27, -0.12)])
def test_off_edges_takes_the_lower_edge_in_either_order(tmp_path, capsys, fall_dip, rise_dip):
    code, out, err = run("off_edges", off_edges_folder(tmp_path, low=low_record(fall_dip, rise_dip)), capsys)
    assert code == 0, err
    found = figures(out)
    assert found["low_fall_lv_node_min_v"] == pytest.approx(fall_dip, abs=1e-6)
    assert found["low_rise_lv_node_min_v"] == pytest.approx(rise_dip, abs=1e-6)
    assert found["low_lv_node_min_v"] == pytest.approx(-0.27, abs=1e-6)


@pytest.mark.parametrize("record, reason", [
    (lambda: high_record(tone_at=610e-9), "starts 509.5 ns after the EN fall"),
    (lambda: high_record(tone_at=90e-9), "starts -10.5 ns after the EN fall"),
    (lambda: high_record(dbm=5.0), "weaker than the 6 dBm"),
    (lambda: high_record(close=700e-9), "the hold never closes"),
    (lambda: high_record(running=0.1e-3), "where a running amplifier draws"),
    (lambda: high_record(rise=300e-9), "where a fall are needed"),
    (lambda: high_record(pull=400e-9), "stop rises through half of VDD 1 times, where it must rise once between"),
    (lambda: high_record(pull=600e-9), "stop rises through half of VDD 0 times"),
])
def test_off_edges_refuses_a_high_gain_record(tmp_path, capsys, record, reason):
    code, out, err = run("off_edges", off_edges_folder(tmp_path, high=record()), capsys)
    assert code == 1 and out == "" and reason in err


@pytest.mark.parametrize("record, reason", [
    (lambda: low_record(close=80e-9), "until 191.8 ns, where the hold has settled"),
    (lambda: low_record(open_=120e-9), "until 436.8 ns, where the hold has settled"),
    (lambda: low_record(bursts=((95e-9, 185e-9), (290e-9, 430e-9))), "10 ns before the EN edge at 100.5 ns"),
    (lambda: low_record(open_=200e-9), "the hold never opens"),
    (lambda: low_record(gain=VDD), "GAIN rises above 0.3 of VDD"),
    (lambda: low_record(dbm=-11.0), "weaker than the -10 dBm"),
])
def test_off_edges_refuses_a_low_gain_record(tmp_path, capsys, record, reason):
    code, out, err = run("off_edges", off_edges_folder(tmp_path, low=record()), capsys)
    assert code == 1 and out == "" and reason in err


def test_off_edges_refuses_gain_low_in_the_high_gain_record(tmp_path, capsys):
    record = high_record()
    record["gain_v"] = np.where(record["time"] > 400e-9, 0.0, VDD)
    code, out, err = run("off_edges", off_edges_folder(tmp_path, high=record), capsys)
    assert code == 1 and out == "" and "GAIN falls below 0.7 of VDD" in err


@pytest.mark.parametrize("name, column", [("off_edges_high.dat", column) for column in ("hold_v", "tone_v", "stop_v")]
                         + [("off_edges_low.dat", column) for column in ("hold_v", "tone_v", "lv_lowest_v")]
                         + [("off_edges_tripped.dat", column) for column in ("strong_v", "tone_v")])
def test_off_edges_refuses_a_missing_column(tmp_path, capsys, name, column):
    off_edges_folder(tmp_path)
    record = {"off_edges_high.dat": high_record, "off_edges_low.dat": low_record,
              "off_edges_tripped.dat": tripped_record}[name]()
    del record[column]
    write_table(tmp_path / name, record)
    code, out, err = run("off_edges", tmp_path, capsys)
    assert code == 1 and out == "" and f"{name}: no column '{column}'" in err


def test_off_edges_refuses_a_netlist_that_lacks_a_listed_device(tmp_path, capsys):
    off_edges_folder(tmp_path)
    write_netlist(tmp_path, lambda text: text.replace("xtripn trip tripped vss", "xtripn trip tripped_b vss"))
    code, out, err = run("off_edges", tmp_path, capsys)
    assert code == 1 and out == "" and "lacks sg13_hv_nmos xcontrol.xtripn" in err


@pytest.mark.parametrize("name", ["off_edges_high.dat", "off_edges_low.dat", "off_edges_tripped.dat"])
def test_off_edges_refuses_a_missing_or_garbled_record(tmp_path, capsys, name):
    off_edges_folder(tmp_path)
    (tmp_path / name).unlink()
    code, out, err = run("off_edges", tmp_path, capsys)
    assert code == 1 and out == "" and f"{name}: no such table" in err

    garble(off_edges_folder(tmp_path) / name)
    code, out, err = run("off_edges", tmp_path, capsys)
    assert code == 1 and out == "" and "values where the header names" in err
