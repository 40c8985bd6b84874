import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, post, wave

ROOT = Path(__file__).resolve().parents[1]
TONE_HZ = 2.44e9
PERIOD = 1 / TONE_HZ


def write_table(path, columns):
    names, blocks = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            blocks += [values.real, values.imag]
        else:
            names.append(name)
            blocks.append(values)
    header = " " + "".join(f"{name:<16}" for name in names)
    np.savetxt(path, np.column_stack(blocks), fmt="% .8e", delimiter=" ", header=header, comments="")


def write_s2p(path, freq, s, z0=50):
    rows = [f" {f:.6e} " + " ".join(f"{value.real: .6e} {value.imag: .6e}" for value in (m[0, 0], m[1, 0], m[0, 1], m[1, 1]))
            for f, m in zip(freq, s)]
    path.write_text("!2-port S-parameter file\n" f"# Hz S RI R {z0}\n" + "\n".join(rows) + "\n")


def jittered_time(start, stop, step, seed=2):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, int(1.2 * (stop - start) / step) + 10) * step
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


def write_netlist(folder, edit=lambda text: text):
    """The schematic netlist of lna_core as a run's folder holds it, from the block files."""
    text = "\n".join(path.read_text() for path in sorted((ROOT / "circuits").glob("lna*.spice")))
    (folder / "cells.spice").write_text(edit(text))
    return folder


def garble(path):
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].split()[0]
    path.write_text("\n".join(lines) + "\n")


