import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from budget import BudgetError
from budget import spice
from budget.process import BOLTZMANN
from budget.solver import Network
from budget.touchstone import read_two_port, s_to_y

TABLE_NAMES = (
    "ids", "vgs", "vds", "vsb", "vdss", "gm", "gmb", "gds",
    "cdd", "cdg", "cds", "cdb", "cgd", "cgg", "cgs", "cgb",
    "csd", "csg", "css", "csb", "cbd", "cbg", "cbs", "cbb",
    "cgsol", "cgdol", "cjs", "cjd", "gjs", "gjd", "rg",
    "sid", "sig", "cigid", "sfl", "lp_ef",
    "lp_rbulk", "lp_rwell", "lp_rjuns", "lp_rjund", "nf", "mult", "tk",
)
TERMINALS = "dgsb"
SWEEP_SPAN_V = {"sg13_lv_nmos": 1.2, "sg13_hv_nmos": 2.5}

# the two-port from the table must agree with the .sp run of the same bench
Y_TOLERANCE = 0.05


class DeviceTableError(BudgetError):
    pass


@dataclass(frozen=True)
class DeviceSpec:
    name: str
    model: str
    width: float
    fingers: int
    length: float
    vds: float
    vsb: float
    current: float

    def instance(self, drain, gate, source, bulk="0", label="xdut"):
        return (f"{label} {drain} {gate} {source} {bulk} {self.model} "
                f"w={self.width:.6g} l={self.length:.6g} ng={self.fingers}")


class Device:
    """A transistor's small-signal model from its PSP operating point."""

    def __init__(self, spec, table):
        self.spec = spec
        self.table = table

    def __getitem__(self, name):
        return self.table[name]

    @property
    def gm(self):
        return self.table["gm"]

    @property
    def cgg_total(self):
        return self.table["cgg"] + self.table["cgsol"] + self.table["cgdol"]

    @property
    def cgs_total(self):
        return self.table["cgs"] + self.table["cgsol"]

    @property
    def drain_capacitance(self):
        return self.table["cdd"] + self.table["cgdol"] + self.table["cjd"]

    @property
    def kt4(self):
        return 4 * BOLTZMANN * self.table["tk"]

    def parasitic(self, name):
        """A PSP parasitic resistance, whose local parameter is per finger."""
        return self.table[name] / (self.table["mult"] * self.table["nf"])

    def stamp(self, network, drain, gate, source, bulk, prefix, term, parasitic_term=None):
        t = self.table
        kt4 = self.kt4
        resistors = parasitic_term or term

        # gate and bulk resistances
        inner_gate = gate
        if t["rg"] > 0:
            inner_gate = prefix + "gp"
            network.resistor(gate, inner_gate, t["rg"], kt4, resistors, prefix + "rg")
        well = _series(network, bulk, prefix + "bi", self.parasitic("lp_rwell"), kt4, resistors, prefix + "rwell")
        inner_bulk = _series(network, well, prefix + "bp", self.parasitic("lp_rbulk"), kt4, resistors,
                             prefix + "rbulk")
        source_bulk = _series(network, well, prefix + "bs", self.parasitic("lp_rjuns"), kt4, resistors,
                              prefix + "rjuns")
        drain_bulk = _series(network, well, prefix + "bd", self.parasitic("lp_rjund"), kt4, resistors,
                             prefix + "rjund")

        # intrinsic conductances and charges, terminals d g s b
        conductance = np.zeros((4, 4))
        conductance[0] = [t["gds"], t["gm"], -(t["gds"] + t["gm"] + t["gmb"]), t["gmb"]]
        conductance[2] = -conductance[0]
        charge = np.array([[t["c" + row + row] if row == column else -t["c" + row + column]
                            for column in TERMINALS] for row in TERMINALS])
        network.block([drain, inner_gate, source, inner_bulk], conductance + 1j * network.omega * charge)

        # overlaps and junctions
        network.capacitor(inner_gate, source, t["cgsol"])
        network.capacitor(inner_gate, drain, t["cgdol"])
        network.admittance(source, source_bulk, t["gjs"] + 1j * network.omega * t["cjs"])
        network.admittance(drain, drain_bulk, t["gjd"] + 1j * network.omega * t["cjd"])

        # Channel noise. PSP gives the induced gate noise as its density at 1 kHz (sig), which grows as
        # f^2, and its correlation with sid (cigid). The correlated share of sid flows with the gate
        # noise, and the gate current returns half through the source and half through the drain.
        correlation = t["cigid"]
        flicker = t["sfl"] / network.frequency ** t["lp_ef"]
        network.noise_current(prefix + "id", term, {drain: -1, source: 1},
                              t["sid"] * (1 - correlation ** 2) + flicker)
        drain_part = correlation * math.sqrt(t["sid"])
        gate_part = 1j * math.sqrt(t["sig"]) * network.frequency / 1e3
        network.noise_current(prefix + "ig", term, {
            drain: -drain_part + gate_part / 2,
            source: drain_part + gate_part / 2,
            inner_gate: -gate_part,
        }, 1.0)

    def two_port(self, frequency):
        """Y of gate and drain with source and bulk at AC ground, from the table."""
        network = Network(frequency)
        self.stamp(network, "d", "g", "0", "0", "dut.", "device")
        return network.reduced_admittance(["g", "d"])


