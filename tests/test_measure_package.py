import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from test_measure_post import BAND, band_s, figures, garble, run, write_s2p

CASES = Path(__file__).parent / "cases" / "measure"
_spec = importlib.util.spec_from_file_location("quiet_cases", CASES / "quiet.py")
quiet_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(quiet_cases)
WIDE = 1e8 * 10 ** (np.arange(416) / 200)


def wide_s(freq, worst, s11=0.5, s12=0.1, s21=10.0, s22=0.5):
    s = np.zeros((freq.size, 2, 2), complex)
    s[:, 0, 0], s[:, 1, 1], s[:, 0, 1], s[:, 1, 0] = 0.2, 0.2, 0.05, 3.0
    s[worst] = [[s11, s12], [s21, s22]]
    return s


# sp_package

def package_folder(folder, wide_s_parameters, rising=True, band=BAND, z0=50):
    write_s2p(folder / "wide.s2p", WIDE, wide_s_parameters)
    write_s2p(folder / "band_low.s2p", band, band_s(band, rising), z0)
    return folder


@pytest.mark.parametrize("worst", [3, 410])
def test_package_stability_of_an_unstable_point(tmp_path, capsys, worst):
    # delta = 0.25 - 1 at the worst point, so K = (1 - 0.25 - 0.25 + 0.5625) / 2, where a swapped sign gives 1.03
    code, out, err = run("sp_package", package_folder(tmp_path, wide_s(WIDE, worst)), capsys)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["k_min", "delta_max", "s11_low_max_db"]
    assert found["k_min"] == pytest.approx(0.53125, abs=1e-5)
    assert found["delta_max"] == pytest.approx(0.75, abs=1e-5)


@pytest.mark.parametrize("worst", [3, 410])
def test_package_stability_of_a_stable_point(tmp_path, capsys, worst):
    code, out, err = run("sp_package", package_folder(tmp_path, wide_s(WIDE, worst, 0.5j, 0.05, 3.0, 0.4j)), capsys)
    assert code == 0, err
    found = figures(out)
    assert {name: found[name] for name in ("k_min", "delta_max")} == pytest.approx(
        {"k_min": 0.7125 / 0.3, "delta_max": 0.35}, abs=1e-5)


@pytest.mark.parametrize("rising", [True, False])
def test_package_low_gain_match_is_the_worst_point_of_the_band(tmp_path, capsys, rising):
    # S11 runs from -20 to -12 dB across the band, in either order
    code, out, err = run("sp_package", package_folder(tmp_path, wide_s(WIDE, 3), rising), capsys)
    assert code == 0, err
    assert figures(out)["s11_low_max_db"] == pytest.approx(-12.0, abs=1e-4)


def test_package_low_gain_match_is_read_from_the_low_gain_sweep(tmp_path, capsys):
    package_folder(tmp_path, wide_s(WIDE, 3))
    band = band_s(BAND)
    band[8, 0, 0] = 10 ** (-7.5 / 20)
    write_s2p(tmp_path / "band_low.s2p", BAND, band)
    write_s2p(tmp_path / "band.s2p", BAND, band_s(BAND))
    code, out, err = run("sp_package", tmp_path, capsys)
    assert code == 0, err
    assert figures(out)["s11_low_max_db"] == pytest.approx(-7.5, abs=1e-4)


def test_package_and_ideal_benches_read_a_sweep_alike(tmp_path, capsys):
    package_folder(tmp_path, wide_s(WIDE, 100))
    write_s2p(tmp_path / "band.s2p", BAND, wide_s(BAND, 0))
    _, ideal, _ = run("sp", tmp_path, capsys)
    _, package, _ = run("sp_package", tmp_path, capsys)
    ideal, package = figures(ideal), figures(package)
    assert {name: package[name] for name in ("k_min", "delta_max")} == {"k_min": ideal["k_min"],
                                                                        "delta_max": ideal["delta_max"]}


@pytest.mark.parametrize("wide, z0, reason", [
    (WIDE[WIDE <= 1.0001e10], 50, "spans 0.1 to 10 GHz"),
    (np.append(WIDE[::2], WIDE[-1]), 50, "coarser than 200 points a decade"),
    (WIDE, 75, "not 50 ohm"),
])
def test_package_refuses_a_short_coarse_or_foreign_sweep(tmp_path, capsys, wide, z0, reason):
    package_folder(tmp_path, wide_s(WIDE, 1))
    write_s2p(tmp_path / "wide.s2p", wide, wide_s(wide, 1), z0)
    code, out, err = run("sp_package", tmp_path, capsys)
    assert code == 1 and out == "" and reason in err


@pytest.mark.parametrize("band, z0, reason", [
    (BAND[::2], 50, "a gap of"),
    (BAND[BAND <= 2.47e9], 50, "below its edge"),
    (BAND, 75, "not 50 ohm"),
])
def test_package_refuses_a_coarse_short_or_foreign_low_gain_band(tmp_path, capsys, band, z0, reason):
    code, out, err = run("sp_package", package_folder(tmp_path, wide_s(WIDE, 1), band=band, z0=z0), capsys)
    assert code == 1 and out == "" and "band_low.s2p" in err and reason in err


@pytest.mark.parametrize("name", ["wide.s2p", "band_low.s2p"])
def test_package_refuses_a_missing_or_garbled_sweep(tmp_path, capsys, name):
    package_folder(tmp_path, wide_s(WIDE, 3))
    (tmp_path / name).unlink()
    code, out, err = run("sp_package", tmp_path, capsys)
    assert code == 1 and out == "" and f"{name}: no such" in err

    package_folder(tmp_path, wide_s(WIDE, 3))
    garble(tmp_path / name)
    code, out, err = run("sp_package", tmp_path, capsys)
    assert code == 1 and out == "" and name in err


