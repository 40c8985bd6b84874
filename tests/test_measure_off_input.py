import numpy as np
import pytest

from test_measure_post import figures, garble, run, write_netlist, write_table

TONE_HZ = 2.44e9
VDD = 2.5
START = 3e-6
STOP = 3.1e-6


def off_input_record(swings=(0.2, 0.1), dips=(-0.15, -0.05), en=0.0, tones=((START, STOP),)):
    """An off_input record whose figures are known.

    swings are the gate swings of m1 and m2 during the tone, dips their lowest drains, and a larger swing and a
    deeper dip before and after the tone must not count.
    """
    t = np.unique(np.concatenate([np.arange(2.9e-6, 3.12e-6, 1 / TONE_HZ / 20), [t for tone in tones for t in tone]]))
    tone = np.zeros(t.size)
    for start, stop in tones:
        tone += np.interp(t, [start, start + 0.2e-9, stop, stop + 0.2e-9], [0, 0.8, 0.8, 0], left=0, right=0)
    wave = np.sin(2 * np.pi * TONE_HZ * t)
    outside = (t < 2.95e-6) | (t > 3.105e-6)
    terminals = []
    for swing, dip in zip(swings, dips):
        gate = np.where(tone > 0, swing / 2 * wave, 0) + np.where(outside, 1.0 * wave, 0)
        drain = np.where(tone > 0, dip, 0) + np.where(outside, -0.6, 0)
        terminals.append([drain, gate, np.zeros(t.size), np.zeros(t.size)])
    terminals = np.array(terminals)
    return {"time": t, "vdd_v": np.full(t.size, VDD), "en_v": np.full(t.size, en), "tone_v": tone,
            "lv_widest_v": np.max(np.ptp(terminals, axis=1), axis=0), "lv_lowest_v": np.min(terminals, axis=(0, 1)),
            "hv_widest_v": np.full(t.size, VDD)}


def off_input_folder(folder, **variant):
    write_table(folder / "off_input.dat", off_input_record(**variant))
    return write_netlist(folder)


def impedance_folder(folder, impedance=lambda f: 20 - 30j * f / 2.44e9, freq=np.linspace(2.40e9, 2.48e9, 17)):
    z = np.array([impedance(f) for f in freq])
    write_table(folder / "off_impedance.dat", {"frequency": freq, "s11": (z - 50) / (z + 50)})
    return folder


@pytest.mark.parametrize("swings, dips", [((0.2, 0.1), (-0.15, -0.05)), ((0.1, 0.2), (-0.05, -0.15))])
def test_off_input_takes_the_worst_device_in_either_order(tmp_path, capsys, swings, dips):
    code, out, err = run("off_input", off_input_folder(tmp_path, swings=swings, dips=dips), capsys)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["off_lv_pair_v", "off_lv_node_min_v"]

    # m1 with a gate of 0.2 V peak to peak over a drain at -0.15 V: gate to drain spans 0.15 + 0.1
    assert found["off_lv_pair_v"] == pytest.approx(0.25, abs=2e-3)
    assert found["off_lv_node_min_v"] == pytest.approx(-0.15, abs=1e-6)


def test_off_input_refuses_en_high_during_the_tone(tmp_path, capsys):
    code, out, err = run("off_input", off_input_folder(tmp_path, en=VDD), capsys)
    assert code == 1 and out == "" and "EN rises above 0.3 of VDD" in err


@pytest.mark.parametrize("tones, reason", [((), "no tone"), (((3.0e-6, 3.02e-6), (3.05e-6, 3.07e-6)), "2 times")])
def test_off_input_refuses_a_record_without_one_tone(tmp_path, capsys, tones, reason):
    code, out, err = run("off_input", off_input_folder(tmp_path, tones=tones), capsys)
    assert code == 1 and out == "" and reason in err


def test_off_input_refuses_a_tone_that_never_ends(tmp_path, capsys):
    code, out, err = run("off_input", off_input_folder(tmp_path, tones=((START, 3.2e-6),)), capsys)
    assert code == 1 and out == "" and "never ends" in err


@pytest.mark.parametrize("column", ["tone_v", "lv_widest_v", "lv_lowest_v"])
def test_off_input_refuses_a_missing_column(tmp_path, capsys, column):
    record = off_input_record()
    del record[column]
    write_table(tmp_path / "off_input.dat", record)
    code, out, err = run("off_input", write_netlist(tmp_path), capsys)
    assert code == 1 and out == "" and f"off_input.dat: no column '{column}'" in err


def test_off_input_refuses_a_netlist_that_lacks_a_listed_device(tmp_path, capsys):
    off_input_folder(tmp_path)
    write_netlist(tmp_path, lambda text: text.replace("xholdn2 hold_gate release", "xholdn2 hold_gate ens"))
    code, out, err = run("off_input", tmp_path, capsys)
    assert code == 1 and out == "" and "lacks sg13_hv_nmos xcontrol.xholdn2" in err


def test_off_input_refuses_a_missing_or_garbled_record(tmp_path, capsys):
    code, out, err = run("off_input", tmp_path, capsys)
    assert code == 1 and out == "" and "off_input.dat: no such table" in err

    garble(off_input_folder(tmp_path) / "off_input.dat")
    code, out, err = run("off_input", tmp_path, capsys)
    assert code == 1 and out == "" and "values where the header names" in err


def test_off_impedance_of_a_known_load(tmp_path, capsys):
    code, out, err = run("off_impedance", impedance_folder(tmp_path), capsys)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["off_z_real_2400_ohm", "off_z_imag_2400_ohm", "off_z_real_2440_ohm",
                           "off_z_imag_2440_ohm", "off_z_real_2480_ohm", "off_z_imag_2480_ohm"]
    assert found["off_z_real_2440_ohm"] == pytest.approx(20, abs=1e-4)
    assert found["off_z_imag_2440_ohm"] == pytest.approx(-30, abs=1e-4)
    assert found["off_z_imag_2400_ohm"] == pytest.approx(-30 * 2.40 / 2.44, abs=1e-4)
    assert found["off_z_imag_2480_ohm"] == pytest.approx(-30 * 2.48 / 2.44, abs=1e-4)


def test_off_impedance_refuses_a_sweep_that_misses_the_band_edge(tmp_path, capsys):
    code, out, err = run("off_impedance", impedance_folder(tmp_path, freq=np.linspace(2.40e9, 2.47e9, 15)), capsys)
    assert code == 1 and out == "" and "2.48 GHz" in err


def test_off_impedance_refuses_a_real_reflection(tmp_path, capsys):
    write_table(tmp_path / "off_impedance.dat", {"frequency": np.linspace(2.40e9, 2.48e9, 17), "s11": np.zeros(17)})
    code, out, err = run("off_impedance", tmp_path, capsys)
    assert code == 1 and out == "" and "'s11' is real" in err


def test_off_impedance_refuses_a_missing_or_garbled_record(tmp_path, capsys):
    code, out, err = run("off_impedance", tmp_path, capsys)
    assert code == 1 and out == "" and "off_impedance.dat: no such table" in err

    garble(impedance_folder(tmp_path) / "off_impedance.dat")
    code, out, err = run("off_impedance", tmp_path, capsys)
    assert code == 1 and out == "" and "values where the header names" in err
