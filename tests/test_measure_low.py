import numpy as np
import pytest

from test_measure_post import (BAND, WIDE, band_s, figures, garble, jittered_time, run, wide_s, write_netlist, write_s2p,
                               write_table)

TONE_HZ = 2.44e9


def sp_low_folder(folder, high_db=16.0, low_db=-3.0, rising=True, worst=3, band=BAND, z0=50):
    high = band_s(band)
    high[:, 1, 0] = 10 ** (high_db / 20) * np.exp(-1j)
    low = band_s(band, rising)
    low[:, 1, 0] = 10 ** (low_db / 20) * np.exp(0.5j)
    write_s2p(folder / "band_high.s2p", band, high, z0)
    write_s2p(folder / "band_low.s2p", band, low, z0)
    write_s2p(folder / "wide_low.s2p", WIDE, wide_s(WIDE, worst))
    return folder


@pytest.mark.parametrize("high_db, low_db, rising, worst", [(16.0, -3.0, True, 3), (15.0, -4.5, False, 410)])
def test_sp_low_figures(tmp_path, capsys, high_db, low_db, rising, worst):
    code, out, err = run("sp_low", sp_low_folder(tmp_path, high_db, low_db, rising, worst), capsys)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["s21_low_db", "gain_step_db", "s11_low_max_db", "k_low_min", "delta_low_max"]
    assert found["s21_low_db"] == pytest.approx(low_db, abs=1e-4)
    assert found["gain_step_db"] == pytest.approx(high_db - low_db, abs=1e-4)
    assert found["s11_low_max_db"] == pytest.approx(-12.0, abs=1e-4)
    assert found["k_low_min"] == pytest.approx(0.7125 / 0.3, abs=1e-4)
    assert found["delta_low_max"] == pytest.approx(0.35, abs=1e-5)


def test_sp_low_step_takes_its_sign_from_the_high_gain_sweep(tmp_path, capsys):
    code, out, err = run("sp_low", sp_low_folder(tmp_path, high_db=-3.0, low_db=16.0), capsys)
    assert code == 0, err
    assert figures(out)["gain_step_db"] == pytest.approx(-19.0, abs=1e-4)


@pytest.mark.parametrize("name", ["band_high.s2p", "band_low.s2p", "wide_low.s2p"])
def test_sp_low_refuses_a_missing_or_garbled_sweep(tmp_path, capsys, name):
    sp_low_folder(tmp_path)
    (tmp_path / name).unlink()
    code, out, err = run("sp_low", tmp_path, capsys)
    assert code == 1 and out == "" and name in err

    sp_low_folder(tmp_path)
    garble(tmp_path / name)
    code, out, err = run("sp_low", tmp_path, capsys)
    assert code == 1 and out == "" and name in err


def test_sp_low_refuses_a_coarse_band(tmp_path, capsys):
    code, out, err = run("sp_low", sp_low_folder(tmp_path, band=BAND[::2]), capsys)
    assert code == 1 and out == "" and "a gap of" in err


# strong

def strong_columns(lv_peak=1.0, hv_peak=2.5, peak_at=150e-9, hold=320e-9, outside=1.6):
    """A held tone, terminals whose widest pair peaks once inside the hold, and a larger pair before it starts."""
    t = jittered_time(0, 2.2e-9 + hold, 1 / TONE_HZ / 25)
    tone = np.interp(t, [0, 2e-9, 2.2e-9, t[-1]], [0, 0, 0.2, 0.2])
    ripple = np.sin(2 * np.pi * TONE_HZ * t)
    bump = np.exp(-((t - 2.2e-9 - peak_at) / 2e-9) ** 2)
    early = np.exp(-((t - 1e-9) / 0.2e-9) ** 2)
    lv = 0.3 + 0.1 * ripple + (lv_peak - 0.4) * bump + outside * early
    hv = 2.0 + 0.1 * ripple + (hv_peak - 2.1) * bump + 2 * outside * early
    return {"time": t, "tone_v": tone, "lv_widest_v": lv, "lv_lowest_v": 0 * t, "hv_widest_v": hv}


def strong_folder(folder, **variant):
    write_table(folder / "strong.dat", strong_columns(**variant))
    return write_netlist(folder)


@pytest.mark.parametrize("lv_peak, hv_peak", [(1.1, 2.9), (0.9, 3.2)])
def test_strong_figures_inside_the_hold(tmp_path, capsys, lv_peak, hv_peak):
    code, out, err = run("strong", strong_folder(tmp_path, lv_peak=lv_peak, hv_peak=hv_peak), capsys)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["lv_vmax_v", "hv_vmax_v"]
    assert found["lv_vmax_v"] == pytest.approx(lv_peak, abs=0.02)
    assert found["hv_vmax_v"] == pytest.approx(hv_peak, abs=0.02)


def test_strong_reads_each_figure_from_its_own_column(tmp_path, capsys):
    columns = strong_columns(lv_peak=1.1, hv_peak=2.9)
    columns["lv_widest_v"], columns["hv_widest_v"] = columns["hv_widest_v"], columns["lv_widest_v"]
    write_table(tmp_path / "strong.dat", columns)
    code, out, err = run("strong", write_netlist(tmp_path), capsys)
    assert code == 0, err
    assert figures(out) == pytest.approx({"lv_vmax_v": 2.9, "hv_vmax_v": 1.1}, abs=0.02)


def test_strong_refuses_a_short_hold(tmp_path, capsys):
    code, out, err = run("strong", strong_folder(tmp_path, hold=200e-9), capsys)
    assert code == 1 and out == "" and "holds 0 levels for 300 ns" in err


@pytest.mark.parametrize("column", ["lv_widest_v", "hv_widest_v"])
def test_strong_refuses_a_missing_column(tmp_path, capsys, column):
    columns = strong_columns()
    del columns[column]
    write_table(tmp_path / "strong.dat", columns)
    code, out, err = run("strong", write_netlist(tmp_path), capsys)
    assert code == 1 and out == "" and f"strong.dat: no column '{column}'" in err


def test_strong_refuses_a_netlist_that_lacks_a_listed_device(tmp_path, capsys):
    strong_folder(tmp_path)
    write_netlist(tmp_path, lambda text: text.replace("xswitch rfin gate a vss", "xswitch rfin low a vss"))
    code, out, err = run("strong", tmp_path, capsys)
    assert code == 1 and out == "" and "lacks sg13_hv_nmos xbypass.xswitch" in err


def test_strong_refuses_a_missing_or_garbled_record(tmp_path, capsys):
    code, out, err = run("strong", tmp_path, capsys)
    assert code == 1 and out == "" and "strong.dat" in err

    strong_folder(tmp_path)
    garble(tmp_path / "strong.dat")
    code, out, err = run("strong", tmp_path, capsys)
    assert code == 1 and out == "" and "strong.dat" in err