def _series(network, outer, inner, ohm, kt4, term, name):
    if ohm <= 0:
        return outer
    network.resistor(outer, inner, ohm, kt4, term, name)
    return inner


def bench_deck(spec, header, frequency):
    span = SWEEP_SPAN_V[spec.model]
    lets = "\n".join(f"let {name} = @n.xdut.n{spec.model}[{name}]" for name in TABLE_NAMES)
    return f"""* operating point and two-port of {spec.name}
{header.rstrip()}
vgate gate_dc 0 {spec.vsb + 0.5 * span:.4g}
vdrain drain_dc 0 {spec.vsb + spec.vds:.6g}
vsource source 0 {spec.vsb:.6g}
lgate gate_dc gate 1
ldrain drain_dc drain 1
vport1 port1 0 dc 0 portnum 1 z0 50
vport2 port2 0 dc 0 portnum 2 z0 50
cgate port1 gate 1
cdrain port2 drain 1
{spec.instance("drain", "gate", "source")}
.control
set num_threads=1
set numdgt=10
dc vgate {spec.vsb:.6g} {spec.vsb + span:.6g} 1m
meas dc gate_bias find v(gate_dc) when i(vdrain)=-{spec.current:.6g}
alter vgate dc = $&gate_bias
op
{lets}
print {" ".join(TABLE_NAMES)} > {spec.name}.table
sp lin 1 {frequency:.6g} {frequency:.6g}
let Rbase = 50
wrs2p {spec.name}.s2p
.endc
.end
"""


def read_table(path, spec=None):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DeviceTableError(f"cannot read the device table {path}: {error.strerror}") from None

    table = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or not math.isfinite(value):
            raise DeviceTableError(f"{path}:{number}: cannot read '{line.strip()}'")
        table[match.group(1)] = value

    missing = [name for name in TABLE_NAMES if name not in table]
    if missing:
        raise DeviceTableError(f"{path} lacks {', '.join(missing)}")
    for name in ("gm", "gds", "cgg", "sid", "tk", "nf", "mult"):
        if table[name] <= 0:
            raise DeviceTableError(f"{path}: {name} = {table[name]:g} is not positive")
    if spec is not None and abs(table["ids"] / spec.current - 1) > 0.01:
        raise DeviceTableError(f"{path}: drain current {table['ids']:.4g} A, not the {spec.current:.4g} A "
                               "that the bias search was to find")
    return table


def check_two_port(device, path, frequency):
    """Compares the table's two-port with the .sp result, which catches a misread table."""
    frequencies, s, reference = read_two_port(path)
    index = int(np.abs(frequencies - frequency).argmin())
    if abs(frequencies[index] - frequency) > 1e3:
        raise BudgetError(f"{path} has no point at {frequency / 1e9:.4g} GHz")
    simulated = s_to_y(s[index:index + 1], reference)[0]
    modelled = device.two_port(frequency)
    scale = np.abs(simulated).max()
    error = np.abs(modelled - simulated).max() / scale
    if error > Y_TOLERANCE:
        raise BudgetError(f"the two-port of {device.spec.name} from its table misses the .sp result by "
                          f"{100 * error:.1f}% of its largest term (Y from the table {modelled.round(6).tolist()}, "
                          f"from {path.name} {simulated.round(6).tolist()})")
    return simulated


def measure(spec, header, folder, frequency):
    """Runs the single-device bench and returns the checked device."""
    folder = Path(folder)
    for stale in (folder / f"{spec.name}.table", folder / f"{spec.name}.s2p"):
        stale.unlink(missing_ok=True)
    spice.run(bench_deck(spec, header, frequency), folder, spec.name)
    device = Device(spec, read_table(folder / f"{spec.name}.table", spec))
    device.y_simulated = check_two_port(device, folder / f"{spec.name}.s2p", frequency)
    return device


def sweep_deck(name, specs, header):
    span = SWEEP_SPAN_V[specs[0].model]
    lines = [f"* drain currents of {name} against gate voltage", header.rstrip(), "vgate gate 0 0.5"]
    for number, spec in enumerate(specs):
        lines.append(f"vdrain{number} drain{number} 0 {spec.vds:.6g}")
        lines.append(spec.instance(f"drain{number}", "gate", "0", label=f"xdut{number}"))
    currents = " ".join(f"i(vdrain{number})" for number in range(len(specs)))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set numdgt=10",
        f"dc vgate 0 {span:.6g} 1m",
        f"wrdata {name}.sweep {currents}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def gm_over_id(specs, header, folder, name):
    """gm/Id of each spec at its own drain current, from one shared gate sweep."""
    folder = Path(folder)
    (folder / f"{name}.sweep").unlink(missing_ok=True)
    spice.run(sweep_deck(name, specs, header), folder, name)
    path = folder / f"{name}.sweep"
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BudgetError(f"cannot read the sweep {path}: {error}") from None
    if data.shape[1] != len(specs) + 1:
        raise BudgetError(f"{path} has {data.shape[1]} columns for {len(specs)} devices")

    gate = data[:, 0]
    results = []
    for number, spec in enumerate(specs):
        current = -data[:, number + 1]
        slope = np.gradient(current, gate)
        if not (current.min() < spec.current < current.max()):
            raise BudgetError(f"{spec.name} never carries {spec.current:.4g} A in the sweep")
        bias = np.interp(spec.current, current, gate)
        results.append(float(np.interp(bias, gate, slope)) / spec.current)
    return results