def run(bench, folder, capsys):
    code = post.main([bench, "--dir", str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


# sp

BAND = np.linspace(2.40e9, 2.48e9, 17)
WIDE = 1e8 * 10 ** (np.arange(416) / 200)


def band_s(freq, rising=True):
    s11_db = np.linspace(-20, -12, freq.size) if rising else np.linspace(-12, -20, freq.size)
    s = np.zeros((freq.size, 2, 2), complex)
    s[:, 0, 0] = 10 ** (s11_db / 20) * np.exp(1j * np.linspace(0, 2, freq.size))
    s[:, 1, 0] = 10 ** (16 / 20) * np.exp(-1j)
    s[:, 0, 1] = 0.01
    s[:, 1, 1] = -10 ** (-10 / 20)
    return s


def wide_s(freq, worst):
    s = np.zeros((freq.size, 2, 2), complex)
    s[:, 0, 0], s[:, 1, 1], s[:, 0, 1], s[:, 1, 0] = 0.2, 0.2, 0.05, 3.0
    s[worst, 0, 0], s[worst, 1, 1] = 0.5j, 0.4j
    return s


def sp_folder(folder, rising=True, worst=3, band=BAND, wide=WIDE, z0=50):
    write_s2p(folder / "band.s2p", band, band_s(band, rising), z0)
    write_s2p(folder / "wide.s2p", wide, wide_s(wide, worst))
    return folder


@pytest.mark.parametrize("rising, worst", [(True, 3), (False, 410)])
def test_sp_figures(tmp_path, capsys, rising, worst):
    code, out, err = run("sp", sp_folder(tmp_path, rising, worst), capsys)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["s21_db", "s11_max_db", "s22_db", "k_min", "delta_max"]
    assert found["s21_db"] == pytest.approx(16.0, abs=1e-4)
    assert found["s11_max_db"] == pytest.approx(-12.0, abs=1e-4)
    assert found["s22_db"] == pytest.approx(-10.0, abs=1e-4)
    assert found["k_min"] == pytest.approx(0.7125 / 0.3, abs=1e-4)
    assert found["delta_max"] == pytest.approx(0.35, abs=1e-5)


def test_sp_refuses_a_log_band_sweep(tmp_path, capsys):
    band = WIDE[(WIDE > 2.3e9) & (WIDE < 2.6e9)]
    code, out, err = run("sp", sp_folder(tmp_path, band=np.union1d(band, [2.40e9, 2.44e9, 2.48e9])), capsys)
    assert code == 1 and out == ""
    assert "band.s2p: s11_max_db: a gap of" in err and "wider than the 5 MHz step" in err


@pytest.mark.parametrize("wide, reason", [
    (WIDE[WIDE <= 1.0001e10], "spans 0.1 to 10 GHz"),
    (WIDE[WIDE >= 1.2e8], "spans 0.1202"),
    (np.append(WIDE[::2], WIDE[-1]), "coarser than 200 points a decade"),
])
def test_sp_refuses_a_short_or_coarse_wide_sweep(tmp_path, capsys, wide, reason):
    code, out, err = run("sp", sp_folder(tmp_path, wide=wide, worst=1), capsys)
    assert code == 1 and out == ""
    assert reason in err


def test_sp_refuses_another_reference_impedance(tmp_path, capsys):
    code, out, err = run("sp", sp_folder(tmp_path, z0=75), capsys)
    assert code == 1 and "not 50 ohm" in err


# noise

BOLTZMANN = 1.380649e-23


def noise_folder(folder, factors, freq=BAND):
    inoise = np.sqrt(4 * BOLTZMANN * 290 * 50 * np.asarray(factors))
    write_table(folder / "noise.dat", {"frequency": freq, "inoise_spectrum": inoise})
    return folder


@pytest.mark.parametrize("worst", [0, 16])
def test_noise_figures(tmp_path, capsys, worst):
    factors = np.full(BAND.size, 10 ** 0.25)
    factors[worst] = 2.0
    code, out, err = run("noise", noise_folder(tmp_path, factors), capsys)
    assert code == 0, err
    assert figures(out) == pytest.approx({"nf_max_db": 10 * math.log10(2), "nf_db": 2.5}, abs=1e-5)


def test_noise_refuses_a_coarse_band(tmp_path, capsys):
    freq = np.linspace(2.40e9, 2.48e9, 9)
    code, out, err = run("noise", noise_folder(tmp_path, np.full(9, 1.5), freq), capsys)
    assert code == 1 and out == "" and "10 MHz" in err


def test_noise_refuses_a_complex_column(tmp_path, capsys):
    inoise = np.full(BAND.size, 1.2e-9) * (1 + 0j)
    write_table(tmp_path / "noise.dat", {"frequency": BAND, "inoise_spectrum": inoise})
    code, _, err = run("noise", tmp_path, capsys)
    assert code == 1 and "complex" in err


# p1db

A1, A3 = 2.0, 72.5
VDD = 2.5


def staircase(levels, hold=12e-9, ramp=0.2e-9):
    times, values = [0.0, 1e-9], [0.0, 0.0]
    for level in levels:
        times += [times[-1] + ramp, times[-1] + ramp + hold]
        values += [level, level]
    return np.array(times), np.array(values)


def p1db_folder(folder, pin, amplifier=lambda x: A1 * x - A3 * x ** 3, excess=0.0, tau=1e-9, trip_step=None,
                drift_step=None):
    """A staircase through the amplifier, with the latch of the detector rising in the middle of step trip_step and
    the gain drifting by half over each step from drift_step on."""
    corners_t, corners_y = staircase(np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(pin) / 10)))
    t = jittered_time(0, corners_t[-1], PERIOD / 25)
    tone = np.interp(t, corners_t, corners_y)
    rfout = amplifier(tone * np.sin(2 * np.pi * TONE_HZ * t + 0.3))

    # gain that starts each step high by excess and settles with tau, as a bias that moves with the level
    step_starts = corners_t[2::2]
    since = t - step_starts[np.clip(np.searchsorted(step_starts, t, side="right") - 1, 0, None)]
    rfout = rfout * (1 + excess * np.exp(-np.clip(since, 0, None) / tau) * (t >= step_starts[0]))
    if drift_step is not None:
        rfout = rfout * (1 - 0.5 * np.clip(since, 0, None) / 12e-9 * (t >= step_starts[drift_step]))
    strong = np.zeros(t.size)
    if trip_step is not None:
        strong[t >= (corners_t[2 + 2 * trip_step] + corners_t[3 + 2 * trip_step]) / 2] = VDD
    write_table(folder / "p1db.dat", {"time": t, "vdd_v": np.full(t.size, VDD), "tone_v": tone, "rfout_v": rfout,
                                      "strong_v": strong})
    return folder


