from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, rf, wave

CASES = Path(__file__).parent / "cases" / "measure"
BOLTZMANN = 1.380649e-23


def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], complex)


def test_rollett_known_answers():
    k, delta = rf.rollett(two_port(0.5, 0.05, 3.0, 0.4))
    assert k[0] == pytest.approx(0.5925 / 0.3)
    assert delta[0] == pytest.approx(0.05)

    # the same magnitudes with S11 and S22 turned by 90 degrees change the sign inside delta
    k, delta = rf.rollett(two_port(0.5j, 0.05, 3.0, 0.4j))
    assert k[0] == pytest.approx(0.7125 / 0.3)
    assert delta[0] == pytest.approx(0.35)


def test_rollett_of_a_unilateral_point_is_infinite():
    k, _ = rf.rollett(two_port(0.2, 0.0, 4.0, 0.3))
    assert np.isinf(k[0])


def test_rollett_refuses_other_shapes():
    with pytest.raises(MeasureError, match="not two-port"):
        rf.rollett(np.zeros((4, 3, 3)))


def test_in_band_keeps_the_band_with_edges_within_a_kilohertz():
    freq = np.arange(2.35e9, 2.53e9 + 1, 5e6)
    freq[freq.size // 2] += 500
    band, values = rf.in_band(freq, freq / 1e9, 2.40e9 + 800, 2.48e9 - 800, 5e6)
    assert band[0] == pytest.approx(2.40e9) and band[-1] == pytest.approx(2.48e9)
    assert band.size == 17 and values == pytest.approx(band / 1e9)


@pytest.mark.parametrize("start, stop, reason", [
    (2.40e9 + 2e3, 2.48e9, "starts at 2.400002 GHz"),
    (2.40e9, 2.48e9 - 2e3, "ends at 2.479998 GHz"),
])
def test_in_band_needs_both_edges(start, stop, reason):
    freq = np.linspace(start, stop, 17)
    with pytest.raises(MeasureError, match=reason):
        rf.in_band(freq, np.ones(freq.size), 2.40e9, 2.48e9, 5e6)


def test_in_band_refuses_a_gap():
    freq = np.delete(np.linspace(2.40e9, 2.48e9, 17), 8)
    with pytest.raises(MeasureError, match="10 MHz"):
        rf.in_band(freq, np.ones(freq.size), 2.40e9, 2.48e9, 5e6)


def test_in_band_refuses_a_sweep_outside_the_band():
    freq = np.linspace(1e9, 2e9, 11)
    with pytest.raises(MeasureError, match="no point"):
        rf.in_band(freq, np.ones(freq.size), 2.40e9, 2.48e9, 5e6)


def sharp_s11_db(freq):
    peak, width = 2.44e9, 1e6
    return -25 + 15 / (1 + ((freq - peak) / width) ** 2)


def test_a_log_sweep_cannot_stand_in_for_the_band_sweep():
    log_sweep = 1e8 * 10 ** (np.arange(416) / 200)
    assert np.abs(log_sweep - 2.44e9).min() > 10e6
    assert sharp_s11_db(log_sweep).max() < -24
    with pytest.raises(MeasureError, match="starts at"):
        rf.in_band(log_sweep, sharp_s11_db(log_sweep), 2.40e9, 2.48e9, 5e6)

    # even with the band edges added, the log sweep's gaps are refused
    edged = np.union1d(log_sweep, [2.40e9, 2.48e9])
    with pytest.raises(MeasureError, match="wider than the 5 MHz step"):
        rf.in_band(edged, sharp_s11_db(edged), 2.40e9, 2.48e9, 5e6)

    band_sweep = np.linspace(2.40e9, 2.48e9, 17)
    _, values = rf.in_band(band_sweep, sharp_s11_db(band_sweep), 2.40e9, 2.48e9, 5e6)
    assert values.max() == pytest.approx(-10.0)


def test_at_picks_the_grid_point():
    freq = np.array([2.40e9, 2.44e9 + 900, 2.48e9])
    assert rf.at(freq, np.array([1.0, 2.0, 3.0]), 2.44e9) == 2.0
    with pytest.raises(MeasureError, match="within 1 kHz"):
        rf.at(freq, np.array([1.0, 2.0, 3.0]), 2.44e9 - 200)


def test_at_refuses_mismatched_or_unsorted_sweeps():
    with pytest.raises(MeasureError, match="values for"):
        rf.at(np.array([1e9, 2e9]), np.array([1.0]), 1e9)
    with pytest.raises(MeasureError, match="does not increase"):
        rf.at(np.array([2e9, 1e9]), np.array([1.0, 2.0]), 1e9)


def test_noise_figure_of_a_noiseless_amplifier_is_zero():
    inoise = np.sqrt(4 * BOLTZMANN * 290 * 50)
    assert rf.noise_figure_db(inoise) == pytest.approx(0.0, abs=1e-6)
    assert rf.noise_figure_db(np.sqrt(2) * inoise) == pytest.approx(3.0103, abs=1e-4)
    assert rf.noise_figure_db(np.sqrt(4 * BOLTZMANN * 290 * 200), source_ohm=200) == pytest.approx(0.0, abs=1e-6)


def test_noise_figure_of_a_matched_attenuator_is_its_loss():
    table = wave.read_table(CASES / "attenuator_noise.dat")
    assert rf.noise_figure_db(table["inoise_spectrum"]) == pytest.approx(np.full(5, 3.0), abs=0.02)


def test_noise_figure_refuses_a_source_colder_than_t0():
    with pytest.raises(MeasureError, match="below 1"):
        rf.noise_figure_db(np.sqrt(4 * BOLTZMANN * 250 * 50))


@pytest.mark.parametrize("inoise", [-1e-9, np.nan, 1e-9 + 1e-12j])
def test_noise_figure_refuses_an_impossible_density(inoise):
    with pytest.raises(MeasureError, match="non-negative"):
        rf.noise_figure_db(np.array([1.3e-9, inoise]))
