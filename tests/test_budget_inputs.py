import shutil
from pathlib import Path

import numpy as np
import pytest

import budget.__main__ as cli
from budget import BudgetError, sizing, spice
from budget.device import Device, DeviceTableError, check_two_port, read_table
from budget.process import Process
from budget.sizing import m1_spec
from budget.touchstone import TouchstoneError, read_two_port, s_to_y

CASES = Path(__file__).parent / "cases" / "budget"


def test_device_table_is_read():
    table = read_table(CASES / "m1.table", m1_spec(Process(), 20))
    assert table["gm"] == pytest.approx(1.6641829118e-02)
    assert table["nf"] == 20


def test_missing_device_table_fails_clearly(tmp_path):
    with pytest.raises(DeviceTableError, match="cannot read the device table .*m1.table"):
        read_table(tmp_path / "m1.table")


def test_garbled_device_table_names_its_line():
    with pytest.raises(DeviceTableError, match=r"garbled.table:12: cannot read 'cgg = 3.56e-14 fF'"):
        read_table(CASES / "garbled.table")


def test_truncated_device_table_names_what_it_lacks(tmp_path):
    path = tmp_path / "m1.table"
    path.write_text("\n".join((CASES / "m1.table").read_text().splitlines()[:10]) + "\n")
    with pytest.raises(DeviceTableError, match="lacks .*cgg"):
        read_table(path)


def test_device_table_at_the_wrong_current_is_refused():
    spec = m1_spec(Process(), 20)
    wrong = type(spec)(**{**spec.__dict__, "current": 1.2e-3})
    with pytest.raises(DeviceTableError, match="not the 0.0012 A"):
        read_table(CASES / "m1.table", wrong)


def test_touchstone_is_read():
    frequency, s, reference = read_two_port(CASES / "m1.s2p")
    assert frequency.tolist() == [2.44e9]
    assert reference == 50.0
    assert s[0, 0, 0] == pytest.approx(0.9664681 - 0.2346892j)
    assert s[0, 1, 0] == pytest.approx(-1.517716 + 0.3347217j)
    assert s[0, 0, 1] == pytest.approx(0.01021293 + 0.06078151j)


def test_series_resistor_converts_to_its_admittance():
    resistance, reference = 30.0, 50.0
    s11 = resistance / (resistance + 2 * reference)
    s21 = 2 * reference / (resistance + 2 * reference)
    y = s_to_y(np.array([[[s11, s21], [s21, s11]]]), reference)[0]
    assert y == pytest.approx(np.array([[1, -1], [-1, 1]]) / resistance)


def test_missing_touchstone_fails_clearly(tmp_path):
    with pytest.raises(TouchstoneError, match="no such Touchstone file"):
        read_two_port(tmp_path / "m1.s2p")


def test_garbled_touchstone_names_its_line():
    with pytest.raises(TouchstoneError, match="garbled.s2p:6: not a number"):
        read_two_port(CASES / "garbled.s2p")


@pytest.mark.parametrize("content, message", [
    ("", "no option line"),
    ("# Hz S RI R 50\n", "no data rows"),
    ("2.44e9 1 0 0 0 0 0 1 0\n", "data before the option line"),
    ("# Hz Y RI R 50\n2.44e9 1 0 0 0 0 0 1 0\n", "Y parameters, not S"),
    ("# Hz S RI R 50\n2.44e9 1 0 0 0 0 0 1\n", "8 columns where a two-port row has 9"),
    ("# Hz S RI R 50\n2.44e9 1 0 0 0 0 0 1 nan\n", "not finite"),
])
def test_malformed_touchstone_is_refused(tmp_path, content, message):
    path = tmp_path / "bad.s2p"
    path.write_text(content)
    with pytest.raises(TouchstoneError, match=message):
        read_two_port(path)


def test_table_that_disagrees_with_its_two_port_is_refused():
    device = Device(m1_spec(Process(), 20), read_table(CASES / "m1.table"))
    check_two_port(device, CASES / "m1.s2p", 2.44e9)
    with pytest.raises(BudgetError, match="misses the .sp result"):
        check_two_port(device, CASES / "m2.s2p", 2.44e9)


def fake_bench(monkeypatch, table, two_port):
    """Stands in for ngspice: each device run leaves the given files, or none."""
    def run(deck_text, folder, name):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        if table:
            shutil.copyfile(CASES / table, folder / f"{name}.table")
        if two_port:
            shutil.copyfile(CASES / two_port, folder / f"{name}.s2p")
        return ""
    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(sizing, "m1_fingers", lambda process, header, folder: (20, 11.9))


@pytest.mark.parametrize("table, two_port, message", [
    (None, "m1.s2p", "cannot read the device table"),
    ("garbled.table", "m1.s2p", "cannot read 'cgg = 3.56e-14 fF'"),
    ("m1.table", None, "no such Touchstone file"),
    ("m1.table", "garbled.s2p", "not a number"),
])
def test_bad_bench_output_fails_and_writes_no_sizes(monkeypatch, tmp_path, capsys, table, two_port, message):
    fake_bench(monkeypatch, table, two_port)
    fresh = tmp_path / "fresh.spice"
    kept = tmp_path / "kept.spice"
    kept.write_text("* the file from before\n")

    assert cli.main(["--out", str(fresh), "--work", str(tmp_path / "work")]) == 1
    assert cli.main(["--out", str(kept), "--work", str(tmp_path / "work")]) == 1
    assert message in capsys.readouterr().err
    assert not fresh.exists()
    assert kept.read_text() == "* the file from before\n"
    assert not list(tmp_path.glob("*.tmp"))