def cubic_p1db(pin):
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (pin / 10))
    target = (A1 - 0.75 * A3 * emf[0] ** 2) * 10 ** (-1 / 20)
    return 10 * math.log10((A1 - target) / (0.75 * A3) / (8 * 50) / 1e-3)


def test_p1db_of_a_cubic(tmp_path, capsys):
    pin = np.arange(-40.0, -14.0, 0.5)
    code, out, err = run("p1db", p1db_folder(tmp_path, pin), capsys)
    assert code == 0, err

    first = A1 - 0.75 * A3 * np.sqrt(8 * 50 * 1e-3 * 10 ** (pin[0] / 10)) ** 2
    found = figures(out)
    assert found["p1db_dbm"] == pytest.approx(cubic_p1db(pin), abs=0.1)
    assert found["gain_db"] == pytest.approx(20 * math.log10(first) + 10 * math.log10(4), abs=0.02)
    assert found["trip_dbm"] == 100 and found["trip_first"] == 0


@pytest.mark.parametrize("offset", [-6, 0, 1, 4])
def test_p1db_trip_against_the_compression_point(tmp_path, capsys, offset):
    pin = np.arange(-40.0, -14.0, 0.5)
    compressed = int(np.argmax(pin >= cubic_p1db(pin)))
    code, out, err = run("p1db", p1db_folder(tmp_path, pin, trip_step=compressed + offset), capsys)
    assert code == 0, err
    found = figures(out)
    assert found["trip_dbm"] == pytest.approx(pin[compressed + offset], abs=1e-3)

    # a trip in or before the step 1 dB down leaves the last step before it as the point
    assert found["trip_first"] == (offset <= 0)
    expected = cubic_p1db(pin) if offset > 0 else pin[compressed + offset - 1]
    assert found["p1db_dbm"] == pytest.approx(expected, abs=0.1 if offset > 0 else 1e-3)


def test_p1db_reads_no_step_after_the_compression_point(tmp_path, capsys):
    pin = np.arange(-40.0, -14.0, 0.5)
    compressed = int(np.argmax(pin >= cubic_p1db(pin)))
    code, out, err = run("p1db", p1db_folder(tmp_path, pin, drift_step=compressed + 1), capsys)
    assert code == 0, err
    assert figures(out)["p1db_dbm"] == pytest.approx(cubic_p1db(pin), abs=0.1)

    # the step in which the detector trips, and those after it, are not read
    code, out, err = run("p1db", p1db_folder(tmp_path, pin, drift_step=compressed - 3, trip_step=compressed - 3), capsys)
    assert code == 0, err
    assert figures(out)["p1db_dbm"] == pytest.approx(pin[compressed - 4], abs=1e-3)


def test_p1db_low_reads_no_latch(tmp_path, capsys):
    pin = np.arange(-40.0, -14.0, 0.5)
    p1db_folder(tmp_path, pin)
    columns = wave.read_table(tmp_path / "p1db.dat")
    write_table(tmp_path / "p1db.dat", {name: columns[name] for name in ("time", "tone_v", "rfout_v")})
    code, out, err = run("p1db_low", tmp_path, capsys)
    assert code == 0, err
    assert list(figures(out)) == ["p1db_dbm", "gain_db"]
    assert figures(out)["p1db_dbm"] == pytest.approx(cubic_p1db(pin), abs=0.1)

    code, out, err = run("p1db", tmp_path, capsys)
    assert code == 1 and out == "" and "no column 'vdd_v'" in err


@pytest.mark.parametrize("excess", [0.3, -0.3])
def test_p1db_reads_the_settled_gain_of_each_step(tmp_path, capsys, excess):
    pin = np.arange(-40.0, -14.0, 0.5)
    code, out, err = run("p1db", p1db_folder(tmp_path, pin, excess=excess, tau=0.7e-9), capsys)
    assert code == 0, err
    settled_code, settled_out, _ = run("p1db", p1db_folder(tmp_path, pin), capsys)
    assert settled_code == 0
    assert figures(out) == pytest.approx(figures(settled_out), abs=0.02)


