import ast
import math
import operator
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from budget import BudgetError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15


@dataclass(frozen=True)
class Process:
    source_ohm: float = 50.0
    frequency_hz: float = 2.44e9
    t0_k: float = 290.0

    # lumped inductors of inductor.spice, loss set at 2.44 GHz
    lg_q: float = 40.0
    inductor_q: float = 10.0
    inductor_q_hz: float = 2.44e9

    # cap_cmim: area density (the design figure), sidewall and plate resistance of the kit's model
    mim_density: float = 1.5e-3
    mim_sidewall_f_per_m: float = 40e-12
    mim_plate_ohm: float = 0.055

    # rppd of the reuse block, 2 um wide; the kit adds 12 nm of width and 35e-6 / w ohm at each end
    rppd_width: float = 2e-6
    rppd_end_ohm_m: float = 35e-6
    rppd_width_growth: float = 12e-9
    rppd_sheet_design: float = 260.0
    rhigh_sheet_design: float = 1360.0

    # headroom plan and stack
    stack_current: float = 1.4e-3
    m1_vds: float = 0.35
    m2_vds: float = 0.55
    m3_vds: float = 1.5
    m3_vsb: float = 0.9
    lv_length: float = 0.13e-6
    hv_length: float = 0.45e-6
    finger_width: float = 5e-6

    # sizing targets
    m1_gm_over_id: float = 12.0
    m1_finger_choices: tuple = tuple(range(8, 42, 2))
    current_gain: float = 3.0
    cin_ratio: float = 9.0
    m2_ratio: float = 0.6
    m3_fingers: int = 16
    # The budget sets the M3 gain for -25.05 dBm, just under the specification's P1dB, since the extracted
    # core compressed 7 dB later than this rule (at -17.8 dBm) when it took -24 dBm. More gain leaves the
    # stack compressing near -20 dBm at slow_cold, where the GAIN edges run their tone. A square-law stage
    # stays linear until its signal current peaks near twice its bias, so M3 may peak at 1.25 times the
    # stack current.
    p1db_budget_dbm: float = -25.05
    m3_peak_over_bias: float = 1.25
    # C1 five times the M3 gate leaves room for the divider ratio of about 0.80 that this gain needs
    c1_over_gate: float = 5.0
    c2_ratio: float = 30.0
    # Low gain meets this drain load through Lg and the bypass, which match 50 ohm near 450 ohm.
    d3_load_ohm: float = 450.0
    d3_loaded_q: float = 4.0
    # The output tank resonates above the band, so that the slow corners, whose larger MIM and wire
    # capacitance lowers it and whose gain is lowest, sit nearer its peak than the fast ones. That flattens
    # high gain over the corners within the 20 dB gain step, and the low-gain match, which runs through the
    # tank, moves into the band at the slow corners with it.
    tank_frequency_hz: float = 2.575e9

    # bias feeds: rhigh resistors into G1 and G3, reference nodes decoupled by MIMs
    rb1_ohm: float = 30e3
    rb3_ohm: float = 50e3
    bias_decoupling_f: float = 10e-12
    vb1_source_ohm: float = 7.6e3
    vb2_source_ohm: float = 6.4e3
    vb3_source_ohm: float = 7.9e3

    # Estimated wire loads of the core, before the kit's corner factor. G1 also carries the 23 fF of
    # the input hold's drain, which is off while EN is high.
    wires: dict = field(default_factory=lambda: {
        "rfin": 31e-15, "g1": 38e-15, "s1": 20e-15, "d2": 25e-15,
        "g3": 10e-15, "x": 25e-15, "d3": 28e-15, "rfout": 30e-15,
    })

    # High-gain loads of the mode switches: the open bypass switch at RFIN, and at D3 its far side through Cbp
    switch_loads: dict = field(default_factory=lambda: {"rfin": 22e-15, "d3": 18e-15})

    # The detector's 50 fF coupling MIM at D2, in series with the follower's gate and its wiring, and the
    # MIM's own plate to the substrate
    detector_load_f: float = 30e-15

    @property
    def omega(self):
        return 2 * math.pi * self.frequency_hz

    def inductor_loss(self, inductance, q=None):
        return 2 * math.pi * self.inductor_q_hz * inductance / (q or self.inductor_q)


