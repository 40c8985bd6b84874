import math
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from budget import BudgetError
from budget.device import DeviceSpec, gm_over_id, measure
from budget.lna import Amplifier, Devices, Sizes

PASSES = 4
MATCH_STEPS = 20


@dataclass
class Design:
    sizes: Sizes
    devices: Devices
    notes: dict = field(default_factory=dict)


def m1_spec(process, fingers):
    return DeviceSpec("m1", "sg13_lv_nmos", fingers * process.finger_width, fingers, process.lv_length,
                      process.m1_vds, 0.0, process.stack_current)


def m2_spec(process, fingers):
    return DeviceSpec("m2", "sg13_lv_nmos", fingers * process.finger_width, fingers, process.lv_length,
                      process.m2_vds, process.m1_vds, process.stack_current)


def m3_spec(process, fingers):
    return DeviceSpec("m3", "sg13_hv_nmos", fingers * process.finger_width, fingers, process.hv_length,
                      process.m3_vds, process.m3_vsb, process.stack_current)


def m1_fingers(process, header, folder):
    """The finger count of 5 um whose gm/Id at the stack current is nearest the target."""
    choices = process.m1_finger_choices
    ratios = gm_over_id([m1_spec(process, n) for n in choices], header, folder, "m1_sweep")
    best = min(range(len(choices)), key=lambda i: abs(ratios[i] - process.m1_gm_over_id))
    return choices[best], ratios[best]


def m2_fingers(process, m1_count):
    return max(1, round(process.m2_ratio * m1_count))


def cex_for_current_gain(process, m1):
    """r = gm1 / (w (Cgg1 + Cex))."""
    return m1.gm / (process.omega * process.current_gain) - m1.cgg_total


def ls_for_real_part(process, m1, cex):
    """Re Zin = gm1 Ls / (Cgg1 + Cex) = Rs."""
    return process.source_ohm * (m1.cgg_total + cex) / m1.gm


def cin_block(process, m1, cex):
    return process.cin_ratio * (m1.cgg_total + cex)


def lg_for_resonance(process, m1, cex, cin, ls):
    """w^2 (Lg + Ls) C = 1, with C the gate capacitance in series with Cin."""
    gate = m1.cgg_total + cex
    series = gate * cin / (gate + cin)
    return 1 / (process.omega ** 2 * series) - ls


def d2_swing_limit(process, m2):
    """Z1 I = VDS2 - VDsat2: at compression the D2 swing just reaches the edge of saturation of M2."""
    return (process.m2_vds - m2["vdss"]) / process.stack_current


def m3_current_gain(process):
    """A at which M3's signal current peaks at its allowed share of the stack current at the P1dB budget."""
    source_current = math.sqrt(2 * 10 ** (process.p1db_budget_dbm / 10) * 1e-3 / process.source_ohm)
    return process.m3_peak_over_bias * process.stack_current / source_current


def divider_ratio(process, m3, z1, current_gain_m3):
    """A = r gm3 k Z1."""
    return current_gain_m3 / (process.current_gain * m3.gm * z1)


def divider(process, m3, k):
    """k = C1 / (C1 + CG3 + Cg3), with C1 a fixed multiple of the M3 gate."""
    c1 = process.c1_over_gate * m3.cgg_total
    cg3 = c1 * (1 - k) / k - m3.cgg_total
    if cg3 <= 0:
        raise BudgetError(f"the divider ratio {k:.3f} would need a negative CG3 beside C1 = {c1 * 1e15:.0f} fF")
    return c1, cg3


def c2_ac_ground(process, m3):
    """Reactance of C2 a small part of 1/gm3, so that it does not degenerate M3."""
    return process.c2_ratio * m3.gm / process.omega


def inductor_for_susceptance(process, susceptance, q):
    """L of quality factor q at 2.44 GHz whose admittance cancels the given susceptance."""
    if susceptance <= 0:
        raise BudgetError(f"a node to resonate is inductive ({susceptance:.3g} S)")
    return 1 / (process.omega * susceptance * (1 + 1 / q ** 2))


def inductor_conductance(process, henry, q):
    loss = process.inductor_loss(henry, q)
    return (1 / complex(loss, process.omega * henry)).real


def mim_design_value(process, corner, farad):
    """Design value of the square MIM whose kit capacitance at this corner is farad."""
    area, edge = corner.mim_area_f_per_m2, 4 * process.mim_sidewall_f_per_m
    side = (-edge + math.sqrt(edge ** 2 + 4 * area * farad)) / (2 * area)
    return process.mim_density * side ** 2


def tap(process, corner, target):
    """Ca in series and Cb to ground whose admittance into the 50 ohm load is the target, exactly."""
    omega, load = process.omega, process.source_ohm
    impedance = 1 / target
    ratio = load / impedance.real - 1
    if ratio <= 0:
        raise BudgetError(f"a tap cannot raise {load} ohm to {1 / target.real:.0f} ohm")
    cb_total = math.sqrt(ratio) / (omega * load)
    shunt = 1 / (1 / load + 1j * omega * cb_total)
    reactance = shunt.imag - impedance.imag
    if reactance <= 0:
        raise BudgetError("the tap needs an inductive series element")
    ca = 1 / (omega * reactance)
    cb = cb_total - process.wires["rfout"] * corner.wire_factor
    return mim_design_value(process, corner, ca), mim_design_value(process, corner, cb)