def test_p1db_refuses_a_step_that_has_not_settled(tmp_path, capsys):
    pin = np.arange(-40.0, -14.0, 0.5)
    code, out, err = run("p1db", p1db_folder(tmp_path, pin, excess=0.3, tau=3e-9), capsys)
    assert code == 1 and out == "" and "has not settled" in err


def test_p1db_refuses_a_falling_staircase(tmp_path, capsys):
    code, out, err = run("p1db", p1db_folder(tmp_path, np.arange(-14.0, -40.0, -2.0)), capsys)
    assert code == 1 and out == "" and "do not increase" in err


def test_p1db_refuses_a_sweep_that_never_compresses(tmp_path, capsys):
    code, out, err = run("p1db", p1db_folder(tmp_path, np.arange(-40.0, -30.0, 2.0)), capsys)
    assert code == 1 and out == "" and "short of the 1 dB" in err


def test_p1db_refuses_a_single_level(tmp_path, capsys):
    code, out, err = run("p1db", p1db_folder(tmp_path, [-30.0]), capsys)
    assert code == 1 and out == "" and "holds 1 levels" in err


# tran

RAMP_S = 100e-9
SUPPLY_A = 1.4e-3


def tran_folder(folder, tau=300e-9, overshoot=False, tone_at=6e-6, emf=0.01, gain=3.16, ripple=0.0, rise=0.0):
    coarse = np.arange(0, tone_at, 1e-9)
    t = np.concatenate((coarse, jittered_time(tone_at, tone_at + 20e-9, PERIOD / 25)[1:]))
    vdd = 2.5 * np.clip(t / RAMP_S, 0, 1)
    ramp_end = 0.99 * RAMP_S
    after = np.exp(-np.clip(t - ramp_end, 0, None) / tau)
    if overshoot:
        supply = np.where(t < ramp_end, 1.5 * SUPPLY_A * t / ramp_end, SUPPLY_A * (1 + 0.5 * after))
    else:
        supply = np.where(t < ramp_end, 0.1 * SUPPLY_A * t / ramp_end, SUPPLY_A * (1 - 0.9 * after))
    supply *= 1 + ripple * np.sin(2 * np.pi * 10e6 * t)
    tone = np.interp(t, [0, tone_at, tone_at + 1e-9, t[-1]], [0, 0, emf, emf])
    rfout = gain * tone * np.sin(2 * np.pi * TONE_HZ * t + 0.5)
    if rise:
        rfout *= 1 - np.exp(-np.clip(t - tone_at, 0, None) / rise)
    write_table(folder / "tran.dat", {"time": t, "supply_a": supply, "vdd_v": vdd, "tone_v": tone, "rfout_v": rfout})
    return folder


@pytest.mark.parametrize("overshoot, spread", [(False, 45), (True, 25)])
def test_tran_figures(tmp_path, capsys, overshoot, spread):
    code, out, err = run("tran", tran_folder(tmp_path, overshoot=overshoot), capsys)
    assert code == 0, err
    found = figures(out)
    assert found["settle_ns"] == pytest.approx(300 * math.log(spread), abs=0.5)
    assert found["gain_db"] == pytest.approx(20 * math.log10(3.16) + 10 * math.log10(4), abs=0.02)


def test_tran_gain_of_a_tone_that_builds_up(tmp_path, capsys):
    # a window from the onset would read about 0.45 dB low here
    code, out, err = run("tran", tran_folder(tmp_path, rise=1e-9), capsys)
    assert code == 0, err
    assert figures(out)["gain_db"] == pytest.approx(20 * math.log10(3.16) + 10 * math.log10(4), abs=0.02)


def test_tran_refuses_a_tone_still_building_up(tmp_path, capsys):
    code, out, err = run("tran", tran_folder(tmp_path, rise=5e-9), capsys)
    assert code == 1 and out == "" and "has not settled" in err


def test_tran_refuses_a_tone_too_soon_after_the_ramp(tmp_path, capsys):
    code, out, err = run("tran", tran_folder(tmp_path, tone_at=250e-9), capsys)
    assert code == 1 and out == "" and "less than 200 ns" in err


def test_tran_refuses_a_supply_that_never_settles(tmp_path, capsys):
    code, out, err = run("tran", tran_folder(tmp_path, ripple=0.05), capsys)
    assert code == 1 and out == ""
    assert "never settles" in err or "too soon to show that it holds" in err


