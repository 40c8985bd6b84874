from pathlib import Path

import pytest

from budget import BudgetError, compare
from budget.process import typical_header

CASES = Path(__file__).parent / "cases" / "budget"
ROOT = Path(__file__).parent.parent


def test_deck_holds_the_application_circuit():
    deck = compare.deck(Path("/h/header.spice"), Path("/n/netlist.spice"), Path("/p/circuits/lna.spice"), 27.0, 2.44e9)
    lines = deck.splitlines()
    assert lines[1:4] == [".include /h/header.spice", ".include /n/netlist.spice", ".include /p/circuits/lna.spice"]
    assert "rsrc src lgin 50 dtemp=-10.15" in lines
    assert "xlg lgin rfin inductor l={l_g} q=40" in lines
    assert "ren en vdd 1k" in lines and "vdd vdd 0 {vdd}" in lines
    assert "rload rfout 0 50 noisy=0" in lines
    assert "noise v(rfout) vsrc lin 1 2.44e+09 2.44e+09 1" in lines
    assert "set num_threads=1" in lines
    assert "klu" not in deck.lower()


def test_source_is_held_at_290_kelvin_at_every_temperature():
    assert "dtemp=56.85" in compare.deck(Path("h"), Path("n"), Path("t"), -40.0, 2.44e9)
    assert "dtemp=-68.15" in compare.deck(Path("h"), Path("n"), Path("t"), 85.0, 2.44e9)


def test_noise_result_gives_the_schematic_figure():
    values = compare.read_noise(CASES / "noise.out")
    assert values["inoise_spectrum"] == 1.1821938417e-09
    assert compare.source_temperature(values, 50.0) == pytest.approx(290.0, abs=0.5)

    # F = inoise^2 / (4 k 290 K 50 ohm) = 1.7453
    assert compare.noise_figure(values["inoise_spectrum"], 50.0) == pytest.approx(2.4187, abs=1e-4)


def test_source_at_the_wrong_temperature_is_seen():
    values = compare.read_noise(CASES / "noise.out")
    values["onoise_rsrc"] *= (317.0 / 290.0) ** 0.5
    assert compare.source_temperature(values, 50.0) == pytest.approx(317.0, abs=0.5)


def test_missing_noise_result_fails(tmp_path):
    with pytest.raises(BudgetError, match="printed no noise result"):
        compare.read_noise(tmp_path / "noise.out")


@pytest.mark.parametrize("content, message", [
    ("inoise_spectrum = 1.2e-09\nonoise_spectrum = 3.4e-09\n", "lacks onoise_rsrc"),
    ("inoise_spectrum = 1.2e-09\nonoise_spectrum = x\nonoise_rsrc = 2.5e-09\n", "cannot read"),
    ("inoise_spectrum = nan\nonoise_spectrum = 3.4e-09\nonoise_rsrc = 2.5e-09\n", "not finite"),
])
def test_garbled_noise_result_fails(tmp_path, content, message):
    path = tmp_path / "noise.out"
    path.write_text(content)
    with pytest.raises(BudgetError, match=message):
        compare.read_noise(path)


def test_netlist_sizes_are_found_through_includes(tmp_path):
    (tmp_path / "core").mkdir()
    (tmp_path / "core" / "sizes.spice").write_text(".param l_g=8.4n m1_ng=20\n.param c_b=1.2p\n")
    (tmp_path / "core" / "core.spice").write_text(".include sizes.spice\n.subckt core a\n.ends core\n")
    (tmp_path / "netlist.spice").write_text(f".include {tmp_path / 'core' / 'core.spice'}\n.param r_d = 300\n")
    assert compare.netlist_sizes(tmp_path / "netlist.spice") == {
        "l_g": pytest.approx(8.4e-9), "m1_ng": 20.0, "c_b": pytest.approx(1.2e-12), "r_d": 300.0}


def test_comparison_outside_the_sign_off_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert compare.main() == 1
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set" in capsys.readouterr().err


def test_comparison_fails_when_ngspice_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(typical_header())
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert compare.main() == 1
    assert "ngspice failed" in capsys.readouterr().err


def test_noise_below_the_source_fails_cleanly():
    with pytest.raises(BudgetError, match="schematic NF"):
        compare.noise_figure(0.5e-9, 50.0)
