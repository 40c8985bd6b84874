import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from model import ModelError, fit, results
from test_measure_post import write_table
from model.__main__ import LOW_START, figures, low_figures

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "model"
_spec = importlib.util.spec_from_file_location("amplifier", CASES / "amplifier.py")
amplifier = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(amplifier)


@pytest.fixture
def synthetic(tmp_path):
    amplifier.write_small_signal(tmp_path)
    return tmp_path


@pytest.fixture
def low_gain(tmp_path):
    amplifier.write_low_gain(tmp_path)
    return tmp_path


def drawn_start():
    return fit.LowParameters(**LOW_START, l_tank=9.78e-9, c_a=amplifier.LOW_PARAMETERS.c_a, c_b=717e-15)


# synthetic amplifier
def test_a_synthetic_amplifier_is_fitted_back(synthetic):
    read = results.read_small_signal(synthetic, amplifier.APPLICATION)
    fitted = fit.fit(read.fit_input(), amplifier.APPLICATION, amplifier.PARAMETERS.c_a)
    for name, expected in zip(fit.Parameters._fields, amplifier.PARAMETERS._replace(k3=0.0)):
        got = getattr(fitted, name)
        assert got == pytest.approx(expected, rel=1e-3, abs=1e-30), name


def test_the_fitted_gain_and_noise_figure_follow_the_amplifier(synthetic):
    read = results.read_small_signal(synthetic, amplifier.APPLICATION)
    fitted = fit.fit(read.fit_input(), amplifier.APPLICATION, amplifier.PARAMETERS.c_a)
    answer = fit.response(fitted, amplifier.APPLICATION, read.freq)
    assert np.allclose(answer.s21, read.s21, rtol=1e-4)
    assert np.allclose(fit.noise_figure_db(fitted, amplifier.APPLICATION, read.freq), read.nf_db, atol=1e-3)


def test_noise_figure_of_a_source_sized_input_noise_is_3_db():
    # e_n equal to the 50 ohm source at 290 K and a lossless Lg double the noise
    application = fit.Application(l_g=10e-9, q_g=1e12)
    quiet = amplifier.PARAMETERS._replace(e_n=math.sqrt(4 * fit.BOLTZMANN * 290 * 50), i_n=0.0)
    assert fit.noise_figure_db(quiet, application, [2.44e9])[0] == pytest.approx(10 * math.log10(2), abs=1e-4)


def test_the_reader_gives_the_noise_figure_of_the_amplifier(synthetic):
    read = results.read_small_signal(synthetic, amplifier.APPLICATION)
    expected = fit.noise_figure_db(amplifier.PARAMETERS, amplifier.APPLICATION, read.freq)
    assert np.allclose(read.nf_db, expected, atol=1e-6)
    assert 1.5 < results.at_tone(read.freq, read.nf_db) < 2.5


def test_an_input_that_is_not_a_series_resonance_is_refused():
    freq = amplifier.grid()
    with pytest.raises(ModelError, match="not a series R, L and C"):
        fit.fit_input(freq, np.full(freq.size, 50 + 100j))


def test_an_input_a_little_more_capacitive_than_a_series_c_holds_l_in_at_zero():
    freq = amplifier.grid()
    w = 2 * np.pi * freq
    r_in, l_in, c_in = fit.fit_input(freq, 45 - 1j * w * 0.05e-9 + 1 / (1j * w * 450e-15))
    assert r_in == pytest.approx(45) and l_in == 0.0
    assert c_in == pytest.approx(450e-15, rel=0.05)


def test_a_gain_without_a_band_pass_shape_is_refused():
    freq = amplifier.grid()
    with pytest.raises(ModelError, match="no band-pass shape"):
        fit.fit_forward(freq, 1e-2 * freq / freq[0])


# cubic term
def test_the_cubic_term_is_fitted_back():
    emf, gain = amplifier.tone_gains()
    control = fit.response(amplifier.PARAMETERS, amplifier.APPLICATION, [2.44e9]).control[0]
    assert fit.fit_cubic(emf, 3.0 * gain, control) == pytest.approx(amplifier.PARAMETERS.k3, rel=1e-9)