def test_tran_refuses_a_record_without_a_tone(tmp_path, capsys):
    tran_folder(tmp_path, emf=0.0)
    code, out, err = run("tran", tmp_path, capsys)
    assert code == 1 and out == "" and "no tone" in err


# powerup

def powerup_folder(folder, ramp=200e-6, gain=3.16, name="powerup.dat"):
    tone_at = ramp + 5e-6
    coarse = np.linspace(0, tone_at, 4001)[:-1]
    t = np.concatenate((coarse, jittered_time(tone_at, tone_at + 20e-9, PERIOD / 25)))
    vdd = 2.5 * np.clip(t / ramp, 0, 1)
    supply = np.where(t < 0.99 * ramp, 0.1 * SUPPLY_A * t / ramp, SUPPLY_A)
    tone = np.interp(t, [0, tone_at, tone_at + 0.2e-9, t[-1]], [0, 0, 0.01, 0.01])
    rfout = gain * tone * np.sin(2 * np.pi * TONE_HZ * t + 0.5)
    write_table(folder / name, {"time": t, "supply_a": supply, "vdd_v": vdd, "tone_v": tone, "rfout_v": rfout})
    return folder


@pytest.mark.parametrize("ramp, gain", [(200e-6, 3.16), (2e-6, 3.16), (200e-6, 0.2)])
def test_powerup_gain_after_a_slow_ramp(tmp_path, capsys, ramp, gain):
    code, out, err = run("powerup", powerup_folder(tmp_path, ramp=ramp, gain=gain), capsys)
    assert code == 0, err
    assert figures(out)["gain_db"] == pytest.approx(20 * math.log10(gain) + 10 * math.log10(4), abs=0.02)


def test_powerup_reads_its_own_record(tmp_path, capsys):
    powerup_folder(tmp_path, name="tran.dat")
    code, out, err = run("powerup", tmp_path, capsys)
    assert code == 1 and out == "" and "powerup.dat: no such table" in err


# op

ON_A = 1.4e-3
EDGE_SPIKE_A = -20e-6


