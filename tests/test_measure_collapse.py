import numpy as np
import pytest

from test_measure_post import figures, garble, run, write_netlist, write_table

VDD = 2.5
TIMES = [0, 100e-9, 3e-6, 3.05e-6, 3.45e-6, 3.55e-6, 6e-6]
LEVELS = [0, VDD, VDD, 0, 0, VDD, VDD]


def bump(t, centre, height, width=20e-9):
    return height * np.clip(1 - np.abs(t - centre) / width, 0, None)


def collapse_record(times=TIMES, levels=LEVELS, dips=(-0.35, -0.2), pairs=(1.1, 0.9)):
    """A collapse record whose dips and pairs sit after the fall, under a deeper dip and a wider pair in the ramp."""
    t = np.arange(0, 6e-6 + 1e-9, 2e-9)
    vdd = np.interp(t, times, levels)
    scale = vdd / VDD

    # a dip of -0.6 V and a pair widened by 1.5 V during the first ramp lie outside the collapse
    lowest = bump(t, 60e-9, -0.6) + bump(t, 3.1e-6, dips[0], 40e-9) + bump(t, 3.3e-6, dips[1], 40e-9)
    widest = 0.56 * scale + bump(t, 80e-9, 1.5) + bump(t, 3.7e-6, pairs[0] - 0.56) + bump(t, 4.5e-6, pairs[1] - 0.56)
    return {"time": t, "vdd_v": vdd, "lv_widest_v": widest, "lv_lowest_v": lowest, "hv_widest_v": 2.5 * scale}


def collapse_folder(folder, **options):
    write_table(folder / "collapse.dat", collapse_record(**options))
    return write_netlist(folder)


@pytest.mark.parametrize("dips, pairs", [((-0.35, -0.2), (1.1, 0.9)), ((-0.2, -0.35), (0.9, 1.1))])
def test_collapse_figures(tmp_path, capsys, dips, pairs):
    code, out, err = run("collapse", collapse_folder(tmp_path, dips=dips, pairs=pairs), capsys)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["lv_collapse_min_v", "lv_collapse_max_v"]
    assert found["lv_collapse_min_v"] == pytest.approx(-0.35, abs=1e-6)
    assert found["lv_collapse_max_v"] == pytest.approx(1.1, abs=1e-6)


@pytest.mark.parametrize("times, levels, reason", [
    (TIMES[:3] + [6e-6], LEVELS[:3] + [VDD], "never falls below 0.99"),
    (TIMES, [0, VDD, VDD, VDD / 2, VDD / 2, VDD, VDD], "falls only to 1.25 V"),
    ([0, 100e-9, 0.5e-6, 0.55e-6, 0.95e-6, 1.05e-6, 6e-6], LEVELS, "less than the 1000 ns"),
])
def test_collapse_refuses_a_supply_without_a_collapse(tmp_path, capsys, times, levels, reason):
    code, out, err = run("collapse", collapse_folder(tmp_path, times=times, levels=levels), capsys)
    assert code == 1 and out == ""
    assert "collapse.dat" in err and reason in err


@pytest.mark.parametrize("column", ["vdd_v", "lv_widest_v", "lv_lowest_v"])
def test_collapse_refuses_a_missing_column(tmp_path, capsys, column):
    record = collapse_record()
    del record[column]
    write_table(tmp_path / "collapse.dat", record)
    code, out, err = run("collapse", write_netlist(tmp_path), capsys)
    assert code == 1 and out == "" and f"collapse.dat: no column '{column}'" in err


def test_collapse_refuses_a_netlist_that_lacks_a_listed_device(tmp_path, capsys):
    collapse_folder(tmp_path)
    write_netlist(tmp_path, lambda text: text.replace("xmy y y vss vss", "xmy y y vdd vss"))
    code, out, err = run("collapse", tmp_path, capsys)
    assert code == 1 and out == "" and "lacks sg13_lv_nmos xbias.xmy" in err


def test_collapse_refuses_a_missing_or_garbled_record(tmp_path, capsys):
    code, out, err = run("collapse", tmp_path, capsys)
    assert code == 1 and out == "" and "collapse.dat: no such table" in err

    collapse_folder(tmp_path)
    garble(tmp_path / "collapse.dat")
    code, out, err = run("collapse", tmp_path, capsys)
    assert code == 1 and out == "" and "values where the header names" in err