@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_a_scaled_or_reversed_cubic_term_is_told_apart(factor):
    parameters = amplifier.PARAMETERS._replace(k3=factor * amplifier.PARAMETERS.k3)
    emf, gain = amplifier.tone_gains(parameters)
    control = fit.response(parameters, amplifier.APPLICATION, [2.44e9]).control[0]
    assert fit.fit_cubic(emf, gain, control) == pytest.approx(factor * amplifier.PARAMETERS.k3, rel=1e-9)


def test_the_cubic_fit_needs_the_smallest_step_first_and_two_amplitudes():
    emf, gain = amplifier.tone_gains()
    with pytest.raises(ModelError, match="smallest"):
        fit.fit_cubic(emf[::-1], gain[::-1], 1.0)
    with pytest.raises(ModelError, match="one amplitude"):
        fit.fit_cubic(np.full(3, emf[0]), np.full(3, gain[0]), 1.0)
    with pytest.raises(ModelError, match="positive"):
        fit.fit_cubic(emf, -gain, 1.0)


def test_the_closed_form_iip3_lies_96_db_over_the_compression_point():
    # for a pure cubic, P1dB is 9.64 dB under IIP3
    parameters = amplifier.PARAMETERS
    control = abs(fit.response(parameters, amplifier.APPLICATION, [2.44e9]).control[0])
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) / (0.75 * parameters.k3))
    p1db = 10 * math.log10((amplitude / control) ** 2 / 400 / 1e-3)
    assert amplifier.iip3_dbm() - p1db == pytest.approx(9.64, abs=0.01)


# figures
def test_the_errors_are_the_model_less_the_transistors(synthetic):
    transistors = results.read_small_signal(synthetic, amplifier.APPLICATION)
    louder = transistors._replace(s21=transistors.s21 * 10 ** (0.5 / 20), nf_db=transistors.nf_db - 0.2)
    printed = figures(transistors, louder, amplifier.PARAMETERS, -8.0)
    assert printed["s21_error_db"] == pytest.approx(0.5, abs=1e-9)
    assert printed["nf_error_db"] == pytest.approx(-0.2, abs=1e-9)
    printed = figures(louder, transistors, amplifier.PARAMETERS, -8.0)
    assert printed["s21_error_db"] == pytest.approx(-0.5, abs=1e-9)
    assert printed["nf_error_db"] == pytest.approx(0.2, abs=1e-9)
    assert printed["gm_ms"] == pytest.approx(20.5)
    assert printed["c_in_ff"] == pytest.approx(420)


def test_the_model_card_reads_back():
    card = amplifier.PARAMETERS.model_card()
    assert fit.Parameters.from_card(card) == pytest.approx(amplifier.PARAMETERS, rel=1e-7)
    with pytest.raises(ModelError, match="lacks k3"):
        fit.Parameters.from_card(card.replace(" k3=8", ""))
    with pytest.raises(ModelError, match="cannot read"):
        fit.Parameters.from_card(card.replace("gm=0.0205", "gm=0.0205x"))


# low gain
def test_the_two_port_reader_gives_the_admittance_of_the_network(low_gain):
    read = results.read_two_port(low_gain, amplifier.APPLICATION)
    expected = fit.low_admittance(amplifier.LOW_PARAMETERS, read.freq)
    for got, want in zip((read.y11, read.y12, read.y22), expected):
        assert np.allclose(got, want, rtol=1e-6)


def test_the_low_gain_response_is_that_of_the_network(low_gain):
    read = results.read_small_signal(low_gain, amplifier.APPLICATION)
    answer = fit.low_response(amplifier.LOW_PARAMETERS, amplifier.APPLICATION, read.freq)
    assert np.allclose(answer.s21, read.s21, rtol=1e-6)
    assert np.allclose(answer.s11, read.s11, atol=1e-6)
    assert -4.6 < results.db(results.at_tone(read.freq, answer.s21)) < -3.6