def op_columns(taus=(100e-9, 150e-9), offs=(2e-6, 5e-6), spikes=(1.02e-6, 4.02e-6),
               bursts=((3e-6, 3.05e-6), (7.6e-6, 7.65e-6)), edges=(1e-6, 4e-6, 6e-6), gains=(6.0, 5.0),
               settled=(ON_A, ON_A)):
    t = np.arange(0, 8e-6 + 0.5e-9, 1e-9)
    vdd = 2.5 * np.clip(t / 100e-9, 0, 1)
    gate_t, gate_y = [0.0], [0.0]
    for index, edge in enumerate(edges):
        gate_t += [edge, edge + 2e-9]
        gate_y += [index % 2, 1 - index % 2]
    gate_t.append(8e-6)
    gate_y.append(gate_y[-1])
    en = vdd * np.interp(t, gate_t, gate_y)

    crossings = [edge + 1e-9 for edge in edges]
    supply = offs[0] * vdd / 2.5
    if len(edges) == 3:
        rise1, fall, rise2 = crossings
        phase = (t >= rise1) & (t < fall)
        supply = np.where(phase, settled[0] - (settled[0] - offs[0]) * np.exp(-(t - rise1) / taus[0]), supply)
        phase = (t >= fall) & (t < rise2)
        supply = np.where(phase, offs[1] + (settled[0] - offs[1]) * np.exp(-np.clip(t - fall, 0, None) / 5e-9), supply)
        phase = t >= rise2
        supply = np.where(phase, settled[1] - (settled[1] - offs[1]) * np.exp(-(t - rise2) / taus[1]), supply)

    # each EN edge draws a displacement spike that an off-current window must leave out
    for edge in edges:
        supply = supply + EDGE_SPIKE_A * np.clip(1 - np.abs(t - edge - 1e-9) / 2e-9, 0, None)

    # a tone shifts the supply current, so a settled value taken over a burst would be off by 10%
    tone = np.zeros(t.size)
    rfout = np.zeros(t.size)
    fine = np.arange(0, 8e-6, PERIOD / 25)
    for (start, stop), gain in zip(bursts, gains):
        burst = np.interp(t, [start, start + 1e-9, stop, stop + 1e-9], [0, 0.01, 0.01, 0], left=0, right=0)
        tone += burst
        rfout += gain * burst * np.sin(2 * np.pi * TONE_HZ * t + 0.4)
    supply = supply * (1 + 10 * tone)

    # the bursts get the fine steps that a tone needs
    inside = np.zeros(fine.size, bool)
    for start, stop in bursts:
        inside |= (fine > start - 2e-9) & (fine < stop + 2e-9)
    fine_t = np.union1d(t, fine[inside])
    columns = {"time": fine_t}
    for name, values in (("supply_a", supply), ("vdd_v", vdd), ("en_v", en), ("tone_v", tone)):
        columns[name] = np.interp(fine_t, t, values)
    rfout = np.zeros(fine_t.size)
    for (start, stop), gain in zip(bursts, gains):
        burst = np.interp(fine_t, [start, start + 1e-9, stop, stop + 1e-9], [0, 0.01, 0.01, 0], left=0, right=0)
        rfout += gain * burst * np.sin(2 * np.pi * TONE_HZ * fine_t + 0.4)
    columns["rfout_v"] = rfout

    scale = columns["vdd_v"] / 2.5
    bump = np.clip(1 - np.abs(fine_t - 1.05e-6) / 10e-9, 0, None)
    columns["x_v"] = 0.95 * scale + 0.15 * bump

    # the widest sg13_lv pair spikes from 0.95 to 1.15 V at one EN edge and the widest sg13_hv pair from the supply
    # to 2.9 V at another
    lv_spike, hv_spike = (np.clip(1 - np.abs(fine_t - time) / 5e-9, 0, None) for time in spikes)
    columns["lv_widest_v"] = 0.95 * scale + 0.2 * lv_spike
    columns["lv_lowest_v"] = -0.05 * scale
    columns["hv_widest_v"] = 2.5 * scale + 0.4 * hv_spike
    return columns, crossings


def reference_columns(operating=ON_A, tau=200e-9, ripple=0.0):
    t = np.arange(0, 3e-6 + 0.5e-9, 1e-9)
    vdd = 2.5 * np.clip(t / 100e-9, 0, 1)
    supply = operating * (1 - np.exp(-t / tau)) * (1 + ripple * np.sin(2 * np.pi * 10e6 * t))
    return {"time": t, "supply_a": supply, "vdd_v": vdd}


def op_folder(folder, reference=None, **options):
    columns, _ = op_columns(**options)
    write_table(folder / "op.dat", columns)
    write_table(folder / "op_reference.dat", reference or reference_columns())
    return write_netlist(folder)


def restart(tau, off):
    """Settling of ON_A - (ON_A - off) exp(-t / tau) into 2% of ON_A."""
    return tau * math.log((ON_A - off) / (0.02 * ON_A))


@pytest.mark.parametrize("taus, offs, spikes, gains", [
    ((100e-9, 150e-9), (2e-6, 5e-6), (1.02e-6, 4.02e-6), (6.0, 5.0)),
    ((150e-9, 100e-9), (5e-6, 2e-6), (4.02e-6, 1.02e-6), (5.0, 6.0)),
])
def test_op_figures(tmp_path, capsys, taus, offs, spikes, gains):
    code, out, err = run("op", op_folder(tmp_path, taus=taus, offs=offs, spikes=spikes, gains=gains), capsys)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["power_mw", "v_shared_max_v", "lv_vmax_v", "hv_vmax_v", "off_current_ua", "restart_ns",
                           "restart_gain_db"]
    assert found["power_mw"] == pytest.approx(ON_A * 2.5 * 1e3, rel=1e-4)
    assert found["v_shared_max_v"] == pytest.approx(1.10, abs=1e-6)
    assert found["lv_vmax_v"] == pytest.approx(1.15, abs=1e-6)
    assert found["hv_vmax_v"] == pytest.approx(2.9, abs=1e-6)
    assert found["restart_ns"] == pytest.approx(restart(150e-9, 5e-6) * 1e9, abs=0.5)
    assert found["restart_gain_db"] == pytest.approx(20 * math.log10(5.0) + 10 * math.log10(4), abs=0.02)
    assert found["off_current_ua"] == pytest.approx(5.0, rel=1e-3)


