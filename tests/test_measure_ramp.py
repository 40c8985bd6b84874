import numpy as np
import pytest

from test_measure_post import figures, garble, jittered_time, run, write_table

TONE_HZ = 2.44e9


def ramp_columns(ramp=1e-6, early=1.6, late=1.1, other=0.7):
    """A tone ramped from 2 ns, one device with a peak 50 ns after the ramp starts and another later on."""
    t = jittered_time(0, 2e-9 + ramp + 50e-9, 1e-9)
    tone = np.interp(t, [0, 2e-9, 2e-9 + ramp, t[-1]], [0, 0, 0.2, 0.2])
    first = np.exp(-((t - 52e-9) / 3e-9) ** 2)
    second = np.exp(-((t - 700e-9) / 3e-9) ** 2)
    columns = {"time": t, "tone_v": tone}
    for device, peak in (("m1", early), ("m2", late)):
        bump = first if device == "m1" else second
        columns.update({f"lv_{device}_d": 0.2 + (peak - 0.2) * bump, f"lv_{device}_g": 0.2 + 0 * t,
                        f"lv_{device}_s": 0 * t, f"lv_{device}_b": 0 * t})
    columns.update({"lv_m4_d": other + 0 * t, "lv_m4_g": 0.5 + 0 * t, "lv_m4_s": 0 * t, "lv_m4_b": 0 * t})
    return columns


def ramp_folder(folder, **variant):
    write_table(folder / "ramp.dat", ramp_columns(**variant))
    return folder


@pytest.mark.parametrize("late, other, expected", [(1.1, 0.7, 1.1), (0.9, 1.05, 1.05)])
def test_ramp_skips_the_first_100_ns(tmp_path, capsys, late, other, expected):
    code, out, err = run("ramp", ramp_folder(tmp_path, late=late, other=other), capsys)
    assert code == 0, err
    assert figures(out) == pytest.approx({"lv_ramp_v": expected}, abs=2e-3)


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
