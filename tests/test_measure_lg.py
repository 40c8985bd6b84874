import pytest

from test_measure_post import BAND, band_s, figures, garble, run, write_s2p


def sp_lg_folder(folder, rising=(True, False), band=BAND, z0=50):
    write_s2p(folder / "band_lg_low.s2p", band, band_s(band, rising[0]), z0)
    s = band_s(band, rising[1])
    s[:, 0, 0] *= 10 ** (2 / 20)
    write_s2p(folder / "band_lg_high.s2p", band, s, z0)
    return folder


@pytest.mark.parametrize("rising", [(True, False), (False, True)])
def test_sp_lg_figures(tmp_path, capsys, rising):
    code, out, err = run("sp_lg", sp_lg_folder(tmp_path, rising), capsys)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["s11_lg_low_db", "s11_lg_high_db", "s11_lg_max_db"]
    assert found == pytest.approx({"s11_lg_low_db": -12.0, "s11_lg_high_db": -10.0, "s11_lg_max_db": -10.0},
                                  abs=1e-4)


def test_sp_lg_takes_the_worse_of_either_file(tmp_path, capsys):
    sp_lg_folder(tmp_path)
    s = band_s(BAND)
    s[:, 0, 0] *= 10 ** (4 / 20)
    write_s2p(tmp_path / "band_lg_low.s2p", BAND, s)
    code, out, err = run("sp_lg", tmp_path, capsys)
    assert code == 0, err
    assert figures(out)["s11_lg_max_db"] == pytest.approx(-8.0, abs=1e-4)


def test_sp_lg_refuses_a_coarse_band(tmp_path, capsys):
    code, out, err = run("sp_lg", sp_lg_folder(tmp_path, band=BAND[::2]), capsys)
    assert code == 1 and out == ""
    assert "band_lg_low.s2p: s11_lg_low_db: a gap of" in err


def test_sp_lg_refuses_another_reference_impedance(tmp_path, capsys):
    code, out, err = run("sp_lg", sp_lg_folder(tmp_path, z0=75), capsys)
    assert code == 1 and out == "" and "not 50 ohm" in err


@pytest.mark.parametrize("name", ["band_lg_low.s2p", "band_lg_high.s2p"])
def test_sp_lg_refuses_a_missing_or_garbled_sweep(tmp_path, capsys, name):
    sp_lg_folder(tmp_path)
    (tmp_path / name).unlink()
    code, out, err = run("sp_lg", tmp_path, capsys)
    assert code == 1 and out == "" and name in err and "no such" in err

    sp_lg_folder(tmp_path)
    garble(tmp_path / name)
    code, out, err = run("sp_lg", tmp_path, capsys)
    assert code == 1 and out == "" and name in err