def test_a_synthetic_low_gain_network_is_fitted_back_from_the_drawn_start(low_gain):
    fitted = fit.fit_low(results.read_two_port(low_gain, amplifier.APPLICATION), drawn_start())
    for name, expected in zip(fit.LowParameters._fields, amplifier.LOW_PARAMETERS):
        assert getattr(fitted, name) == pytest.approx(expected, rel=1e-4, abs=1e-30), name


@pytest.mark.parametrize("name, factor", [("c_bypass", 2.0), ("r_bypass", 0.5), ("l_tank", 1.2)])
def test_a_changed_element_is_fitted_back(tmp_path, name, factor):
    parameters = amplifier.LOW_PARAMETERS._replace(**{name: factor * getattr(amplifier.LOW_PARAMETERS, name)})
    amplifier.write_low_gain(tmp_path, parameters)
    fitted = fit.fit_low(results.read_two_port(tmp_path, amplifier.APPLICATION), drawn_start())
    assert getattr(fitted, name) == pytest.approx(getattr(parameters, name), rel=1e-4)


def test_a_lossless_input_branch_stays_above_the_floor(tmp_path):
    parameters = amplifier.LOW_PARAMETERS._replace(r_in=1e-3)
    amplifier.write_low_gain(tmp_path, parameters)
    read = results.read_small_signal(tmp_path, amplifier.APPLICATION)
    fitted = fit.fit_low(results.read_two_port(tmp_path, amplifier.APPLICATION), drawn_start())
    assert 0.1 <= fitted.r_in < 0.2
    s21 = fit.low_response(fitted, amplifier.APPLICATION, read.freq).s21
    assert results.db(results.at_tone(read.freq, s21)) == pytest.approx(results.db(results.at_tone(read.freq, read.s21)),
                                                                         abs=0.05)


def test_a_two_port_that_is_not_the_bypass_is_refused(low_gain):
    read = results.read_two_port(low_gain, amplifier.APPLICATION)
    with pytest.raises(ModelError, match="does not fit the bypass"):
        fit.fit_low(read._replace(y12=-read.y12), drawn_start())
    with pytest.raises(ModelError, match="every element positive"):
        fit.fit_low(read, drawn_start()._replace(r_bypass=0.0))


def test_a_network_that_is_not_reciprocal_is_refused(low_gain):
    # the stack left on: RFIN drives RFOUT harder than RFOUT drives RFIN
    path = low_gain / "forward.dat"
    table = results.wave.read_table(path)
    table["v(rfout)"] = 3 * table["v(rfout)"]
    write_table(path, table)
    with pytest.raises(ModelError, match="not passive"):
        results.read_two_port(low_gain, amplifier.APPLICATION)


def test_a_reverse_run_without_the_input_side_fails(low_gain):
    path = low_gain / "reverse.dat"
    table = results.wave.read_table(path)
    write_table(path, {"frequency": table["frequency"], "v(rfout)": table["v(rfout)"]})
    with pytest.raises(MeasureError, match="no column 'v\\(rfin\\)'"):
        results.read_two_port(low_gain, amplifier.APPLICATION)
    path.unlink()
    with pytest.raises(MeasureError, match="no such table"):
        results.read_two_port(low_gain, amplifier.APPLICATION)


def test_the_low_gain_errors_are_the_model_less_the_transistors(low_gain):
    transistors = results.read_small_signal(low_gain, amplifier.APPLICATION)
    louder = transistors._replace(s21=transistors.s21 * 10 ** (0.5 / 20))
    printed = low_figures(transistors, louder, amplifier.LOW_PARAMETERS)
    assert printed["s21_low_error_db"] == pytest.approx(0.5, abs=1e-9)
    printed = low_figures(louder, transistors, amplifier.LOW_PARAMETERS)
    assert printed["s21_low_error_db"] == pytest.approx(-0.5, abs=1e-9)
    assert printed["s21_low_db"] - printed["s21_low_model_db"] == pytest.approx(0.5, abs=1e-9)
    assert printed["c_bypass_ff"] == pytest.approx(1320)
    assert printed["r_bypass_ohm"] == pytest.approx(88)


