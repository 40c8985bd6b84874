import math
from dataclasses import dataclass, fields, replace

from budget.process import BOLTZMANN
from budget.solver import Network, noise_factor

SOURCE = "rsrc"

# Terms in the order of equation (2) of "Influence of Current Reuse LNA Circuit Parameters on its
# Noise Figure" (section 3), then every further source of the schematic.
TERMS = (
    "source",
    "Lg loss and M1 gate",
    "M1 channel",
    "M3 channel",
    "M3 gate and bulk",
    "Ls loss",
    "M2",
    "RD",
    "L1 loss",
    "RB1",
    "RB3",
    "Lout loss",
    "MIM plates",
    "bias reference",
)


@dataclass(frozen=True)
class Sizes:
    m1_w: float
    m1_ng: int
    m2_w: float
    m2_ng: int
    m3_w: float
    m3_ng: int
    c_ex: float
    c_in: float
    c_1: float
    c_g3: float
    c_2: float
    c_a: float
    c_b: float
    r_d: float
    l_g: float
    l_s: float
    l_1: float
    l_out: float
    mim_density: float

    def with_values(self, **values):
        return replace(self, **values)

    @classmethod
    def names(cls):
        return [field.name for field in fields(cls)]


@dataclass
class Devices:
    m1: object
    m2: object
    m3: object


class Amplifier:
    """The LNA's small-signal circuit at the corner in force, with the application circuit."""

    def __init__(self, sizes, devices, corner, process, frequency=None, omit=()):
        self.sizes = sizes
        self.devices = devices
        self.corner = corner
        self.process = process
        self.frequency = frequency or process.frequency_hz
        self.omit = set(omit)
        self.network = self._build()

    def mim(self, farad):
        side = math.sqrt(farad / self.sizes.mim_density)
        return self.corner.mim_area_f_per_m2 * side ** 2 + self.process.mim_sidewall_f_per_m * 4 * side

    def drawn_rd(self):
        """RD as the reuse block draws it: rppd 2 um wide, long enough for r_d with both ends counted."""
        p = self.process
        ends = 2 * p.rppd_end_ohm_m / p.rppd_width
        length = (self.sizes.r_d - ends) * (p.rppd_width + p.rppd_width_growth) / p.rppd_sheet_design
        return self.corner.rppd_sheet * length / (p.rppd_width + p.rppd_width_growth) + ends

    def _build(self):
        s, p, c = self.sizes, self.process, self.corner
        kt4 = c.kt4()
        net = Network(self.frequency)

        def mim(name, a, b, farad):
            net.resistor(a, name, p.mim_plate_ohm, kt4, "MIM plates", name + ".r")
            net.capacitor(name, b, self.mim(farad))

        def inductor(name, a, b, henry, q, term):
            net.inductor(a, name, henry)
            net.resistor(name, b, p.inductor_loss(henry, q), kt4, term, name + ".r")

        def rhigh(a, b, ohm, term):
            net.resistor(a, b, ohm * c.rhigh_sheet / p.rhigh_sheet_design, kt4, term, term)

        # source at 290 K and the off-chip Lg
        net.resistor("source", "0", p.source_ohm, 4 * BOLTZMANN * p.t0_k, "source", SOURCE)
        inductor("lg", "source", "rfin", s.l_g, p.lg_q, "Lg loss and M1 gate")

        # input stage
        mim("cin", "rfin", "g1", s.c_in)
        mim("cex", "g1", "s1", s.c_ex)
        self.devices.m1.stamp(net, "d1", "g1", "s1", "0", "m1.", "M1 channel", "Lg loss and M1 gate")
        self.devices.m2.stamp(net, "d2", "g2", "d1", "0", "m2.", "M2")
        inductor("ls", "s1", "0", s.l_s, p.inductor_q, "Ls loss")

        # current-reuse stage
        mim("c1", "d2", "g3", s.c_1)
        mim("cg3", "g3", "x", s.c_g3)
        mim("c2", "x", "0", s.c_2)
        self.devices.m3.stamp(net, "d3", "g3", "x", "0", "m3.", "M3 channel", "M3 gate and bulk")
        if "rd" not in self.omit:
            net.resistor("d2", "x", self.drawn_rd(), kt4, "RD", "rd")
        if "l1" not in self.omit:
            inductor("l1", "d2", "x", s.l_1, p.inductor_q, "L1 loss")

        # output tank and tap into a noiseless load
        if "lout" not in self.omit:
            inductor("lout", "0", "d3", s.l_out, p.inductor_q, "Lout loss")
        if "tap" not in self.omit:
            mim("ca", "d3", "rfout", s.c_a)
            mim("cb", "rfout", "0", s.c_b)
        net.resistor("rfout", "0", p.source_ohm)

        # bias feeds, with every reference node decoupled as planned
        rhigh("vb1", "g1", p.rb1_ohm, "RB1")
        rhigh("vb3", "g3", p.rb3_ohm, "RB3")
        for node, ohm in (("vb1", p.vb1_source_ohm), ("g2", p.vb2_source_ohm), ("vb3", p.vb3_source_ohm)):
            net.resistor(node, "0", ohm, kt4, "bias reference", node + ".ref")
            mim(node + ".dec", node, "0", p.bias_decoupling_f)

        for node, farad in p.wires.items():
            net.capacitor(node, "0", farad * c.wire_factor)
        for node, farad in p.switch_loads.items():
            net.capacitor(node, "0", farad)
        net.capacitor("d2", "0", p.detector_load_f)

        return net

    def noise(self):
        """Noise factor and each term's share of F at RFOUT."""
        factor, shares = noise_factor(self.network, "rfout", SOURCE)
        terms = {term: 0.0 for term in TERMS}
        for source in self.network.noise:
            terms[source.term] += shares[source.name]
        return factor, terms

    def input_impedance(self):
        """Impedance that the 50 ohm source sees, Lg included."""
        total = self.network.impedance("source")
        return 1 / (1 / total - 1 / self.process.source_ohm)

    def s21(self):
        drive = {"source": 1 / self.process.source_ohm}
        return 2 * self.network.voltage("rfout", drive)

    def impedance(self, node):
        return self.network.impedance(node)
