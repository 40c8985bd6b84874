import math

import pytest

from budget import BudgetError
from budget.solver import Network, noise_factor

BOLTZMANN = 1.380649e-23
T0 = 290.0


def pi_pad(loss_db, ohm=50.0):
    ratio = 10 ** (loss_db / 20)
    shunt = ohm * (ratio + 1) / (ratio - 1)
    series = ohm * (ratio ** 2 - 1) / (2 * ratio)
    return shunt, series


def attenuator(loss_db, pad_kelvin):
    shunt, series = pi_pad(loss_db)
    net = Network(2.44e9)
    kt4 = 4 * BOLTZMANN * pad_kelvin
    net.resistor("in", "0", 50.0, 4 * BOLTZMANN * T0, "source", "rsrc")
    net.resistor("in", "0", shunt, kt4, "pad", "shunt_in")
    net.resistor("in", "out", series, kt4, "pad", "series")
    net.resistor("out", "0", shunt, kt4, "pad", "shunt_out")
    net.resistor("out", "0", 50.0)
    return net


def test_matched_attenuator_shows_its_loss_as_noise_figure():
    factor, shares = noise_factor(attenuator(6.0, T0), "out", "rsrc")
    assert 10 * math.log10(factor) == pytest.approx(6.0, abs=0.05)
    assert shares["rsrc"] == 1.0


def test_attenuator_at_twice_the_reference_temperature_doubles_its_excess_noise():
    factor, _ = noise_factor(attenuator(6.0, 2 * T0), "out", "rsrc")
    loss = 10 ** 0.6
    assert factor == pytest.approx(1 + 2 * (loss - 1), rel=1e-9)


def test_pad_is_matched_both_ways():
    shunt, series = pi_pad(6.0)
    net = Network(1e6)
    net.resistor("in", "0", shunt)
    net.resistor("in", "out", series)
    net.resistor("out", "0", shunt)
    net.resistor("out", "0", 50.0)
    assert net.impedance("in") == pytest.approx(50.0, rel=1e-9)
    assert abs(net.voltage("out", {"in": 1 / 50.0}) / net.voltage("in", {"in": 1 / 50.0})) == pytest.approx(
        10 ** (-6 / 20), rel=1e-9)


def common_source(gm, gamma, load):
    net = Network(1e6)
    net.resistor("gate", "0", 50.0, 4 * BOLTZMANN * T0, "source", "rsrc")
    net.transconductance("drain", "0", "gate", "0", gm)
    net.resistor("drain", "0", load)
    net.noise_current("channel", "device", {"drain": -1, "0": 1}, 4 * BOLTZMANN * T0 * gamma * gm)
    return net


def test_common_source_gain_is_inverting():
    net = common_source(0.02, 1.0, 500.0)
    assert net.voltage("drain", {"gate": 1 / 50.0}) / net.voltage("gate", {"gate": 1 / 50.0}) == pytest.approx(-10.0)


def test_common_source_noise_factor_is_one_plus_gamma_over_gm_rs():
    factor, shares = noise_factor(common_source(0.02, 0.8, 500.0), "drain", "rsrc")
    assert factor == pytest.approx(1 + 0.8 / (0.02 * 50.0), rel=1e-9)
    assert shares["channel"] == pytest.approx(0.8, rel=1e-9)


def test_inductor_and_capacitor_resonate():
    net = Network(2.44e9)
    omega = 2 * math.pi * 2.44e9
    net.inductor("a", "0", 10e-9)
    net.capacitor("a", "0", 1 / (omega ** 2 * 10e-9))
    net.resistor("a", "0", 1e3)
    assert net.impedance("a") == pytest.approx(1e3, rel=1e-6)


def test_correlated_source_adds_in_amplitude():
    net = Network(1e6)
    net.resistor("a", "0", 100.0)
    net.resistor("a", "b", 1e-6)
    net.noise_current("in phase", "pair", {"a": 1, "b": 1}, 1e-20)
    net.noise_current("opposed", "pair", {"a": 1, "b": -1}, 1e-20)
    net.noise_current("quadrature", "pair", {"a": 1, "b": 1j}, 1e-20)
    in_phase, opposed, quadrature = net.output_noise("a")
    assert in_phase == pytest.approx(4e4 * 1e-20, rel=1e-6, abs=0)
    assert opposed < 1e-12 * in_phase
    assert quadrature == pytest.approx(2e4 * 1e-20, rel=1e-6, abs=0)


def test_floating_node_is_refused():
    net = Network(1e6)
    net.resistor("a", "0", 50.0)
    net.noise_current("n", "t", {"b": 1}, 1.0)
    with pytest.raises(BudgetError, match="singular"):
        net.output_noise("a")


def test_missing_reference_source_is_refused():
    net = common_source(0.02, 1.0, 500.0)
    with pytest.raises(BudgetError, match="no noise source named rload"):
        noise_factor(net, "drain", "rload")
