import argparse
import contextlib
import math
import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure import MeasureError, rf, touchstone, wave

TONE_HZ = 2.44e9
PORT_OHM = 50.0
BAND_START_HZ = 2.40e9
BAND_STOP_HZ = 2.48e9
BAND_STEP_HZ = 5e6
WIDE_START_HZ = 0.1e9
WIDE_STOP_HZ = 12e9
WIDE_SPAN_TOLERANCE = 0.01
WIDE_POINTS_PER_DECADE = 200
SUPPLY_UP_FRACTION = 0.99
SETTLE_TOLERANCE = 0.02
FINAL_WINDOW_S = 200e-9
PHASE_WINDOW_S = 500e-9
OFF_WINDOW_FRACTION = 0.2
P1DB_WINDOW_FRACTION = 0.4
QUIET_WINDOW_S = 200e-9
QUIET_RING_DOWN_S = 1.5e-6
QUIET_STEP_FRACTION = 0.005
QUIET_STEP_DELAY_S = 500e-9
QUIET_HOLD_FRACTION = 0.001
QUIET_LARGEST_STEP_S = 1 / (4 * WIDE_STOP_HZ)
LV_COLUMN = re.compile(r"lv_(.+)_([dgsb])")


class Phase(NamedTuple):
    start: float
    stop: float
    high: bool
    rising: bool


def sp(folder):
    path = folder / "band.s2p"
    freq, s = _s2p(path)
    figures = {}
    with _about(path, "s21_db"):
        figures["s21_db"] = _db(rf.at(freq, s[:, 1, 0], TONE_HZ))
    with _about(path, "s11_max_db"):
        _, s11 = rf.in_band(freq, s[:, 0, 0], BAND_START_HZ, BAND_STOP_HZ, BAND_STEP_HZ)
        figures["s11_max_db"] = np.max(_db(s11))
    with _about(path, "s22_db"):
        figures["s22_db"] = _db(rf.at(freq, s[:, 1, 1], TONE_HZ))

    figures.update(_stability(folder / "wide.s2p"))
    return figures


def sp_package(folder):
    return _stability(folder / "wide.s2p")


def quiet(folder):
    path = folder / "quiet.dat"
    table = wave.read_table(path, ["time", "supply_v", "rfout_v"])
    t, supply, rfout = _real(table, "time"), _real(table, "supply_v"), _real(table, "rfout_v")

    with _about(path, "rfout_pp_mv and kick_pp_mv"):
        if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
            raise MeasureError("the time of the record does not increase")
        ramp_end = _ramp_end(t, supply)
        final = supply[-1]
        later = t >= ramp_end + QUIET_STEP_DELAY_S
        if not np.any(np.abs(supply[later] - final) >= QUIET_STEP_FRACTION * final):
            raise MeasureError(f"the supply takes no step of {QUIET_STEP_FRACTION:.1%} or more from "
                               f"{QUIET_STEP_DELAY_S * 1e9:g} ns after its ramp on, so nothing disturbs the amplifier "
                               f"once it is biased")
        moving = np.nonzero(np.abs(supply - final) > QUIET_HOLD_FRACTION * final)[0]
        kick = float(t[moving[-1] + 1])
        start = t[-1] - QUIET_WINDOW_S
        if start - kick < QUIET_RING_DOWN_S:
            raise MeasureError(f"the supply holds its last value for {(start - kick) * 1e9:.4g} ns before the last "
                               f"{QUIET_WINDOW_S * 1e9:g} ns, less than the {QUIET_RING_DOWN_S * 1e9:g} ns "
                               f"that a stable amplifier is given to ring down")

        inside = t >= start
        widest = np.max(np.diff(t[inside])) if np.count_nonzero(inside) > 1 else math.inf
        if widest > QUIET_LARGEST_STEP_S:
            raise MeasureError(f"a time step of {widest * 1e12:.4g} ps in the last {QUIET_WINDOW_S * 1e9:g} ns is "
                               f"coarser than a quarter period at {WIDE_STOP_HZ / 1e9:g} GHz")
        ringing = (t >= kick) & (t <= kick + QUIET_WINDOW_S)
        return {"rfout_pp_mv": np.ptp(rfout[inside]) * 1e3, "kick_pp_mv": np.ptp(rfout[ringing]) * 1e3}