def test_the_low_gain_card_sets_the_mode():
    card = amplifier.LOW_PARAMETERS.model_card()
    assert card.startswith(".model lna_model_low lna gain=0 ")
    assert "c_bypass=1.32e-12" in card and "gm=" not in card


# missing or garbled results
def test_a_missing_result_fails(synthetic):
    (synthetic / "noise.dat").unlink()
    with pytest.raises(MeasureError, match="no such table"):
        results.read_small_signal(synthetic, amplifier.APPLICATION)


def test_a_garbled_result_fails(synthetic):
    path = synthetic / "forward.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        results.read_small_signal(synthetic, amplifier.APPLICATION)


def test_a_result_on_another_grid_fails(synthetic):
    path = synthetic / "reverse.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ModelError, match="frequency grid"):
        results.read_small_signal(synthetic, amplifier.APPLICATION)


def test_noise_that_the_source_makes_alone_fails(synthetic):
    path = synthetic / "noise.dat"
    rows = np.loadtxt(path, skiprows=1)
    rows[:, 1] = np.hypot(rows[:, 3], rows[:, 4])
    np.savetxt(path, rows, fmt="%.12e", header=path.read_text().splitlines()[0].strip(), comments=" ")
    with pytest.raises(ModelError, match="all the output noise"):
        results.read_small_signal(synthetic, amplifier.APPLICATION)


def test_a_real_column_where_the_ac_run_writes_a_complex_one_fails(synthetic):
    path = synthetic / "reverse.dat"
    rows = np.loadtxt(path, skiprows=1)
    np.savetxt(path, rows[:, :2], fmt="%.12e", header=" frequency v(rfout)", comments="")
    with pytest.raises(ModelError, match="is real"):
        results.read_small_signal(synthetic, amplifier.APPLICATION)


def test_the_temperature_comes_from_the_header():
    assert results.header_temperature("* slow_hot\n.lib a b\n.temp 85\n") == 85.0
    with pytest.raises(ModelError, match="no .temp"):
        results.header_temperature("* corner\n.lib a b\n")
    with pytest.raises(ModelError, match="cannot read"):
        results.header_temperature(".temp hot\n")


def test_the_sizes_must_be_there(tmp_path):
    path = tmp_path / "sizes.spice"
    path.write_text(".param l_g=10.1n c_a=bad\n")
    with pytest.raises(ModelError, match="c_a = bad"):
        results.read_sizes(path, ("l_g", "c_a"))
    path.write_text(".param l_g=10.1n\n")
    with pytest.raises(ModelError, match="sets no c_a"):
        results.read_sizes(path, ("l_g", "c_a"))
    assert results.read_sizes(ROOT / "circuits" / "sizes.spice", ("l_g",))["l_g"] == pytest.approx(9.41e-9)


# the bench
def _bench(environment, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "model"], cwd=cwd, env=environment, capture_output=True,
                          text=True, timeout=120)


def test_the_bench_fails_outside_the_sign_off():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = _bench(environment)
    assert result.returncode == 1 and result.stdout == ""
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set" in result.stderr


def test_the_bench_fails_when_a_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.lib /nonexistent/nokit/models.lib mos_tt\n.temp 27\n.param vdd=2.5\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "run"), SPICE_USERINIT_DIR=str(tmp_path))
    (tmp_path / "run").mkdir()
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    result = _bench(environment)
    assert result.returncode == 1 and result.stdout == ""
    assert "ngspice failed" in result.stderr


def test_a_tone_record_with_a_step_missing_fails(tmp_path):
    t = np.arange(0, 18e-9, 20e-12)
    envelope = np.where(t < 2e-9, 0.0, np.where(t < 10e-9, 0.01, 0.05))
    rfout = 3 * envelope * np.sin(2 * np.pi * 2.44e9 * t)
    path = tmp_path / "tone.dat"
    np.savetxt(path, np.column_stack((t, envelope, rfout)), fmt="%.10e", header=" time v(envelope) v(rfout)",
               comments="")
    with pytest.raises(ModelError, match="2 tone steps where the deck makes 3"):
        results.read_tone(path)
    with pytest.raises(MeasureError, match="no such table"):
        results.read_tone(tmp_path / "missing.dat")
