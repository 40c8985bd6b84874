import math

import pytest

from budget import BudgetError
from budget.closed_form import Inputs, four_terms

OMEGA = 2 * math.pi * 2.44e9


def hand_case(**changes):
    """A matched input at resonance, worked by hand below.

    omega_t = 5 omega and omega_t Ls = Rs = 50 ohm give A = (50 + 50)^2 / 50 = 200 ohm and
    B = (1 / (1 + 50 / 50))^2 = 0.25, since the loop reactance is zero. Then
    Lg and gate: (2 + 0.5) / 50 = 0.05,
    M1: (1 / 5)^2 * 0.05 S * 200 * 0.25 = 0.1,
    M3: omega^2 L12 Cgs3 = 0.5 and omega_t L12 = 1 kohm, so 4 * 0.02 S * 0.25 * 200 / (0.02 S * 1 kohm)^2 = 0.01.
    """
    omega_t = 5 * OMEGA
    gm1 = 40e-3
    cgs1 = gm1 / omega_t
    l_s = 50 / omega_t
    l_12 = 1e3 / omega_t
    values = dict(omega=OMEGA, source_ohm=50.0, lg_loss_ohm=2.0, gate_ohm=0.5, gm1=gm1, cgs1=cgs1,
                  gamma_gd01=0.05, l_s=l_s, l_g=1 / (OMEGA ** 2 * cgs1) - l_s, gm3=20e-3, gamma_gd03=0.02,
                  l_12=l_12, cgs3=0.5 / (OMEGA ** 2 * l_12))
    values.update(changes)
    return Inputs(**values)


def test_four_terms_of_the_hand_case():
    terms = four_terms(hand_case())
    assert terms == pytest.approx({"Lg loss and M1 gate": 0.05, "M1 channel": 0.1, "M3 channel": 0.01}, rel=1e-9)
    assert 10 * math.log10(1 + sum(terms.values())) == pytest.approx(10 * math.log10(1.16), abs=1e-9)


def test_four_terms_follow_gm_and_a_detuned_loop():
    # doubling gm1 at the same Cgs1 doubles omega_t: M1 falls to a quarter of (1 / 10)^2 * 0.05 * A * B
    doubled = four_terms(hand_case(gm1=80e-3))
    a = (50 + 100) ** 2 / 50
    assert doubled["M1 channel"] == pytest.approx((1 / 10) ** 2 * 0.05 * a * (1 / 3) ** 2, rel=1e-9)

    # a series DC block of 1 / (50 omega) adds -50 ohm to the loop
    blocked = four_terms(hand_case(c_in=1 / (50 * OMEGA)))
    a = (100 ** 2 + 50 ** 2) / 50
    assert blocked["M1 channel"] == pytest.approx(0.04 * 0.05 * a * abs(1 / (1 + 50 / (50 - 50j))) ** 2, rel=1e-9)


@pytest.mark.parametrize("changes", [dict(gm1=0.0), dict(l_12=-1e-9), dict(gamma_gd01=math.nan), dict(c_in=0.0)])
def test_four_terms_refuse_bad_inputs(changes):
    with pytest.raises(BudgetError):
        four_terms(hand_case(**changes))
