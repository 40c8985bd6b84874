import math
import re
from dataclasses import dataclass
from pathlib import Path

from budget import closed_form
from budget.device import DeviceSpec, measure
from budget.lna import TERMS, Amplifier, Devices
from budget.process import Process, corner_from_header, typical_header
from budget.sizes_file import rounded, text
from budget.sizing import size


@dataclass
class Result:
    corner: object
    process: object
    sizes: object
    devices: object
    amplifier: object
    factor: float
    terms: dict
    notes: dict

    @property
    def nf_db(self):
        return 10 * math.log10(self.factor)


def devices_for(process, sizes, header, folder):
    specs = (
        ("m1", "sg13_lv_nmos", sizes.m1_w, sizes.m1_ng, process.lv_length, process.m1_vds, 0.0),
        ("m2", "sg13_lv_nmos", sizes.m2_w, sizes.m2_ng, process.lv_length, process.m2_vds, process.m1_vds),
        ("m3", "sg13_hv_nmos", sizes.m3_w, sizes.m3_ng, process.hv_length, process.m3_vds, process.m3_vsb),
    )
    measured = {name: measure(DeviceSpec(name, model, width, fingers, length, vds, vsb, process.stack_current),
                              header, folder, process.frequency_hz)
                for name, model, width, fingers, length, vds, vsb in specs}
    return Devices(**measured)


def evaluate(header, folder, sizes=None, process=None):
    """Works out the noise at the corner of the header, for the given sizes or for those that the
    budget sets at typical."""
    process = process or Process()
    corner = corner_from_header(header)
    folder = Path(folder)
    notes = {}
    devices = None
    if sizes is None:
        typical = typical_header()
        design = size(process, corner_from_header(typical), typical, folder / "typical")
        sizes, notes = rounded(design.sizes), design.notes
        if header == typical:
            devices = design.devices
    if devices is None:
        devices = devices_for(process, sizes, header, folder / "corner")
    amplifier = Amplifier(sizes, devices, corner, process)
    factor, terms = amplifier.noise()
    return Result(corner, process, sizes, devices, amplifier, factor, terms, notes)


def slug(term):
    return re.sub(r"[^a-z0-9]+", "_", term.lower()).strip("_")


def current_gain(result):
    """r = gm1 / (w (Cgg1 + Cex)) with Cex as the kit draws it at this corner."""
    m1 = result.devices.m1
    cex = result.amplifier.mim(result.sizes.c_ex)
    return m1.gm / (result.process.omega * (m1.cgg_total + cex))


def summary(result):
    amplifier, process, corner = result.amplifier, result.process, result.corner
    zin = amplifier.input_impedance()
    s11 = abs((zin - process.source_ohm) / (zin + process.source_ohm))
    d2, d3 = amplifier.impedance("d2"), amplifier.impedance("d3")
    lines = [
        f"corner: {corner.temperature_c:g} C, rppd {corner.rppd_sheet:g} ohm/sq, rhigh {corner.rhigh_sheet:g} ohm/sq, "
        f"MIM {corner.mim_area_f_per_m2 * 1e3:.3g} fF/um2, wires x{corner.wire_factor:g}",
        "",
        f"devices at {process.stack_current * 1e3:g} mA",
        f"  {'':4s} {'W':>7s} {'ng':>4s} {'VGS':>7s} {'VDS':>6s} {'gm':>8s} {'gm/Id':>6s} {'Cgg':>8s} "
        f"{'sid':>10s} {'rg':>7s}",
    ]
    for name in ("m1", "m2", "m3"):
        device = getattr(result.devices, name)
        lines.append(
            f"  {name:4s} {device.spec.width * 1e6:5.0f}um {device.spec.fingers:4d} {device['vgs']:6.3f}V "
            f"{device['vds']:5.2f}V {device.gm * 1e3:6.2f}mS {device.gm / device['ids']:6.2f} "
            f"{device.cgg_total * 1e15:6.1f}fF {device['sid']:10.3e} {device['rg']:5.1f}ohm")
    notes = result.notes
    if notes:
        lines += [
            "",
            "sizing at typical",
            f"  M1 gm/Id {notes['m1_gm_over_id']:.2f}, Z1 {notes['z1']:.0f} ohm from the M2 headroom, "
            f"A {notes['a']:.2f} from the P1dB budget, divider k {notes['k']:.3f}",
        ]
    lines += [
        "",
        f"figures at {process.frequency_hz / 1e9:g} GHz",
        f"  Zin {zin.real:.1f} {zin.imag:+.1f}j ohm (S11 {20 * math.log10(max(s11, 1e-12)):.1f} dB), "
        f"S21 {20 * math.log10(abs(amplifier.s21())):.2f} dB",
        f"  r {current_gain(result):.2f}, gm3 {result.devices.m3.gm * 1e3:.2f} mS, "
        f"RD as drawn {amplifier.drawn_rd():.0f} ohm",
        f"  D2 {d2.real:.0f} {d2.imag:+.0f}j ohm, D3 {d3.real:.0f} {d3.imag:+.0f}j ohm",
    ]
    return "\n".join(lines)


