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
from model.__main__ import figures

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "model"
_spec = importlib.util.spec_from_file_location("amplifier", CASES / "amplifier.py")
amplifier = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(amplifier)


@pytest.fixture
def synthetic(tmp_path):
    amplifier.write_small_signal(tmp_path)
    return tmp_path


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
    assert results.read_sizes(ROOT / "circuits" / "sizes.spice", ("l_g",))["l_g"] == pytest.approx(9.52e-9)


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
