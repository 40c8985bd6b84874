import math
from dataclasses import dataclass

from budget import BudgetError


@dataclass(frozen=True)
class Inputs:
    omega: float
    source_ohm: float
    lg_loss_ohm: float
    gate_ohm: float
    gm1: float
    cgs1: float
    gamma_gd01: float
    l_s: float
    l_g: float
    gm3: float
    gamma_gd03: float
    l_12: float
    cgs3: float
    c_in: float = math.inf


def four_terms(given):
    """The terms of F - 1 in equation (2) of "Influence of Current Reuse LNA Circuit Parameters on its Noise Figure"
    (section 3): the Lg loss with the gate resistance, the channel of M1 and the channel of M3.

    The series DC block c_in adds its reactance to that of the input loop, since it sits in the same loop as Lg.
    """
    g = given
    values = [value for name, value in vars(g).items() if name != "c_in"]
    if not all(math.isfinite(value) for value in values) or min(values) < 0 or not g.c_in > 0:
        raise BudgetError("the closed-form noise factor needs finite, non-negative inputs and a positive c_in")
    if min(g.omega, g.source_ohm, g.gm1, g.cgs1, g.gm3, g.l_12) <= 0:
        raise BudgetError("the closed-form noise factor needs a positive omega, source, gm, Cgs1 and L12")

    w = g.omega
    omega_t = g.gm1 / g.cgs1
    loop = w * (g.l_s + g.l_g) - 1 / (w * g.cgs1) - 1 / (w * g.c_in)
    a = ((g.source_ohm + omega_t * g.l_s) ** 2 + loop ** 2) / g.source_ohm
    b = abs(1 / (1 + omega_t * g.l_s / (g.source_ohm + 1j * loop))) ** 2

    return {
        "Lg loss and M1 gate": (g.lg_loss_ohm + g.gate_ohm) / g.source_ohm,
        "M1 channel": (w / omega_t) ** 2 * g.gamma_gd01 * a * b,
        "M3 channel": 4 * g.gamma_gd03 * (1 - w ** 2 * g.l_12 * g.cgs3) ** 2 * a
                      / (g.gm3 ** 2 * omega_t ** 2 * g.l_12 ** 2),
    }