def sizes_table(sizes):
    return "sizes\n" + "\n".join("  " + line for line in text(sizes).splitlines()[1:])


def terms_table(result):
    lines = [f"noise at {result.process.frequency_hz / 1e9:g} GHz", f"  {'term':26s} {'F - 1':>8s} {'dB alone':>9s}"]
    for term in TERMS:
        share = result.terms[term]
        if term == "source":
            lines.append(f"  {'unity (source at 290 K)':26s} {share:8.4f} {0:9.3f}")
        else:
            lines.append(f"  {term:26s} {share:8.4f} {10 * math.log10(1 + share):9.3f}")
    lines.append(f"  {'total':26s} F = {result.factor:.4f}, NF = {result.nf_db:.3f} dB")
    return "\n".join(lines)


def closed_form_inputs(result):
    """Equation (2) read at the sizes and device tables of the result. Its L12 is L1 and its Cgs3 the gate
    capacitance of M3 alone, since the paper drives M3 straight from the interstage node where this design
    has the C1, CG3 divider."""
    process, sizes, devices = result.process, result.sizes, result.devices
    m1, m3 = devices.m1, devices.m3
    return closed_form.Inputs(
        omega=process.omega,
        source_ohm=process.source_ohm,
        lg_loss_ohm=process.inductor_loss(sizes.l_g, process.lg_q),
        gate_ohm=m1["rg"],
        gm1=m1.gm,
        cgs1=m1.cgs_total + result.amplifier.mim(sizes.c_ex),
        gamma_gd01=m1["sid"] / m1.kt4,
        l_s=sizes.l_s,
        l_g=sizes.l_g,
        gm3=m3.gm,
        gamma_gd03=m3["sid"] / m3.kt4,
        l_12=sizes.l_1,
        cgs3=m3.cgs_total,
        c_in=result.amplifier.mim(sizes.c_in),
    )


def closed_form_table(result):
    closed = closed_form.four_terms(closed_form_inputs(result))
    lines = ["closed form of equation (2) against the network",
             f"  {'term':26s} {'closed':>8s} {'network':>8s}"]
    for term, share in closed.items():
        lines.append(f"  {term:26s} {share:8.4f} {result.terms[term]:8.4f}")
    closed_factor = 1 + sum(closed.values())
    network_factor = 1 + sum(result.terms[term] for term in closed)
    closed_db, network_db = 10 * math.log10(closed_factor), 10 * math.log10(network_factor)
    lines.append(f"  {'four terms':26s} NF {closed_db:.3f} dB closed, {network_db:.3f} dB network, "
                 f"{closed_db - network_db:+.3f} dB apart")
    lines.append(f"  {'every term':26s} NF {result.nf_db:.3f} dB network, {closed_db - result.nf_db:+.3f} dB "
                 f"from the closed form")
    return "\n".join(lines)