def noise(folder):
    path = folder / "noise.dat"
    table = wave.read_table(path, ["frequency", "inoise_spectrum"])
    freq, inoise = _real(table, "frequency"), _real(table, "inoise_spectrum")
    with _about(path, "nf_max_db and nf_db"):
        figure = rf.noise_figure_db(inoise, PORT_OHM)
    with _about(path, "nf_max_db"):
        _, band = rf.in_band(freq, figure, BAND_START_HZ, BAND_STOP_HZ, BAND_STEP_HZ)
    with _about(path, "nf_db"):
        return {"nf_max_db": np.max(band), "nf_db": rf.at(freq, figure, TONE_HZ)}


def p1db(folder):
    path = folder / "p1db.dat"
    table = wave.read_table(path, ["time", "tone_v", "rfout_v"])
    t, tone, rfout = _real(table, "time"), _real(table, "tone_v"), _real(table, "rfout_v")

    with _about(path, "p1db_dbm"):
        levels = wave.plateaus(t, tone)
        if len(levels) < 2:
            raise MeasureError(f"tone_v holds {len(levels)} levels of 2 ns or more, where a compression sweep needs several")
        pin, gain = [], []
        for start, stop, level in levels:
            amplitude = wave.tone_amplitude(t, rfout, TONE_HZ, stop - P1DB_WINDOW_FRACTION * (stop - start), stop)
            pin.append(wave.available_power_dbm(level, PORT_OHM))
            gain.append(wave.load_power_dbm(amplitude, PORT_OHM) - pin[-1])
        return {"p1db_dbm": wave.compression_point(pin, gain), "gain_db": gain[0]}


def tran(folder):
    path = folder / "tran.dat"
    table = wave.read_table(path, ["time", "supply_a", "vdd_v", "tone_v", "rfout_v"])
    t, supply = _real(table, "time"), _real(table, "supply_a")
    tone, rfout = _real(table, "tone_v"), _real(table, "rfout_v")

    with _about(path, "settle_ns"):
        ramp_end = _ramp_end(t, _real(table, "vdd_v"))
        tone_start = _tone_onsets(t, tone)[0]
        if tone_start - FINAL_WINDOW_S < ramp_end:
            raise MeasureError(f"the tone starts {(tone_start - ramp_end) * 1e9:.4g} ns after the supply ramp ends, "
                               f"leaving less than {FINAL_WINDOW_S * 1e9:g} ns for the final supply current")
        final = wave.window_mean(t, supply, tone_start - FINAL_WINDOW_S, tone_start)
        before = t <= tone_start
        settle = wave.settle_time(t[before], supply[before], ramp_end, final, SETTLE_TOLERANCE)

    with _about(path, "gain_db"):
        held = [plateau for plateau in wave.plateaus(t, tone) if plateau[0] >= tone_start]
        if not held:
            raise MeasureError("tone_v never holds a level for 2 ns after the tone starts")
        start, stop, level = held[0]
        amplitude = wave.tone_amplitude(t, rfout, TONE_HZ, (start + stop) / 2, stop)
        gain = wave.load_power_dbm(amplitude, PORT_OHM) - wave.available_power_dbm(level, PORT_OHM)
    return {"settle_ns": settle * 1e9, "gain_db": gain}