# quiet

@pytest.fixture(scope="module")
def quiet_records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("quiet")
    quiet_cases.write_cases(folder)
    return folder


@pytest.fixture
def quiet_folder(quiet_records):
    def copy(folder, case):
        shutil.copy(quiet_records / f"quiet_{case}.dat", folder / "quiet.dat")
        return folder
    return copy


def test_quiet_reads_an_oscillation(tmp_path, capsys, quiet_folder):
    code, out, err = run("quiet", quiet_folder(tmp_path, "oscillating"), capsys)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["rfout_pp_mv", "x_pp_mv", "kick_pp_mv"]
    assert found["rfout_pp_mv"] == pytest.approx(290, rel=2e-3)
    assert found["x_pp_mv"] == pytest.approx(10 * (1 - np.sin(0.8 * np.pi)), rel=1e-3)
    assert found["kick_pp_mv"] == pytest.approx(290, rel=2e-3)


def test_quiet_reads_a_ring_down(tmp_path, capsys, quiet_folder):
    code, out, err = run("quiet", quiet_folder(tmp_path, "settled"), capsys)
    assert code == 0, err
    found = figures(out)
    assert found["rfout_pp_mv"] == pytest.approx(0.002, rel=1e-3)
    assert found["x_pp_mv"] == pytest.approx(0.002, rel=1e-3)
    crest_and_trough = 2 * (np.exp(-0.5e-9 / 100e-9) + np.exp(-1.5e-9 / 100e-9))
    assert found["kick_pp_mv"] == pytest.approx(crest_and_trough, rel=1e-3)


def test_quiet_refuses_a_missing_or_garbled_record(tmp_path, capsys, quiet_folder):
    code, out, err = run("quiet", tmp_path, capsys)
    assert code == 1 and out == "" and "quiet.dat: no such table" in err

    garble(quiet_folder(tmp_path, "settled") / "quiet.dat")
    code, out, err = run("quiet", tmp_path, capsys)
    assert code == 1 and out == "" and "values where the header names" in err


def rewrite(folder, keep=None, supply=None, current=None):
    table = np.loadtxt(folder / "quiet.dat", skiprows=1)
    if supply is not None:
        table[:, 1] = supply(table[:, 0])
    if current is not None:
        table[:, 2] = current(table[:, 0])
    if keep is not None:
        table = table[keep(table[:, 0])]
    np.savetxt(folder / "quiet.dat", table, fmt="%.8e", header=" time supply_v supply_a rfout_v x_v", comments="")


def test_quiet_refuses_a_record_without_a_supply_step(tmp_path, capsys, quiet_folder):
    rewrite(quiet_folder(tmp_path, "oscillating"), supply=lambda t: 2.5 + 0 * t)
    code, out, err = run("quiet", tmp_path, capsys)
    assert code == 1 and out == "" and "takes no step of 0.5% or more" in err


def test_quiet_refuses_a_record_that_starts_with_the_step(tmp_path, capsys, quiet_folder):
    rewrite(quiet_folder(tmp_path, "settled"), keep=lambda t: t >= 35e-9)
    code, out, err = run("quiet", tmp_path, capsys)
    assert code == 1 and out == "" and "less than the 20 ns over which the biased amplifier is read" in err


def test_quiet_refuses_an_unbiased_amplifier(tmp_path, capsys, quiet_folder):
    code, out, err = run("quiet", quiet_folder(tmp_path, "unbiased"), capsys)
    assert code == 1 and out == "" and "draws a steady 0.5 mA or more" in err


def test_quiet_refuses_a_current_still_settling_before_the_step(tmp_path, capsys, quiet_folder):
    rewrite(quiet_folder(tmp_path, "settled"), current=lambda t: np.interp(t, [0, 50e-9], [1.6e-3, 1.8e-3]))
    code, out, err = run("quiet", tmp_path, capsys)
    assert code == 1 and out == "" and "draws a steady 0.5 mA or more" in err


def test_quiet_refuses_a_window_too_soon_after_the_step(tmp_path, capsys, quiet_folder):
    rewrite(quiet_folder(tmp_path, "settled"), keep=lambda t: t <= 1.45e-6)
    code, out, err = run("quiet", tmp_path, capsys)
    assert code == 1 and out == "" and "less than the 1500 ns" in err


def test_quiet_refuses_a_coarse_window(tmp_path, capsys, quiet_folder):
    rewrite(quiet_folder(tmp_path, "settled"), keep=lambda t: (t < 1.8e-6) | (np.arange(t.size) % 2 == 0))
    code, out, err = run("quiet", tmp_path, capsys)
    assert code == 1 and out == "" and "coarser than a quarter period at 12 GHz" in err


@pytest.mark.parametrize("columns, missing", [((0, 1, 2, 4), "rfout_v"), ((0, 1, 2, 3), "x_v"),
                                              ((0, 1, 3, 4), "supply_a")])
def test_quiet_refuses_a_record_without_rfout_x_or_current(tmp_path, capsys, quiet_folder, columns, missing):
    table = np.loadtxt(quiet_folder(tmp_path, "settled") / "quiet.dat", skiprows=1)
    names = " ".join(["time", "supply_v", "supply_a", "rfout_v", "x_v"][index] for index in columns)
    np.savetxt(tmp_path / "quiet.dat", table[:, columns], fmt="%.8e", header=" " + names, comments="")
    code, out, err = run("quiet", tmp_path, capsys)
    assert code == 1 and out == "" and f"no column '{missing}'" in err