def match_input(process, corner, sizes, devices):
    """Ls and Lg for Zin = Rs + j0 at 2.44 GHz on the whole network, by Newton steps from the estimate."""
    target = process.source_ohm

    def residual(values):
        trial = sizes.with_values(l_s=values[0], l_g=values[1])
        z = Amplifier(trial, devices, corner, process).input_impedance() - target
        return np.array([z.real, z.imag])

    values = np.array([sizes.l_s, sizes.l_g])
    for _ in range(MATCH_STEPS):
        error = residual(values)
        if np.abs(error).max() < 1e-4 * target:
            return sizes.with_values(l_s=values[0], l_g=values[1])
        jacobian = np.empty((2, 2))
        for column in range(2):
            step = np.zeros(2)
            step[column] = 1e-3 * values[column]
            jacobian[:, column] = (residual(values + step) - error) / step[column]
        values = values - np.linalg.solve(jacobian, error)
        if np.any(values <= 0):
            break
    raise BudgetError("the input match did not converge to 50 ohm")


def tune_d2(process, corner, sizes, devices, z1):
    """L1 resonates D2, and RD brings its real part to 1 / Z1."""
    rest = 1 / Amplifier(sizes, devices, corner, process, omit=("l1", "rd")).impedance("d2")
    l1 = inductor_for_susceptance(process, rest.imag, process.inductor_q)
    rd = 1 / (1 / z1 - rest.real - inductor_conductance(process, l1, process.inductor_q))
    if rd <= 0:
        raise BudgetError(f"the D2 node alone is below Z1 = {z1:.0f} ohm")
    return sizes.with_values(l_1=l1, r_d=rd)


def lout_for_loaded_q(process):
    """Q = R / (w Lout) at the drain load R."""
    return process.d3_load_ohm / (process.d3_loaded_q * process.omega)


def tune_output(process, corner, sizes, devices):
    """The tap in parallel with the loss of Lout makes the drain load, and Lout resonates D3 at the tank
    frequency."""
    tank = replace(process, frequency_hz=process.tank_frequency_hz)
    l_out = lout_for_loaded_q(tank)
    inductor = 1 / complex(process.inductor_loss(l_out), tank.omega * l_out)
    rest = 1 / Amplifier(sizes, devices, corner, tank, omit=("lout", "tap")).impedance("d3")
    conductance = 1 / process.d3_load_ohm - inductor.real
    if conductance <= 0:
        raise BudgetError(f"the loss of Lout alone is below the {process.d3_load_ohm:.0f} ohm drain load")
    c_a, c_b = tap(tank, corner, complex(conductance, -rest.imag - inductor.imag))
    return sizes.with_values(l_out=l_out, c_a=c_a, c_b=c_b)


def first_estimate(process, devices, corner):
    m1, m2, m3 = devices.m1, devices.m2, devices.m3
    cex = cex_for_current_gain(process, m1)
    cin = cin_block(process, m1, cex)
    ls = ls_for_real_part(process, m1, cex)
    lg = lg_for_resonance(process, m1, cex, cin, ls)
    z1 = d2_swing_limit(process, m2)
    k = divider_ratio(process, m3, z1, m3_current_gain(process))
    c1, cg3 = divider(process, m3, k)

    # narrow-band starting points, replaced by the exact steps
    d2 = (m2.drain_capacitance + process.wires["d2"] * corner.wire_factor + process.detector_load_f
          + k * (cg3 + m3.cgg_total))
    l1 = 1 / (process.omega ** 2 * d2)
    l_out = lout_for_loaded_q(process)
    d3 = m3.drain_capacitance + process.wires["d3"] * corner.wire_factor
    tap_conductance = 1 / process.d3_load_ohm - inductor_conductance(process, l_out, process.inductor_q)
    c_a, c_b = tap(process, corner, complex(tap_conductance, 1 / (process.omega * l_out) - process.omega * d3))
    return Sizes(
        m1_w=m1.spec.width, m1_ng=m1.spec.fingers, m2_w=m2.spec.width, m2_ng=m2.spec.fingers,
        m3_w=m3.spec.width, m3_ng=m3.spec.fingers,
        c_ex=mim_design_value(process, corner, cex), c_in=mim_design_value(process, corner, cin),
        c_1=mim_design_value(process, corner, c1), c_g3=mim_design_value(process, corner, cg3),
        c_2=mim_design_value(process, corner, c2_ac_ground(process, m3)),
        c_a=c_a, c_b=c_b, r_d=z1, l_g=lg, l_s=ls, l_1=l1, l_out=l_out,
        mim_density=process.mim_density,
    ), {"z1": z1, "k": k, "a": m3_current_gain(process)}


def measure_devices(process, header, folder):
    folder = Path(folder)
    m1_count, ratio = m1_fingers(process, header, folder)
    frequency = process.frequency_hz
    devices = Devices(
        m1=measure(m1_spec(process, m1_count), header, folder, frequency),
        m2=measure(m2_spec(process, m2_fingers(process, m1_count)), header, folder, frequency),
        m3=measure(m3_spec(process, process.m3_fingers), header, folder, frequency),
    )
    return devices, ratio


def design(process, corner, devices):
    """Sizes from the device tables: the estimate, then the exact steps in turn until they settle."""
    sizes, notes = first_estimate(process, devices, corner)
    for _ in range(PASSES):
        sizes = match_input(process, corner, sizes, devices)
        sizes = tune_d2(process, corner, sizes, devices, notes["z1"])
        sizes = tune_output(process, corner, sizes, devices)
    sizes = match_input(process, corner, sizes, devices)
    return Design(sizes, devices, notes)


def size(process, corner, header, folder):
    devices, ratio = measure_devices(process, header, folder)
    result = design(process, corner, devices)
    result.notes["m1_gm_over_id"] = ratio
    return result