@dataclass(frozen=True)
class Corner:
    header: str
    temperature_c: float
    vdd: float | None
    rppd_sheet: float
    rhigh_sheet: float
    mim_area_f_per_m2: float
    wire_factor: float

    @property
    def temperature_k(self):
        return self.temperature_c + KELVIN

    def kt4(self):
        return 4 * BOLTZMANN * self.temperature_k


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BudgetError("PDK_ROOT is not set, so the kit's model files cannot be found")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise BudgetError(f"no model folder of the kit at {folder}")
    return folder


def typical_header():
    folder = kit_models()
    return "\n".join([
        f".lib {folder / 'cornerMOSlv.lib'} mos_tt",
        f".lib {folder / 'cornerMOShv.lib'} mos_tt",
        f".lib {folder / 'cornerRES.lib'} res_typ",
        f".lib {folder / 'cornerCAP.lib'} cap_typ",
        ".temp 27",
        ".param vdd=2.5",
    ]) + "\n"


def header_in_force():
    path = os.environ.get("SIGNOFF_HEADER")
    if not path:
        return typical_header()
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BudgetError(f"cannot read the corner header {path}: {error}") from None


def corner_from_header(header):
    libraries = {}
    temperature = None
    vdd = None
    for line in header.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 3:
            libraries[Path(words[1].strip("'\"")).name.lower()] = (words[1].strip("'\""), words[2])
        elif keyword == ".temp" and len(words) >= 2:
            temperature = _number(words[1], ".temp")
        elif keyword == ".param":
            match = re.search(r"\bvdd\s*=\s*([^\s]+)", line, re.I)
            if match:
                vdd = _number(match.group(1), "vdd")
    if temperature is None:
        raise BudgetError("the corner header sets no .temp")

    resistors = _section(libraries, "cornerres.lib")
    capacitors = _section(libraries, "cornercap.lib")
    return Corner(
        header=header,
        temperature_c=temperature,
        vdd=vdd,
        rppd_sheet=_kit_parameter(*resistors, "rsh_rppd"),
        rhigh_sheet=_kit_parameter(*resistors, "rsh_rhigh"),
        mim_area_f_per_m2=_kit_parameter(*capacitors, "cap_carea") * 1e12,
        wire_factor=_kit_parameter(*capacitors, "cap_cpara"),
    )


def _section(libraries, name):
    if name not in libraries:
        raise BudgetError(f"the corner header has no .lib line of {name}")
    path, section = libraries[name]
    path = Path(path)
    if not path.is_absolute():
        path = kit_models() / path
    return path, section


def _kit_parameter(path, section, name):
    try:
        text = path.read_text()
    except OSError as error:
        raise BudgetError(f"cannot read the kit's {path.name}: {error}") from None
    match = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL", text, re.I | re.M | re.S)
    if not match:
        raise BudgetError(f"section {section} is not in {path}")
    found = re.search(rf"\.param\s+{name}\s*=\s*([^\n]+)", match.group(1), re.I)
    if not found:
        raise BudgetError(f"section {section} of {path.name} sets no {name}")
    return _arithmetic(found.group(1).strip(), f"{name} in {path.name}")


_OPERATORS = {ast.Mult: operator.mul, ast.Div: operator.truediv, ast.Add: operator.add,
              ast.Sub: operator.sub, ast.USub: operator.neg, ast.UAdd: operator.pos}


def _arithmetic(text, what):
    def evaluate(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](evaluate(node.operand))
        raise ValueError
    try:
        return evaluate(ast.parse(text, mode="eval").body)
    except (SyntaxError, ValueError):
        raise BudgetError(f"cannot read {what}: '{text}'") from None


def _number(text, what):
    try:
        return float(text)
    except ValueError:
        raise BudgetError(f"cannot read {what} from '{text}'") from None
