import math
from dataclasses import replace
from pathlib import Path

import pytest

from budget.device import Device, read_table
from budget.lna import TERMS, Amplifier, Devices, Sizes
from budget.process import Process, corner_from_header, typical_header
from budget.sizes_file import rounded
from budget.sizing import design, m1_spec, m2_spec, m3_spec

CASES = Path(__file__).parent / "cases" / "budget"
HAND = Sizes(m1_w=100e-6, m1_ng=20, m2_w=60e-6, m2_ng=12, m3_w=80e-6, m3_ng=16, c_ex=330e-15, c_in=4e-12,
             c_1=400e-15, c_g3=50e-15, c_2=16e-12, c_a=500e-15, c_b=1.2e-12, r_d=300.0, l_g=8.4e-9, l_s=1.3e-9,
             l_1=16e-9, l_out=10e-9, mim_density=1.5e-3)


@pytest.fixture(scope="module")
def process():
    return Process()


@pytest.fixture(scope="module")
def corner():
    return corner_from_header(typical_header())


@pytest.fixture(scope="module")
def devices(process):
    specs = {"m1": m1_spec(process, 20), "m2": m2_spec(process, 12), "m3": m3_spec(process, 16)}
    return Devices(**{name: Device(spec, read_table(CASES / f"{name}.table", spec)) for name, spec in specs.items()})


@pytest.fixture(scope="module")
def sized(process, corner, devices):
    return rounded(design(process, corner, devices).sizes)


def raw_table(path):
    values = {}
    for line in path.read_text().splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values


def kit_mim(farad):
    side = math.sqrt(farad / 1.5e-3)
    return 1.5e-3 * side ** 2 + 40e-12 * 4 * side


def test_input_real_part_is_fifty_ohm_and_ls_is_below_lg(process, corner, devices, sized):
    zin = Amplifier(sized, devices, corner, process).input_impedance()
    assert zin.real == pytest.approx(50.0, rel=0.05)
    assert abs(zin.imag) < 5.0
    assert sized.l_s < sized.l_g


def test_current_gain_agrees_with_the_table_read_on_its_own(sized):
    table = raw_table(CASES / "m1.table")
    gate = table["cgg"] + table["cgsol"] + table["cgdol"]
    r = table["gm"] / (2 * math.pi * 2.44e9 * (gate + kit_mim(sized.c_ex)))
    assert r == pytest.approx(Process().current_gain, rel=0.02)


def test_terms_add_up_to_the_noise_factor(process, corner, devices, sized):
    factor, terms = Amplifier(sized, devices, corner, process).noise()
    assert set(terms) == set(TERMS)
    assert terms["source"] == 1.0
    assert sum(terms.values()) == pytest.approx(factor, rel=1e-12)
    assert all(share >= 0 for share in terms.values())


def test_hand_sizes_predict_the_schematic_noise_figure(process, corner, devices):
    # The schematic with the ideal bias of the hand design gives 2.27 dB at 290 K from .noise. That run
    # came before the input hold, so the load of its drain is taken off G1 here.
    before_hold = replace(process, wires=process.wires | {"g1": 15e-15})
    factor, _ = Amplifier(HAND, devices, corner, before_hold).noise()
    assert 10 * math.log10(factor) == pytest.approx(2.27, abs=0.15)


def test_sizes_land_near_the_hand_values(sized):
    assert (sized.m1_ng, sized.m2_ng, sized.m3_ng) == (20, 12, 16)
    assert (sized.m1_w, sized.m2_w, sized.m3_w) == (100e-6, 60e-6, 80e-6)

    # The current gain r of 3 and the P1dB budget move Cex, Cin, Lg, Ls, CG3 and Cb away from the hand design.
    # The higher M3 gain doubles C1, and the output tank tuned above the band shortens Lout.
    for name in ("c_2", "c_a", "r_d", "l_1"):
        assert getattr(sized, name) == pytest.approx(getattr(HAND, name), rel=0.21), name
    assert sized.c_ex < HAND.c_ex and sized.l_g > HAND.l_g
    assert sized.c_1 > 1.5 * HAND.c_1 and sized.l_out < 0.8 * HAND.l_out


def test_output_tank_is_tuned_and_loaded_as_planned(process, corner, devices, sized):
    amplifier = Amplifier(sized, devices, corner, process, frequency=process.tank_frequency_hz)
    drain = amplifier.impedance("d3")
    assert abs(drain.imag) < 0.1 * drain.real
    assert process.d3_load_ohm / (2 * math.pi * process.tank_frequency_hz * sized.l_out) <= 5.0