def test_op_restart_that_settles_short_of_the_operating_current(tmp_path, capsys):
    # A restart that settles at its own level, 10% under the current with EN high from power-up,
    # has not restarted: the delay reads as the whole time from the edge to the tone.
    code, out, err = run("op", op_folder(tmp_path, settled=(ON_A, 0.9 * ON_A)), capsys)
    assert code == 0, err
    assert figures(out)["restart_ns"] == pytest.approx((7.6e-6 - 6.001e-6) * 1e9, abs=1.5)

    code, out, err = run("op", op_folder(tmp_path, settled=(0.9 * ON_A, ON_A)), capsys)
    assert code == 0, err
    assert figures(out)["restart_ns"] == pytest.approx((3e-6 - 1.001e-6) * 1e9, abs=1.5)


def test_op_dead_restart_reads_over_the_limit(tmp_path, capsys):
    code, out, err = run("op", op_folder(tmp_path, settled=(2e-6, 5e-6), gains=(0.01, 0.01)), capsys)
    assert code == 0, err
    found = figures(out)
    assert found["restart_ns"] > 1900
    assert found["restart_gain_db"] == pytest.approx(20 * math.log10(0.01) + 10 * math.log10(4), abs=0.05)


def test_op_refuses_a_reference_that_never_turned_on(tmp_path, capsys):
    code, out, err = run("op", op_folder(tmp_path, reference=reference_columns(operating=5e-6)), capsys)
    assert code == 1 and out == "" and "never turned on" in err


def test_op_refuses_a_reference_that_has_not_settled(tmp_path, capsys):
    code, out, err = run("op", op_folder(tmp_path, reference=reference_columns(ripple=0.05)), capsys)
    assert code == 1 and out == "" and "op_reference.dat" in err and "has not settled" in err


def test_op_refuses_a_tone_that_has_not_settled(tmp_path, capsys):
    columns, _ = op_columns()
    t = columns["time"]
    late = (t > 7.6e-6) & (t < 7.66e-6)
    columns["rfout_v"] = np.where(late, columns["rfout_v"] * (1 + (t - 7.6e-6) / 10e-9), columns["rfout_v"])
    write_table(tmp_path / "op.dat", columns)
    write_table(tmp_path / "op_reference.dat", reference_columns())
    code, out, err = run("op", write_netlist(tmp_path), capsys)
    assert code == 1 and out == "" and "has not settled" in err


def test_op_lv_spread_without_a_spike(tmp_path, capsys):
    columns, _ = op_columns()
    columns["lv_widest_v"] = columns["vdd_v"] * 0.95 / 2.5
    write_table(tmp_path / "op.dat", columns)
    write_table(tmp_path / "op_reference.dat", reference_columns())
    code, out, err = run("op", write_netlist(tmp_path), capsys)
    assert code == 0, err
    assert figures(out)["lv_vmax_v"] == pytest.approx(0.95, abs=1e-6)


def test_op_refuses_a_record_without_a_rising_edge(tmp_path, capsys):
    code, out, err = run("op", op_folder(tmp_path, edges=(0.0,)), capsys)
    assert code == 1 and out == "" and ("never rises" in err or "never low" in err)


def test_op_refuses_a_record_without_a_tone(tmp_path, capsys):
    code, out, err = run("op", op_folder(tmp_path, bursts=()), capsys)
    assert code == 1 and out == "" and "no tone" in err


def test_op_refuses_a_tone_outside_the_first_enable_phase(tmp_path, capsys):
    code, out, err = run("op", op_folder(tmp_path, bursts=((5e-6, 5.05e-6), (7.6e-6, 7.65e-6))), capsys)
    assert code == 1 and out == "" and "no tone starts in the first EN-high phase" in err