def op(folder):
    path = folder / "op.dat"
    table = wave.read_table(path, ["time", "supply_a", "vdd_v", "en_v", "x_v", "tone_v"])
    t, supply, vdd = _real(table, "time"), _real(table, "supply_a"), _real(table, "vdd_v")
    figures = {}

    with _about(path, "the EN phases"):
        ramp_end = _ramp_end(t, vdd)
        onsets = _tone_onsets(t, _real(table, "tone_v"))
        phases = _enable_phases(t, _real(table, "en_v") - vdd / 2, ramp_end)

    with _about(path, "power_mw"):
        high = [phase for phase in phases if phase.high]
        if not high:
            raise MeasureError("EN is never high after the supply ramp")
        first = high[0]
        inside = [onset for onset in onsets if first.start <= onset < first.stop]
        if not inside:
            raise MeasureError(f"no tone starts in the first EN-high phase ({_ns(first.start)} to {_ns(first.stop)})")
        tone_start = inside[0]
        if tone_start - PHASE_WINDOW_S < first.start:
            raise MeasureError(f"the tone starts {(tone_start - first.start) * 1e9:.4g} ns into the first EN-high phase, "
                               f"less than the {PHASE_WINDOW_S * 1e9:g} ns that DC power is taken over")
        figures["power_mw"] = wave.window_mean(t, supply * vdd, tone_start - PHASE_WINDOW_S, tone_start) * 1e3

    figures["v_shared_max_v"] = np.max(_real(table, "x_v"))
    with _about(path, "lv_vmax_v"):
        devices = _lv_devices(table)
        figures["lv_vmax_v"] = max(np.max(np.ptp(terminals, axis=0)) for terminals in devices.values())

    with _about(path, "restart_ns"):
        rising = [phase for phase in phases if phase.rising]
        if not rising:
            raise MeasureError("EN never rises after the supply ramp")
        restarts = []
        for phase in rising:
            end = min([onset for onset in onsets if phase.start < onset < phase.stop], default=phase.stop)
            if end - PHASE_WINDOW_S < phase.start:
                raise MeasureError(f"the EN-high phase from {_ns(phase.start)} lasts {(end - phase.start) * 1e9:.4g} ns before "
                                   f"its tone or falling edge, less than the {PHASE_WINDOW_S * 1e9:g} ns its settled current "
                                   f"is taken over")
            settled = wave.window_mean(t, supply, end - PHASE_WINDOW_S, end)
            before = t <= end
            restarts.append(wave.settle_time(t[before], supply[before], phase.start, settled, SETTLE_TOLERANCE))
        figures["restart_ns"] = max(restarts) * 1e9

    with _about(path, "off_current_ua"):
        low = [phase for phase in phases if not phase.high]
        if not low:
            raise MeasureError("EN is never low after the supply ramp")
        off = [wave.window_mean(t, supply, phase.stop - OFF_WINDOW_FRACTION * (phase.stop - phase.start), phase.stop)
               for phase in low]
        figures["off_current_ua"] = max(off) * 1e6
    return figures


def _stability(path):
    freq, s = _s2p(path)
    with _about(path, "k_min and delta_max"):
        if freq[0] > WIDE_START_HZ * (1 + WIDE_SPAN_TOLERANCE) or freq[-1] < WIDE_STOP_HZ * (1 - WIDE_SPAN_TOLERANCE):
            raise MeasureError(f"spans {freq[0] / 1e9:.4g} to {freq[-1] / 1e9:.4g} GHz, not "
                               f"{WIDE_START_HZ / 1e9:g} to {WIDE_STOP_HZ / 1e9:g} GHz within 1%")
        ratio = np.max(freq[1:] / freq[:-1]) if freq.size > 1 else math.inf
        if ratio > 10 ** (1 / WIDE_POINTS_PER_DECADE) * 1.001:
            raise MeasureError(f"a step of {ratio:.4g} times in frequency is coarser than "
                               f"{WIDE_POINTS_PER_DECADE} points a decade")
        k, delta = rf.rollett(s)
    return {"k_min": np.min(k), "delta_max": np.max(delta)}


@contextlib.contextmanager
def _about(path, figure):
    """Name the file and the figure in an error that does not name them yet."""
    try:
        yield
    except MeasureError as error:
        if str(error).startswith(str(path)):
            raise
        raise MeasureError(f"{path}: {figure}: {error}") from None


def _s2p(path):
    freq, s, z0 = touchstone.read(path)
    if z0 != PORT_OHM:
        raise MeasureError(f"{path}: referred to {z0:g} ohm, not {PORT_OHM:g} ohm")
    return freq, s


