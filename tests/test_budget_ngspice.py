import re

import pytest

from budget import spice
from budget.device import measure
from budget.process import Process, typical_header
from budget.sizing import m1_spec
from budget.solver import Network

BOLTZMANN = 1.380649e-23
FREQUENCY = 2.44e9


def printed(path):
    return {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", path.read_text(), re.M)}


@pytest.mark.parametrize("device, geometry", [
    ("rppd", "w=2u l=7.47u"),
    ("rhigh", "w=1u l=0.568u"),
])
def test_kit_poly_resistor_makes_thermal_noise(tmp_path, device, geometry):
    load = 1e3
    deck = f"""* thermal noise of a lone {device}
{typical_header()}
vin in 0 dc 1m ac 1
xres in out 0 {device} {geometry}
rload out 0 {load:g} noisy=0
.control
set num_threads=1
set numdgt=10
op
let resistance = {load:g} * (v(in) - v(out)) / v(out)
print resistance > result.txt
noise v(out) vin lin 1 {FREQUENCY:g} {FREQUENCY:g}
print onoise_spectrum >> result.txt
.endc
.end
"""
    spice.run(deck, tmp_path, device)
    values = printed(tmp_path / "result.txt")
    resistance = values["resistance"]
    assert resistance == pytest.approx(1e3, rel=0.05)
    expected = 4 * BOLTZMANN * 300.15 * resistance * (load / (resistance + load)) ** 2
    assert values["onoise_spectrum"] ** 2 == pytest.approx(expected, rel=0.10, abs=0)


@pytest.fixture(scope="module")
def m1(tmp_path_factory):
    return measure(m1_spec(Process(), 20), typical_header(), tmp_path_factory.mktemp("m1"), FREQUENCY)


def test_device_bench_finds_the_stack_current(m1):
    assert m1["ids"] == pytest.approx(1.4e-3, rel=1e-3)
    assert m1["vds"] == pytest.approx(0.35)
    assert 11 < m1.gm / m1["ids"] < 13


@pytest.mark.parametrize("lg, source", [(5e-9, 50.0), (30e-9, 50.0), (20e-9, 2e3)])
def test_device_noise_model_agrees_with_ngspice(m1, tmp_path, lg, source):
    # A gate behind Lg and a degenerated source, with noiseless resistors, so that all the output
    # noise is the transistor's own. Near resonance (30 nH) the induced gate noise is a third of it,
    # and behind 2 kohm its correlation with the drain noise moves the result by a fifth.
    ls, load = 1e-9, 200.0
    deck = f"""* noise of m1 alone
{typical_header()}
vin in 0 dc 0 ac 1
rsource in gate_rf {source:g} noisy=0
lgate gate_rf gate {lg:g}
vbias bias 0 {m1['vgs']:.10g}
lbias bias gate 1
vdrain supply 0 {m1['vds']:.10g}
lfeed supply drain 1
cout drain out 1
rload out 0 {load:g} noisy=0
lsource source 0 {ls:g}
{m1.spec.instance("drain", "gate", "source")}
.control
set num_threads=1
set numdgt=10
noise v(out) vin lin 1 {FREQUENCY:g} {FREQUENCY:g}
print onoise_spectrum inoise_spectrum > result.txt
.endc
.end
"""
    spice.run(deck, tmp_path, "noise")
    values = printed(tmp_path / "result.txt")

    network = Network(FREQUENCY)
    network.resistor("gate_rf", "0", source)
    network.inductor("gate_rf", "gate", lg)
    network.inductor("source", "0", ls)
    network.resistor("drain", "0", load)
    m1.stamp(network, "drain", "gate", "source", "0", "m1.", "M1")
    noise = sum(network.output_noise("drain"))
    gain = abs(network.voltage("drain", {"gate_rf": 1 / source}))

    assert noise == pytest.approx(values["onoise_spectrum"] ** 2, rel=0.03, abs=0)
    assert gain == pytest.approx(values["onoise_spectrum"] / values["inoise_spectrum"], rel=0.02)