@pytest.mark.parametrize("column", ["lv_widest_v", "lv_lowest_v", "hv_widest_v"])
def test_op_refuses_a_missing_rated_column(tmp_path, capsys, column):
    op_folder(tmp_path)
    columns, _ = op_columns()
    del columns[column]
    write_table(tmp_path / "op.dat", columns)
    code, out, err = run("op", tmp_path, capsys)
    assert code == 1 and out == "" and f"op.dat: no column '{column}'" in err


def test_op_refuses_a_netlist_that_lacks_a_listed_device(tmp_path, capsys):
    op_folder(tmp_path)
    write_netlist(tmp_path, lambda text: text.replace("xstn t ens vss vss", "xstn t ens vdd vss"))
    code, out, err = run("op", tmp_path, capsys)
    assert code == 1 and out == ""
    assert "cells.spice: the run's netlist lacks sg13_hv_nmos xbias.xstn (xbias.t ens vss vss)" in err

    (tmp_path / "cells.spice").unlink()
    code, out, err = run("op", tmp_path, capsys)
    assert code == 1 and out == "" and "cells.spice: no such netlist" in err


def test_enable_phases_from_the_ramp_end():
    columns, crossings = op_columns()
    phases = post._enable_phases(columns["time"], columns["en_v"] - columns["vdd_v"] / 2, 99e-9)
    assert [(high, rising) for _, _, high, rising in phases] == [(False, False), (True, True), (False, False), (True, True)]
    assert [start for start, _, _, _ in phases[1:]] == pytest.approx(crossings, abs=1e-12)


# every mode

FOLDERS = {
    "sp": lambda folder: sp_folder(folder),
    "noise": lambda folder: noise_folder(folder, np.full(BAND.size, 1.5)),
    "p1db": lambda folder: p1db_folder(folder, np.arange(-40.0, -14.0, 2.0)),
    "p1db_low": lambda folder: p1db_folder(folder, np.arange(-40.0, -14.0, 2.0)),
    "tran": lambda folder: tran_folder(folder),
    "powerup": lambda folder: powerup_folder(folder),
    "op": lambda folder: op_folder(folder),
}
FILES = {"sp": ["band.s2p", "wide.s2p"], "noise": ["noise.dat"], "p1db": ["p1db.dat"], "p1db_low": ["p1db.dat"],
         "tran": ["tran.dat"], "powerup": ["powerup.dat"],
         "op": ["op.dat", "op_reference.dat"]}


@pytest.mark.parametrize("bench, name", [(bench, name) for bench, names in FILES.items() for name in names])
def test_missing_file(tmp_path, capsys, bench, name):
    FOLDERS[bench](tmp_path)
    (tmp_path / name).unlink()
    code, out, err = run(bench, tmp_path, capsys)
    assert code == 1 and out == ""
    assert err.startswith(f"measure.post {bench}: ") and name in err and "no such" in err


@pytest.mark.parametrize("bench, name", [(bench, name) for bench, names in FILES.items() for name in names])
def test_garbled_file(tmp_path, capsys, bench, name):
    FOLDERS[bench](tmp_path)
    garble(tmp_path / name)
    code, out, err = run(bench, tmp_path, capsys)
    assert code == 1 and out == ""
    assert name in err and ("columns where" in err or "values where" in err)


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["sp"]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_an_infinite_figure_is_refused(tmp_path, capsys):
    sp_folder(tmp_path)
    freq = WIDE
    s = wide_s(freq, 3)
    s[:, 0, 1] = 0
    write_s2p(tmp_path / "wide.s2p", freq, s)
    code, out, err = run("sp", tmp_path, capsys)
    assert code == 1 and out == "" and "k_min is not finite" in err


def test_command_line_reads_signoff_dir(tmp_path):
    noise_folder(tmp_path, np.full(BAND.size, 1.5))
    environment = os.environ | {"SIGNOFF_DIR": str(tmp_path)}
    done = subprocess.run([sys.executable, "-m", "measure.post", "noise"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == f"nf_max_db = {10 * math.log10(1.5):.6g}\nnf_db = {10 * math.log10(1.5):.6g}\n"
    assert done.stderr == ""

    (tmp_path / "noise.dat").unlink()
    done = subprocess.run([sys.executable, "-m", "measure.post", "noise"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert "noise.dat: no such table" in done.stderr