def _db(value):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(value))


def _real(table, name):
    column = table[name]
    if np.iscomplexobj(column):
        raise MeasureError(f"{table.path}: the column '{name}' is complex, where a real vector is needed")
    return column


def _ramp_end(t, vdd):
    """Time where vdd first reaches 99% of its last value."""
    if not vdd[-1] > 0:
        raise MeasureError("the supply is not up at the end of the record")
    index = int(np.argmax(vdd >= SUPPLY_UP_FRACTION * vdd[-1]))
    if index == 0:
        return float(t[0])
    level = SUPPLY_UP_FRACTION * vdd[-1]
    fraction = (level - vdd[index - 1]) / (vdd[index] - vdd[index - 1])
    return float(t[index - 1] + fraction * (t[index] - t[index - 1]))


def _tone_onsets(t, tone):
    """The last time point before each rise of tone_v above zero."""
    on = tone > 0
    if on[0]:
        raise MeasureError("the tone is on from the start of the record")
    onsets = np.nonzero(on[1:] & ~on[:-1])[0]
    if onsets.size == 0:
        raise MeasureError("no tone (tone_v never exceeds zero)")
    return [float(time) for time in t[onsets]]


def _enable_phases(t, margin, ramp_end):
    """Each EN phase after the supply ramp, from the sign of margin (en_v less half of vdd_v).

    The phase that holds at the end of the ramp is not counted as a rising edge, since EN has no level while VDD is down.
    """
    high = margin > 0
    first = int(np.searchsorted(t, ramp_end))
    changes = [index for index in range(first + 1, t.size) if high[index] != high[index - 1]]
    phases, start, state, rising = [], ramp_end, bool(high[first]), False
    for index in changes:
        fraction = margin[index - 1] / (margin[index - 1] - margin[index])
        edge = float(t[index - 1] + fraction * (t[index] - t[index - 1]))
        phases.append(Phase(start, edge, state, rising))
        start, state, rising = edge, bool(high[index]), bool(high[index])
    phases.append(Phase(start, float(t[-1]), state, rising))
    return phases


def _lv_devices(table):
    """{device: terminal voltages of shape (4, n)} from the columns lv_DEVICE_TERMINAL."""
    terminals = {}
    for name in table:
        if not name.startswith("lv_"):
            continue
        match = LV_COLUMN.fullmatch(name)
        if not match:
            raise MeasureError(f"the column '{name}' does not name a terminal d, g, s or b as lv_DEVICE_TERMINAL")
        terminals.setdefault(match[1], {})[match[2]] = _real(table, name)
    if not terminals:
        raise MeasureError("no lv_DEVICE_TERMINAL column, so no sg13_lv device is checked")
    devices = {}
    for device, found in sorted(terminals.items()):
        missing = [terminal for terminal in "dgsb" if terminal not in found]
        if missing:
            raise MeasureError(f"sg13_lv device {device} lacks the terminal column(s) {', '.join(missing)}")
        devices[device] = np.array([found[terminal] for terminal in "dgsb"])
    return devices


def _ns(time):
    return f"{time * 1e9:.6g} ns"


BENCHES = {"sp": sp, "noise": noise, "p1db": p1db, "tran": tran, "op": op, "sp_package": sp_package, "quiet": quiet}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post",
                                     description="Print the figures of one bench from the files its deck wrote.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"measure.post {args.bench}: no run folder; set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 2

    # Any failure, a bug included, is reported in one line without a traceback,
    # because signoff reads every printed 'word = value' line as a figure.
    try:
        figures = BENCHES[args.bench](Path(folder))
        lines = []
        for name, value in figures.items():
            value = float(value)
            if not math.isfinite(value):
                raise MeasureError(f"the figure {name} is not finite ({value})")
            lines.append(f"{name} = {value:.6g}")
    except MeasureError as error:
        print(f"measure.post {args.bench}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"measure.post {args.bench}: failed with {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
