import importlib.util
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from budget import spice
from model import decks, fit, results

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "model"
_spec = importlib.util.spec_from_file_location("amplifier", CASES / "amplifier.py")
amplifier = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(amplifier)


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    assert shutil.which("openvaf"), "openvaf is not on the PATH, and the model cannot be compiled"
    path = tmp_path_factory.mktemp("osdi") / "lna.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "lna.va"), "-o", str(path)], check=True, capture_output=True,
                   timeout=120)
    return path


def simulate(deck, folder, name, osdi):
    spice.run(deck, folder, name, 300, ["set num_threads=1", f"osdi {osdi}"])


@pytest.mark.parametrize("temperature_c", [-40.0, 27.0, 85.0])
def test_the_compiled_model_answers_as_its_equations(osdi, tmp_path, temperature_c):
    application = amplifier.APPLICATION._replace(temperature_c=temperature_c)
    simulate(decks.model_small_signal(amplifier.PARAMETERS, application), tmp_path, "small_signal", osdi)
    read = results.read_small_signal(tmp_path, application)
    answer = fit.response(amplifier.PARAMETERS, application, read.freq)
    assert np.allclose(20 * np.log10(np.abs(read.s21 / answer.s21)), 0, atol=1e-3)
    assert np.allclose(read.s11, answer.s11, atol=1e-4)
    assert np.allclose(read.y_out, fit.output_admittance(amplifier.PARAMETERS, read.freq), rtol=1e-4)
    expected = fit.noise_figure_db(amplifier.PARAMETERS, application, read.freq)
    assert np.allclose(read.nf_db, expected, atol=0.01)


def test_the_compiled_model_compresses_as_its_cubic_term(osdi, tmp_path):
    # at -20 dBm the cubic term takes about 0.5 dB, so a doubled or reversed term is plain
    simulate(decks.model_tone(amplifier.PARAMETERS, amplifier.APPLICATION), tmp_path, "tone", osdi)
    emf, gain = results.read_tone(tmp_path / "tone.dat")
    _, expected = amplifier.tone_gains()
    compression = 20 * np.log10(gain[1:] / gain[0])
    assert compression[-1] == pytest.approx(20 * math.log10(expected[-1] / expected[0]), abs=0.02)
    assert compression == pytest.approx(20 * np.log10(expected[1:] / expected[0]), abs=0.02)
    assert compression[-1] < -0.3


def test_the_compiled_model_gives_the_closed_form_iip3(osdi, tmp_path):
    simulate(decks.model_two_tone(amplifier.PARAMETERS, amplifier.APPLICATION), tmp_path, "two_tone", osdi)
    measured = results.read_two_tone(tmp_path / "two_tone.dat", amplifier.APPLICATION)
    assert measured == pytest.approx(amplifier.iip3_dbm(), abs=0.2)


def test_a_missing_or_garbled_two_tone_record_fails(osdi, tmp_path):
    with pytest.raises(Exception, match="no such table"):
        results.read_two_tone(tmp_path / "two_tone.dat", amplifier.APPLICATION)
    (tmp_path / "two_tone.dat").write_text(" time v(rfout)\n0 0\n1e-9 nan\n")
    with pytest.raises(Exception, match="not finite"):
        results.read_two_tone(tmp_path / "two_tone.dat", amplifier.APPLICATION)


@pytest.mark.parametrize("temperature_c", [-40.0, 85.0])
def test_the_compiled_model_in_low_gain_answers_as_its_network(osdi, tmp_path, temperature_c):
    # the high-gain parameters on the card must change nothing in low gain
    application = amplifier.APPLICATION._replace(temperature_c=temperature_c)
    card = amplifier.LOW_PARAMETERS.model_card()
    deck = decks.model_low_gain(amplifier.LOW_PARAMETERS, application)
    simulate(deck.replace(card, card + " gm=0.05 e_n=1e-9 i_n=1e-10"), tmp_path, "low_gain", osdi)
    read = results.read_small_signal(tmp_path, application)
    answer = fit.low_response(amplifier.LOW_PARAMETERS, application, read.freq)
    assert np.allclose(20 * np.log10(np.abs(read.s21 / answer.s21)), 0, atol=1e-3)
    assert np.allclose(read.s11, answer.s11, atol=1e-4)
    two_port = results.read_two_port(tmp_path, application)
    for got, want in zip((two_port.y11, two_port.y12, two_port.y22),
                         fit.low_admittance(amplifier.LOW_PARAMETERS, read.freq)):
        assert np.allclose(got, want, rtol=1e-4)
    (tmp_path / "expected").mkdir()
    _, expected = amplifier.write_low_gain(tmp_path / "expected", amplifier.LOW_PARAMETERS, application)
    assert np.allclose(read.nf_db, expected, atol=0.01)


def test_the_bypass_parameters_leave_high_gain_alone(osdi, tmp_path):
    card = amplifier.PARAMETERS.model_card()
    deck = decks.model_small_signal(amplifier.PARAMETERS, amplifier.APPLICATION)
    simulate(deck.replace(card, card + " r_bypass=10 c_bypass=5e-12"), tmp_path, "small_signal", osdi)
    read = results.read_small_signal(tmp_path, amplifier.APPLICATION)
    answer = fit.response(amplifier.PARAMETERS, amplifier.APPLICATION, read.freq)
    assert np.allclose(20 * np.log10(np.abs(read.s21 / answer.s21)), 0, atol=1e-3)
    assert np.allclose(read.nf_db, fit.noise_figure_db(amplifier.PARAMETERS, amplifier.APPLICATION, read.freq),
                       atol=0.01)
