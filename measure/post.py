import argparse
import contextlib
import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure import MeasureError, probes, rf, touchstone, wave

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
OFF_GUARD_S = 20e-9
OPERATING_OVER_OFF = 100
P1DB_WINDOW_FRACTION = 0.4
P1DB_DROP_DB = 1.0
QUIET_WINDOW_S = 200e-9
QUIET_RING_DOWN_S = 1.5e-6
QUIET_STEP_FRACTION = 0.005
QUIET_BIASED_A = 0.5e-3
QUIET_LEAD_S = 20e-9
QUIET_HOLD_FRACTION = 0.001
QUIET_LARGEST_STEP_S = 1 / (4 * WIDE_STOP_HZ)
STRONG_WINDOW_S = 300e-9
EDGE_SETTLE_S = 1e-6
EDGE_CHECK_S = 30e-9
EDGE_REFERENCE_S = 30e-9
EDGE_GUARD_S = 5e-9
BURST_SETTLE_S = 5e-9
RAMP_S = 1e-6
RAMP_TOLERANCE = 0.1
RAMP_TOP_FRACTION = 0.99
RAMP_GRACE_S = 100e-9
VIH_FRACTION = 0.7
VIL_FRACTION = 0.3
LEVEL_TOLERANCE = 0.01
SLOW_FALLS_S = {"1us": 1e-6, "10us": 10e-6}
FALL_TOLERANCE = 0.1
FALL_TOP_FRACTION = 0.9
FALL_BOTTOM_FRACTION = 0.1
HOLD_WINDOW_S = 300e-9
EDGE_MARGIN_S = 20e-9
COLLAPSE_FRACTION = 0.01
COLLAPSE_SETTLE_S = 1e-6
OFF_IMPEDANCE_HZ = (2.40e9, 2.44e9, 2.48e9)
RUNNING_A = 0.5e-3
HOLD_TONE_DBM = 6.0
HOLD_TONE_DELAY_S = 500e-9
HOLD_DELAY_TOLERANCE_S = 1e-9
LOW_TONE_DBM = -10.0
TONE_LEVEL_TOLERANCE_DB = 0.01
BURST_LEAD_S = 10e-9
HOLD_CLOSED_GUARD_S = 10e-9
HOLD_OPEN_GUARD_S = 15e-9
HOLD_ON_FRACTION = 0.9
HOLD_OFF_FRACTION = 0.1
DETECTOR_DBM = (-25.0, -10.0, -30.0)
DETECTOR_GAIN_S = 50e-9
DETECTOR_MARGIN_S = 20e-9
DETECTOR_HOLD_S = 300e-9
CLEAR_GRACE_S = 100e-9
DETECTOR_MC_DBM = -25.0
DETECTOR_MC_MARGIN_S = 10e-9
STEP_GRACE_S = 100e-9
# A tone that never trips the detector reads 100 dBm, far above any level applied, which fails any upper limit.
NO_TRIP_DBM = 100.0


class Phase(NamedTuple):
    start: float
    stop: float
    high: bool
    rising: bool


class Rated(NamedTuple):
    lv_widest: np.ndarray
    lv_lowest: np.ndarray
    hv_widest: np.ndarray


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


def sp_low(folder):
    """Low-gain S-parameters and the step from the high-gain S21 of the same run."""
    figures = {}
    high_path, low_path = folder / "band_high.s2p", folder / "band_low.s2p"
    freq_high, s_high = _s2p(high_path)
    freq_low, s_low = _s2p(low_path)
    with _about(low_path, "s21_low_db and gain_step_db"):
        s21_high = _db(rf.at(freq_high, s_high[:, 1, 0], TONE_HZ))
        figures["s21_low_db"] = _db(rf.at(freq_low, s_low[:, 1, 0], TONE_HZ))
        figures["gain_step_db"] = s21_high - figures["s21_low_db"]
    figures["s11_low_max_db"] = _s11_max(low_path, "s11_low_max_db")
    stability = _stability(folder / "wide_low.s2p")
    figures["k_low_min"], figures["delta_low_max"] = stability["k_min"], stability["delta_max"]
    return figures


def strong(folder):
    """Highest sg13_lv and sg13_hv terminal pairs while a strong tone holds its level."""
    path = folder / "strong.dat"
    table = wave.read_table(path, ["time", "tone_v"])
    t, tone = _real(table, "time"), _real(table, "tone_v")
    with _about(path, "lv_vmax_v and hv_vmax_v"):
        held = [(start, stop) for start, stop, _ in wave.plateaus(t, tone) if stop - start >= STRONG_WINDOW_S]
        if len(held) != 1:
            raise MeasureError(f"the tone holds {len(held)} levels for {STRONG_WINDOW_S * 1e9:g} ns, where one is needed")
        start, stop = held[0]
        inside = (t >= start) & (t <= stop)
        return _rated_pairs(_rated(folder, table), inside)


def sp_lg(folder):
    worst = {}
    for name in ("low", "high"):
        path = folder / f"band_lg_{name}.s2p"
        freq, s = _s2p(path)
        with _about(path, f"s11_lg_{name}_db"):
            _, s11 = rf.in_band(freq, s[:, 0, 0], BAND_START_HZ, BAND_STOP_HZ, BAND_STEP_HZ)
            worst[f"s11_lg_{name}_db"] = np.max(_db(s11))
    worst["s11_lg_max_db"] = max(worst.values())
    return worst


def gain_edges(folder):
    """Tone gain 1 us after each GAIN edge against the settled gain of the mode that follows, and the terminal pairs.

    The mode after the rise is low gain when the detector has tripped again and holds it at the end of the record.
    """
    path = folder / "gain_edges.dat"
    table = wave.read_table(path, ["time", "vdd_v", "gain_v", "tone_v", "rfout_v", "strong_v"])
    t, vdd, gain = _real(table, "time"), _real(table, "vdd_v"), _real(table, "gain_v")
    tone, rfout, strong = _real(table, "tone_v"), _real(table, "rfout_v"), _real(table, "strong_v")
    figures = {}

    with _about(path, "the GAIN edges"):
        edges = _crossings(t, gain - vdd / 2)
        if [rising for _, rising in edges] != [False, True]:
            raise MeasureError(f"GAIN crosses half of VDD {len(edges)} times, where one fall and then one rise "
                               f"are needed")
        (fall, _), (rise, _) = edges
        bursts = wave.plateaus(t, tone)

    with _about(path, "the high-gain value"):
        stop = fall - EDGE_GUARD_S
        trip = _trip_time(t, strong, vdd)
        if trip is not None and trip <= stop:
            raise MeasureError(f"the detector trips at {_ns(trip)}, before the high-gain value is read up to {_ns(stop)}")
        high = _burst_gain(t, rfout, bursts, stop - EDGE_REFERENCE_S, stop)

    low_path = folder / "gain_low.dat"
    low_table = wave.read_table(low_path, ["time", "gain_v", "tone_v", "rfout_v"])
    with _about(low_path, "the low-gain value"):
        low_t = _real(low_table, "time")
        if np.any(_real(low_table, "gain_v") > _real(table, "vdd_v")[-1] / 2):
            raise MeasureError("GAIN is not low throughout the run that gives the low-gain value")
        held = wave.plateaus(low_t, _real(low_table, "tone_v"))
        if len(held) != 1:
            raise MeasureError(f"the tone holds {len(held)} levels, where one is needed")
        start, stop, level = held[0]
        low = _tone_gain(low_t, _real(low_table, "rfout_v"), start, stop, level)

    # Refuse a latch that moves within the window or after it, since the reading then belongs to no one mode.
    with _about(path, "rise_tripped"):
        tripped = bool(strong[-1] > vdd[-1] / 2)
        after = t >= rise + EDGE_SETTLE_S
        if np.any((strong[after] > vdd[after] / 2) != tripped):
            raise MeasureError(f"the latch of the detector moves after {_ns(rise + EDGE_SETTLE_S)}, within the window "
                               f"of the gain after the rise or later, so that gain belongs to no one mode")

    for name, edge, settled in (("fall", fall, low), ("rise", rise, low if tripped else high)):
        with _about(path, f"gain_error_{name}_db"):
            check = edge + EDGE_SETTLE_S
            figures[f"gain_error_{name}_db"] = abs(_burst_gain(t, rfout, bursts, check, check + EDGE_CHECK_S) - settled)
    figures["gain_error_db"] = max(figures["gain_error_fall_db"], figures["gain_error_rise_db"])
    figures["rise_tripped"] = float(tripped)
    figures["gain_high_db"], figures["gain_low_db"] = high, low

    with _about(path, "lv_vmax_v and hv_vmax_v"):
        figures.update(_rated_pairs(_rated(folder, table)))
    return figures


def ramp(folder):
    """Highest sg13_lv pair from 100 ns after a tone starts its ramp to the end of the record, and the available
    power of the ramp where the detector trips."""
    path = folder / "ramp.dat"
    table = wave.read_table(path, ["time", "vdd_v", "tone_v", "strong_v"])
    t, tone = _real(table, "time"), _real(table, "tone_v")
    with _about(path, "lv_ramp_v"):
        start = _tone_onsets(t, tone)[0]
        top = np.max(tone)
        reached = float(t[np.argmax(tone >= RAMP_TOP_FRACTION * top)])
        length = (reached - start) / RAMP_TOP_FRACTION
        if abs(length - RAMP_S) > RAMP_TOLERANCE * RAMP_S:
            raise MeasureError(f"the tone ramps to its top in {length * 1e9:.4g} ns, not {RAMP_S * 1e9:g} ns")
        inside = t >= start + RAMP_GRACE_S
        figures = {"lv_ramp_v": np.max(_rated(folder, table).lv_widest[inside])}

    with _about(path, "trip_dbm"):
        trip = _trip_time(t, _real(table, "strong_v"), _real(table, "vdd_v"))
        figures["trip_dbm"] = NO_TRIP_DBM if trip is None else wave.available_power_dbm(np.interp(trip, t, tone))
    return figures


def detector(folder):
    """The detector in high gain under -25 dBm and a step to -10 dBm, and high gain back after a GAIN pulse."""
    s21 = _ac_s21_db(folder / "detector_ac.dat")
    path = folder / "detector.dat"
    table = wave.read_table(path, ["time", "vdd_v", "gain_v", "tone_v", "rfout_v", "strong_v", "low_v", "peak_v",
                                   "level_v"])
    t, vdd, tone, rfout = _real(table, "time"), _real(table, "vdd_v"), _real(table, "tone_v"), _real(table, "rfout_v")
    strong, low = _real(table, "strong_v"), _real(table, "low_v")
    margin = _real(table, "level_v") - _real(table, "peak_v")
    figures = {}

    with _about(path, "the tone and the GAIN edges"):
        held = _tone_segments(t, tone, DETECTOR_DBM)
        quiet, loud = held[0], held[1]
        step = quiet[1]
        if loud[0] - step > 1e-9:
            raise MeasureError(f"the -10 dBm tone starts {(loud[0] - step) * 1e9:.4g} ns after the -25 dBm tone ends, "
                               f"where it must follow at once")
        edges = _crossings(t, _real(table, "gain_v") - vdd / 2)
        if [rising for _, rising in edges] != [False, True] or edges[0][0] < loud[1]:
            raise MeasureError(f"GAIN crosses half of VDD {len(edges)} times, where one fall after the -10 dBm tone "
                               f"and then one rise are needed")
        rise = edges[1][0]

    with _about(path, "trip_25 and margin_25_mv"):
        figures["trip_25"], figures["margin_25_mv"] = _trip_and_margin(t, vdd, strong, margin, quiet,
                                                                      DETECTOR_MARGIN_S)

    with _about(path, "gain_25_error_db"):
        figures["gain_25_error_db"] = abs(_burst_gain(t, rfout, held, step - DETECTOR_GAIN_S, step) - s21)

    with _about(path, "low_ns and released"):
        delay = _low_delay(t, low - vdd / 2, step, loud[1])
        figures["low_ns"] = delay * 1e9
        fall = edges[0][0]
        if fall - loud[1] < DETECTOR_HOLD_S:
            raise MeasureError(f"GAIN falls {(fall - loud[1]) * 1e9:.4g} ns after the -10 dBm tone ends, where the "
                               f"latch must hold for {DETECTOR_HOLD_S * 1e9:g} ns with no tone first")
        holding = (t >= step + delay) & (t <= fall)
        figures["released"] = float(step + delay < loud[1] and np.any(low[holding] < vdd[holding] / 2))

    with _about(path, "lv_step_v, lv_step_lowest_v and hv_v"):
        rated = _rated(folder, table)
        inside = (t >= step + STEP_GRACE_S) & (t <= loud[1])
        figures["lv_step_v"] = np.max(rated.lv_widest[inside])
        figures["lv_step_lowest_v"] = np.min(rated.lv_lowest[inside])
        figures["hv_v"] = np.max(rated.hv_widest)

    with _about(path, "return_error_db"):
        check = rise + EDGE_SETTLE_S
        figures["return_error_db"] = abs(_burst_gain(t, rfout, held, check, check + EDGE_CHECK_S) - s21)
    return figures


def detector_mc(folder):
    """Whether the detector trips under a held -25 dBm tone in high gain, and its margin at the end of the tone."""
    path = folder / "detector_mc.dat"
    table = wave.read_table(path, ["time", "vdd_v", "gain_v", "tone_v", "strong_v", "peak_v", "level_v"])
    t, vdd = _real(table, "time"), _real(table, "vdd_v")
    with _about(path, "trip_mc and margin_mc_mv"):
        _gain_held(t, _real(table, "gain_v"), vdd, high=True)
        (held,) = _tone_segments(t, _real(table, "tone_v"), (DETECTOR_MC_DBM,))
        margin = _real(table, "level_v") - _real(table, "peak_v")
        trip, margin = _trip_and_margin(t, vdd, _real(table, "strong_v"), margin, held, DETECTOR_MC_MARGIN_S)
    return {"trip_mc": trip, "margin_mc_mv": margin}


def _tone_segments(t, tone, powers):
    """The plateaus of the tone, which must hold the given available powers in order, each within 0.01 dB."""
    held = wave.plateaus(t, tone)
    found = [float(wave.available_power_dbm(level, PORT_OHM)) for _, _, level in held]
    if len(found) != len(powers) or any(abs(have - want) > TONE_LEVEL_TOLERANCE_DB for have, want in zip(found, powers)):
        have = ", ".join(f"{power:.4g}" for power in found) or "none"
        want = ", ".join(f"{power:g}" for power in powers)
        raise MeasureError(f"the tone holds {have} dBm, where {want} dBm are needed in that order")
    return held


def _trip_time(t, strong, vdd):
    """First time at which the latch of the detector rises through half of VDD, or None when it never does.

    A latch set from the start of the record trips at the start, since the amplifier then runs in low gain
    before any tone arrives.
    """
    above = strong > vdd / 2
    if not np.any(above):
        return None
    index = int(np.argmax(above))
    if index == 0:
        return float(t[0])
    margin = strong - vdd / 2
    fraction = margin[index - 1] / (margin[index - 1] - margin[index])
    return float(t[index - 1] + fraction * (t[index] - t[index - 1]))


def _trip_and_margin(t, vdd, strong, margin, held, window):
    """1 if the latch trips by the end of a held tone, else 0, and level less peak in mV over the last window of
    the tone before the trip.

    The window ends at a trip within the tone, since low gain then drains peak and the margin would read wide.
    """
    start, stop, _ = held
    if stop - window < start:
        raise MeasureError(f"the tone holds for {(stop - start) * 1e9:.4g} ns, less than the {window * 1e9:g} ns "
                           f"over which the margin is taken")
    trip = _trip_time(t, strong, vdd)
    tripped = trip is not None and trip <= stop
    end = max(trip, start + window) if tripped else stop
    return float(tripped), wave.window_mean(t, margin, end - window, end) * 1e3


def _low_delay(t, margin, step, stop):
    """Time from the step to the rise of low through half of VDD, which must come by stop.

    A low that rose before the step gives the negative time of that rise, which fails an upper limit in signoff.
    A low that has not risen by stop gives the whole time to stop, a lower bound.
    """
    rises = [time for time, rising in _crossings(t, margin) if rising and time <= stop]
    if np.interp(step, t, margin) > 0:
        before = [time for time in rises if time <= step]
        if not before:
            raise MeasureError("low is high from the start of the record, so the amplifier is not in high gain")
        return before[-1] - step
    after = [time for time in rises if time > step]
    return (after[0] if after else stop) - step


def _ac_s21_db(path):
    """S21 in dB at the tone from the AC analysis, written as the complex ratio of twice RFOUT to the source EMF."""
    table = wave.read_table(path, ["frequency", "s21"])
    with _about(path, "the AC S21"):
        s21 = table["s21"]
        if not np.iscomplexobj(s21):
            raise MeasureError("the column 's21' is real, where the complex ratio is needed")
        value = rf.at(_real(table, "frequency"), s21, TONE_HZ)
        if not abs(value) > 0:
            raise MeasureError("S21 is zero at the tone")
        return float(_db(value))


def _burst_gain(t, rfout, bursts, start, stop):
    """Transducer gain over start to stop, which must lie inside one tone burst and 5 ns after its start."""
    inside = [level for first, last, level in bursts if first + BURST_SETTLE_S <= start and stop <= last]
    if not inside:
        raise MeasureError(f"no tone burst holds its level from {_ns(start)} to {_ns(stop)}, "
                           f"{BURST_SETTLE_S * 1e9:g} ns after its start")
    amplitude = wave.settled_amplitude(t, rfout, TONE_HZ, start, stop)
    return wave.load_power_dbm(amplitude, PORT_OHM) - wave.available_power_dbm(inside[0], PORT_OHM)


def sp_package(folder):
    """Stability with the bond wires in high gain, and the in-band match with them in low gain."""
    figures = _stability(folder / "wide.s2p")
    figures["s11_low_max_db"] = _s11_max(folder / "band_low.s2p", "s11_low_max_db")
    return figures


def quiet(folder):
    path = folder / "quiet.dat"
    table = wave.read_table(path, ["time", "supply_v", "supply_a", "rfout_v", "x_v"])
    t, supply, current = _real(table, "time"), _real(table, "supply_v"), _real(table, "supply_a")
    rfout, x = _real(table, "rfout_v"), _real(table, "x_v")

    with _about(path, "rfout_pp_mv, x_pp_mv and kick_pp_mv"):
        if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
            raise MeasureError("the time of the record does not increase")
        first, final = supply[0], supply[-1]
        if not first > 0 or abs(final - first) < QUIET_STEP_FRACTION * first:
            raise MeasureError(f"the supply takes no step of {QUIET_STEP_FRACTION:.1%} or more from its starting "
                               f"level, so nothing disturbs the amplifier")
        leaving = int(np.argmax(np.abs(supply - first) > QUIET_HOLD_FRACTION * first))
        if t[leaving] - t[0] < QUIET_LEAD_S:
            raise MeasureError(f"the supply holds its starting level for {(t[leaving] - t[0]) * 1e9:.4g} ns, less "
                               f"than the {QUIET_LEAD_S * 1e9:g} ns over which the biased amplifier is read")
        held = current[:leaving]
        level = float(np.mean(held))
        if level < QUIET_BIASED_A or np.ptp(held) > SETTLE_TOLERANCE * level:
            raise MeasureError(f"the supply current before the step lies from {np.min(held) * 1e3:.4g} to "
                               f"{np.max(held) * 1e3:.4g} mA, where a biased amplifier draws a steady "
                               f"{QUIET_BIASED_A * 1e3:g} mA or more")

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
        return {"rfout_pp_mv": np.ptp(rfout[inside]) * 1e3, "x_pp_mv": np.ptp(x[inside]) * 1e3,
                "kick_pp_mv": np.ptp(rfout[ringing]) * 1e3}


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
    """The compression point of the staircase, and the step at which the detector trips, if it does."""
    path = folder / "p1db.dat"
    table = wave.read_table(path, ["time", "vdd_v", "tone_v", "rfout_v", "strong_v"])
    with _about(path, "p1db_dbm, trip_dbm and trip_first"):
        sweep = compression_before_trip(_real(table, "time"), _real(table, "tone_v"), _real(table, "rfout_v"),
                                        _real(table, "strong_v"), _real(table, "vdd_v"))
    return {"p1db_dbm": sweep.p1db_dbm, "gain_db": sweep.gain[0], "trip_dbm": sweep.trip_dbm,
            "trip_first": float(sweep.trip_first)}


class Compression(NamedTuple):
    pin: list
    gain: list
    p1db_dbm: float
    trip_dbm: float
    trip_first: bool


def compression_before_trip(t, tone, rfout, strong, vdd):
    """The compression sweep of a staircase in high gain, read only over the steps that end before the detector
    trips, since the trip takes the amplifier to low gain within its step.

    Where the gain of those steps stays within 1 dB, the trip comes first, and the level of the last of them is
    given as the compression point, which lies above it.
    """
    levels = wave.plateaus(t, tone)
    trip = _trip_time(t, strong, vdd)
    if trip is None:
        pin, gain = compression_sweep(t, tone, rfout, P1DB_DROP_DB)
        return Compression(pin, gain, wave.compression_point(pin, gain, P1DB_DROP_DB), NO_TRIP_DBM, False)

    tripped = [(start, stop, level) for start, stop, level in levels if start <= trip]
    if not tripped:
        raise MeasureError(f"the detector trips at {_ns(trip)}, before the first step of the tone")
    trip_dbm = float(wave.available_power_dbm(tripped[-1][2], PORT_OHM))
    cut = tripped[-1][0]
    before = t < cut
    pin, gain = compression_sweep(t[before], tone[before], rfout[before], P1DB_DROP_DB)
    if gain[-1] <= gain[0] - P1DB_DROP_DB:
        return Compression(pin, gain, wave.compression_point(pin, gain, P1DB_DROP_DB), trip_dbm, False)
    return Compression(pin, gain, float(pin[-1]), trip_dbm, True)


def p1db_low(folder):
    """The compression point of the staircase in low gain, where the latch of the detector is held clear."""
    path = folder / "p1db.dat"
    return _compression(path, wave.read_table(path, ["time", "tone_v", "rfout_v"]))[0]


def _compression(path, table):
    t, tone, rfout = _real(table, "time"), _real(table, "tone_v"), _real(table, "rfout_v")
    with _about(path, "p1db_dbm"):
        pin, gain = compression_sweep(t, tone, rfout, P1DB_DROP_DB)
        return {"p1db_dbm": wave.compression_point(pin, gain, P1DB_DROP_DB), "gain_db": gain[0]}, pin, gain


def compression_sweep(t, tone, rfout, drop_db=None):
    """Available input power and transducer gain in dB at each level of a stepped tone, up to the first level whose
    gain is drop_db under that of the lowest level when drop_db is given."""
    levels = wave.plateaus(t, tone)
    if len(levels) < 2:
        raise MeasureError(f"tone_v holds {len(levels)} levels of 2 ns or more, where a compression sweep needs several")
    pin, gain = [], []
    for start, stop, level in levels:
        amplitude = wave.settled_amplitude(t, rfout, TONE_HZ, stop - P1DB_WINDOW_FRACTION * (stop - start), stop)
        pin.append(wave.available_power_dbm(level, PORT_OHM))
        gain.append(wave.load_power_dbm(amplitude, PORT_OHM) - pin[-1])
        if drop_db is not None and gain[-1] <= gain[0] - drop_db:
            break
    return pin, gain


def tran(folder):
    return _power_up(folder / "tran.dat")


def powerup(folder):
    return _power_up(folder / "powerup.dat")


def _power_up(path):
    """Settling of the supply current after the supply ramp, and the gain of the first tone after it."""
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
        gain = _tone_gain(t, rfout, start, stop, level)
    return {"settle_ns": settle * 1e9, "gain_db": gain}


def op(folder):
    path = folder / "op.dat"
    table = wave.read_table(path, ["time", "supply_a", "vdd_v", "en_v", "x_v", "tone_v", "rfout_v"])
    t, supply, vdd = _real(table, "time"), _real(table, "supply_a"), _real(table, "vdd_v")
    tone, rfout = _real(table, "tone_v"), _real(table, "rfout_v")
    figures = {}

    with _about(path, "the EN phases"):
        ramp_end = _ramp_end(t, vdd)
        onsets = _tone_onsets(t, tone)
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
    with _about(path, "lv_vmax_v and hv_vmax_v"):
        figures.update(_rated_pairs(_rated(folder, table)))

    with _about(path, "off_current_ua"):
        low = [phase for phase in phases if not phase.high]
        if not low:
            raise MeasureError("EN is never low after the supply ramp")
        off = []
        for phase in low:
            stop = phase.stop - OFF_GUARD_S
            start = stop - OFF_WINDOW_FRACTION * (phase.stop - phase.start)
            if start <= phase.start:
                raise MeasureError(f"the EN-low phase from {_ns(phase.start)} is too short for a window that ends "
                                   f"{OFF_GUARD_S * 1e9:g} ns before its edge")
            off.append(wave.window_mean(t, supply, start, stop))
        figures["off_current_ua"] = max(off) * 1e6

    operating = _operating_current(folder / "op_reference.dat", max(off))

    with _about(path, "restart_ns and restart_gain_db"):
        rising = [phase for phase in phases if phase.rising]
        if not rising:
            raise MeasureError("EN never rises after the supply ramp")
        restarts, gains = [], []
        for phase in rising:
            inside = [onset for onset in onsets if phase.start < onset < phase.stop]
            if not inside:
                raise MeasureError(f"no tone in the EN-high phase from {_ns(phase.start)} to {_ns(phase.stop)}")
            restarts.append(_restart(t, supply, phase.start, inside[0], operating))
            held = [plateau for plateau in wave.plateaus(t, tone) if inside[0] <= plateau[0] < phase.stop]
            if not held:
                raise MeasureError(f"the tone from {_ns(inside[0])} never holds a level for 2 ns")
            start, stop, level = held[0]
            gains.append(_tone_gain(t, rfout, start, stop, level))
        figures["restart_ns"] = max(restarts) * 1e9
        figures["restart_gain_db"] = min(gains)
    return figures


def enable(folder):
    path = folder / "enable.dat"
    table = wave.read_table(path, ["time", "supply_a", "vdd_v", "en_v", "x_v", "tone_v", "rfout_v"])
    t, supply, vdd, en = _real(table, "time"), _real(table, "supply_a"), _real(table, "vdd_v"), _real(table, "en_v")
    x = _real(table, "x_v")
    figures = {}

    with _about(path, "the EN falls"):
        ramp_end = _ramp_end(t, vdd)
        falls = _slow_falls(t, en, vdd, ramp_end)
    with _about(path, "the sg13_lv pairs"):
        rated = _rated(folder, table)
    for name, duration in SLOW_FALLS_S.items():
        with _about(path, f"x_fall_{name}_v and lv_fall_{name}_v"):
            found = [(start, stop) for start, stop, length in falls if abs(length - duration) <= FALL_TOLERANCE * duration]
            if len(found) != 1:
                lengths = ", ".join(f"{length * 1e6:.4g} us" for _, _, length in falls) or "none"
                raise MeasureError(f"{len(found)} falls of EN over {duration * 1e6:g} us where one is needed "
                                   f"(falls from {FALL_TOP_FRACTION:g} to {FALL_BOTTOM_FRACTION:g} of VDD, scaled "
                                   f"to the whole swing: {lengths})")
            start, stop = found[0]
            inside = (t >= start) & (t <= stop)
            figures[f"x_fall_{name}_v"] = np.max(x[inside])
            figures[f"lv_fall_{name}_v"] = np.max(rated.lv_widest[inside])

    with _about(path, "lv_node_min_v"):
        after = t >= ramp_end
        figures["lv_node_min_v"] = np.min(rated.lv_lowest[after])

    with _about(path, "gain_vih_db"):
        gains = []
        for start, stop, level in wave.plateaus(t, _real(table, "tone_v")):
            _hold_level(t, en, vdd, (start + stop) / 2, stop, VIH_FRACTION)
            gains.append(_tone_gain(t, _real(table, "rfout_v"), start, stop, level))
        if not gains:
            raise MeasureError("tone_v never holds a level for 2 ns")
        figures["gain_vih_db"] = min(gains)

    with _about(path, "off_current_vil_ua"):
        holds = _holds(t, en, vdd, VIL_FRACTION, ramp_end)
        if not holds:
            raise MeasureError(f"EN never stays within {LEVEL_TOLERANCE:g} of VDD of {VIL_FRACTION:g} VDD for "
                               f"{(HOLD_WINDOW_S + EDGE_MARGIN_S) * 1e9:g} ns")
        figures["off_current_vil_ua"] = max(
            wave.window_mean(t, supply, stop - EDGE_MARGIN_S - HOLD_WINDOW_S, stop - EDGE_MARGIN_S)
            for _, stop in holds) * 1e6
    return figures


def collapse(folder):
    path = folder / "collapse.dat"
    table = wave.read_table(path, ["time", "vdd_v"])
    t, vdd = _real(table, "time"), _real(table, "vdd_v")

    with _about(path, "the supply collapse"):
        ramp_end = _ramp_end(t, vdd)
        final = vdd[-1]
        after = t > ramp_end
        falling = after & (vdd < SUPPLY_UP_FRACTION * final)
        if not np.any(falling):
            raise MeasureError(f"the supply never falls below {SUPPLY_UP_FRACTION:g} of its last value after its ramp")
        start = float(t[np.argmax(falling)])
        if start - ramp_end < COLLAPSE_SETTLE_S:
            raise MeasureError(f"the supply falls {(start - ramp_end) * 1e9:.4g} ns after its ramp, less than the "
                               f"{COLLAPSE_SETTLE_S * 1e9:g} ns that the amplifier is given to settle")
        inside = t >= start
        if not np.min(vdd[inside]) <= COLLAPSE_FRACTION * final:
            raise MeasureError(f"the supply falls only to {np.min(vdd[inside]):.4g} V, not to "
                               f"{COLLAPSE_FRACTION:g} of its last value")

    with _about(path, "lv_collapse_min_v and lv_collapse_max_v"):
        rated = _rated(folder, table)
        return {"lv_collapse_min_v": np.min(rated.lv_lowest[inside]),
                "lv_collapse_max_v": np.max(rated.lv_widest[inside])}


def off_input(folder):
    path = folder / "off_input.dat"
    table = wave.read_table(path, ["time", "vdd_v", "en_v", "tone_v"])
    t, vdd, en, tone = _real(table, "time"), _real(table, "vdd_v"), _real(table, "en_v"), _real(table, "tone_v")

    with _about(path, "off_lv_pair_v and off_lv_node_min_v"):
        onsets = _tone_onsets(t, tone)
        if len(onsets) != 1:
            raise MeasureError(f"the tone starts {len(onsets)} times where one tone is needed")
        stops = np.nonzero((tone[1:] <= 0) & (tone[:-1] > 0))[0]
        if stops.size == 0:
            raise MeasureError("the tone never ends")
        inside = (t >= onsets[0]) & (t <= t[stops[0] + 1])
        if np.any(en[inside] > VIL_FRACTION * vdd[inside]):
            raise MeasureError(f"EN rises above {VIL_FRACTION:g} of VDD during the tone, where it must be low")
        rated = _rated(folder, table)
        return {"off_lv_pair_v": np.max(rated.lv_widest[inside]), "off_lv_node_min_v": np.min(rated.lv_lowest[inside])}


def off_edges(folder):
    """The input hold over the EN edges, in high gain with +6 dBm from 500 ns after the fall, in low gain
    with -10 dBm over the fall and the rise, and in high gain with -10 dBm that trips the detector over the fall."""
    columns = ["time", "supply_a", "vdd_v", "en_v", "gain_v", "tone_v", "hold_v"]
    figures = {}

    path = folder / "off_edges_high.dat"
    table = wave.read_table(path, columns + ["stop_v"])
    t, vdd, en, hold = _real(table, "time"), _real(table, "vdd_v"), _real(table, "en_v"), _real(table, "hold_v")
    tone = _real(table, "tone_v")
    with _about(path, "the EN fall"):
        _gain_held(t, _real(table, "gain_v"), vdd, high=True)
        (fall,) = _en_edges(t, en, vdd, [False])
        running = wave.window_mean(t, _real(table, "supply_a"), t[0], fall - EDGE_GUARD_S)
        if running < RUNNING_A:
            raise MeasureError(f"the supply current before the EN fall is {running * 1e3:.4g} mA, where a running "
                               f"amplifier draws {RUNNING_A * 1e3:g} mA or more")
    with _about(path, "hold_close_ns and hold_after_pull_ns"):
        closed = _hold_settles(t, hold, vdd, fall, closing=True)
        pulls = [time for time, rising in _crossings(t, _real(table, "stop_v") - vdd / 2) if rising]
        if len(pulls) != 1 or not fall <= pulls[0] <= closed:
            raise MeasureError(f"stop rises through half of VDD {len(pulls)} times, where it must rise once between "
                               f"the EN fall and the closing of the hold")
        figures["hold_close_ns"] = (closed - fall) * 1e9
        figures["hold_after_pull_ns"] = (closed - pulls[0]) * 1e9
    with _about(path, "high_lv_pair_v, high_lv_node_min_v and high_hv_pair_v"):
        held = wave.plateaus(t, tone)
        if len(held) != 1:
            raise MeasureError(f"the tone holds {len(held)} levels, where one is needed")
        start, stop, level = held[0]
        _tone_level(level, HOLD_TONE_DBM)
        onset = _tone_onsets(t, tone)[0]
        if onset < fall or onset - fall > HOLD_TONE_DELAY_S + HOLD_DELAY_TOLERANCE_S:
            raise MeasureError(f"the tone starts {(onset - fall) * 1e9:.4g} ns after the EN fall, where it must start "
                               f"within {HOLD_TONE_DELAY_S * 1e9:g} ns of it")
        inside = (t >= onset) & (t <= stop)
        if np.any(en[inside] > VIL_FRACTION * vdd[inside]):
            raise MeasureError(f"EN rises above {VIL_FRACTION:g} of VDD during the tone, where it must be low")
        rated = _rated(folder, table)
        figures["high_lv_pair_v"] = np.max(rated.lv_widest[inside])
        figures["high_lv_node_min_v"] = np.min(rated.lv_lowest[inside])
        figures["high_hv_pair_v"] = np.max(rated.hv_widest[inside])

    path = folder / "off_edges_low.dat"
    table = wave.read_table(path, columns)
    t, vdd, en, hold = _real(table, "time"), _real(table, "vdd_v"), _real(table, "en_v"), _real(table, "hold_v")
    with _about(path, "the EN edges"):
        _gain_held(t, _real(table, "gain_v"), vdd, high=False)
        fall, rise = _en_edges(t, en, vdd, [False, True])
        bursts = wave.plateaus(t, _real(table, "tone_v"))
        for _, _, level in bursts:
            _tone_level(level, LOW_TONE_DBM)
        rated = _rated(folder, table)
    with _about(path, "low_fall_lv_node_min_v"):
        closed = _hold_settles(t, hold, vdd, fall, closing=True)
        stop = _burst_over(bursts, fall, closed + HOLD_CLOSED_GUARD_S)
        figures["low_fall_lv_node_min_v"] = np.min(rated.lv_lowest[(t >= fall) & (t <= stop)])
    with _about(path, "low_rise_lv_node_min_v and hold_open_ns"):
        opened = _hold_settles(t, hold, vdd, rise, closing=False)
        stop = _burst_over(bursts, rise, opened + HOLD_OPEN_GUARD_S)
        figures["low_rise_lv_node_min_v"] = np.min(rated.lv_lowest[(t >= rise) & (t <= stop)])
        figures["hold_open_ns"] = (opened - rise) * 1e9
    figures["low_lv_node_min_v"] = min(figures["low_fall_lv_node_min_v"], figures["low_rise_lv_node_min_v"])

    path = folder / "off_edges_tripped.dat"
    table = wave.read_table(path, columns + ["strong_v"])
    t, vdd, en, strong = _real(table, "time"), _real(table, "vdd_v"), _real(table, "en_v"), _real(table, "strong_v")
    with _about(path, "the EN edges"):
        _gain_held(t, _real(table, "gain_v"), vdd, high=True)
        fall, rise = _en_edges(t, en, vdd, [False, True])
        (burst,) = wave.plateaus(t, _real(table, "tone_v"))
        _tone_level(burst[2], LOW_TONE_DBM)
        if not burst[0] < fall < burst[1]:
            raise MeasureError(f"the tone runs from {_ns(burst[0])} to {_ns(burst[1])}, where it must hold over the "
                               f"EN fall at {_ns(fall)}")
        if np.interp(fall, t, strong - vdd / 2) <= 0:
            raise MeasureError(f"the latch of the detector is clear at the EN fall at {_ns(fall)}, where the tone "
                               f"must have set it")
    with _about(path, "tripped_lv_pair_v, tripped_lv_node_min_v and tripped_hv_pair_v"):
        rated = _rated(folder, table)
        inside = (t >= fall) & (t <= burst[1])
        figures["tripped_lv_pair_v"] = np.max(rated.lv_widest[inside])
        figures["tripped_lv_node_min_v"] = np.min(rated.lv_lowest[inside])
        figures["tripped_hv_pair_v"] = np.max(rated.hv_widest)
    with _about(path, "set_after_rise"):
        after = t >= rise + CLEAR_GRACE_S
        figures["set_after_rise"] = float(np.any(strong[after] > vdd[after] / 2))
    return figures


def _gain_held(t, gain, vdd, high):
    """Refuse a record whose GAIN leaves the level of its mode."""
    if high and np.any(gain < VIH_FRACTION * vdd):
        raise MeasureError(f"GAIN falls below {VIH_FRACTION:g} of VDD, where it must stay high")
    if not high and np.any(gain > VIL_FRACTION * vdd):
        raise MeasureError(f"GAIN rises above {VIL_FRACTION:g} of VDD, where it must stay low")


def _en_edges(t, en, vdd, rising):
    """Times of the EN edges through half of VDD, which must rise and fall in the given order."""
    edges = _crossings(t, en - vdd / 2)
    if [up for _, up in edges] != rising:
        wanted = " then ".join("a rise" if up else "a fall" for up in rising)
        raise MeasureError(f"EN crosses half of VDD {len(edges)} times, where {wanted} are needed")
    return [time for time, _ in edges]


def _hold_settles(t, hold, vdd, edge, closing):
    """First time after an EN edge at which the hold's gate reaches 0.9 of VDD (closing) or 0.1 of VDD (opening)."""
    after = t >= edge
    if closing:
        reached = after & (hold >= HOLD_ON_FRACTION * vdd)
    else:
        reached = after & (hold <= HOLD_OFF_FRACTION * vdd)
    if not np.any(reached):
        state = "closes" if closing else "opens"
        raise MeasureError(f"the hold never {state} after the EN edge at {_ns(edge)}")
    return float(t[np.argmax(reached)])


def _burst_over(bursts, edge, until):
    """End of the tone burst that starts 10 ns or more before an EN edge and lasts until the given time."""
    for start, stop, _ in bursts:
        if start <= edge - BURST_LEAD_S and stop >= until:
            return stop
    raise MeasureError(f"no tone burst runs from {BURST_LEAD_S * 1e9:g} ns before the EN edge at {_ns(edge)} "
                       f"until {_ns(until)}, where the hold has settled")


def _tone_level(level, dbm):
    power = wave.available_power_dbm(level, PORT_OHM)
    if power < dbm - TONE_LEVEL_TOLERANCE_DB:
        raise MeasureError(f"the tone is {power:.4g} dBm, weaker than the {dbm:g} dBm that the figures need")


def off_impedance(folder):
    path = folder / "off_impedance.dat"
    table = wave.read_table(path, ["frequency", "s11"])
    freq, s11 = _real(table, "frequency"), table["s11"]
    figures = {}
    with _about(path, "the off-state input impedance"):
        if not np.iscomplexobj(s11):
            raise MeasureError("the column 's11' is real, where the complex reflection is needed")
        for frequency in OFF_IMPEDANCE_HZ:
            reflection = rf.at(freq, s11, frequency)
            if abs(1 - reflection) < 1e-9:
                raise MeasureError(f"S11 is 1 at {frequency / 1e9:g} GHz, an open input")
            impedance = PORT_OHM * (1 + reflection) / (1 - reflection)
            name = f"{frequency / 1e6:.0f}"
            figures[f"off_z_real_{name}_ohm"] = impedance.real
            figures[f"off_z_imag_{name}_ohm"] = impedance.imag
    return figures


def _operating_current(path, off_current):
    """Supply current settled at the end of the run with EN high from power-up."""
    with _about(path, "the operating current"):
        table = wave.read_table(path, ["time", "supply_a", "vdd_v"])
        t, supply = _real(table, "time"), _real(table, "supply_a")
        stop = float(t[-1])
        start = stop - PHASE_WINDOW_S
        if start < _ramp_end(t, _real(table, "vdd_v")):
            raise MeasureError(f"the record ends within {PHASE_WINDOW_S * 1e9:g} ns of the supply ramp")
        operating = wave.window_mean(t, supply, start, stop)
        window = supply[t >= start]
        spread = np.max(np.abs(window - operating))
        if not operating > 0 or spread > SETTLE_TOLERANCE * operating:
            raise MeasureError(f"the supply current has not settled within {SETTLE_TOLERANCE:.0%} over the last "
                               f"{PHASE_WINDOW_S * 1e9:g} ns (mean {operating * 1e3:.4g} mA, off by up to "
                               f"{spread * 1e3:.3g} mA)")
        if operating < OPERATING_OVER_OFF * off_current:
            raise MeasureError(f"the operating current {operating * 1e3:.4g} mA is not {OPERATING_OVER_OFF:g} times "
                               f"the {off_current * 1e6:.4g} uA drawn with EN low, so the amplifier never turned on")
    return operating


def _restart(t, supply, edge, end, operating):
    """Delay from an EN rising edge until the supply current stays within 2% of the operating current.

    A current still outside the band when the phase's tone starts has not restarted in that phase, and its delay
    is given as the whole time from the edge to the tone, which is a lower bound.
    """
    before = t <= end
    if abs(np.interp(end, t, supply) - operating) > SETTLE_TOLERANCE * operating:
        return end - edge
    return wave.settle_time(t[before], supply[before], edge, operating, SETTLE_TOLERANCE)


def _tone_gain(t, rfout, start, stop, level):
    """Transducer gain over the settled second half of a held tone."""
    amplitude = wave.settled_amplitude(t, rfout, TONE_HZ, (start + stop) / 2, stop)
    return wave.load_power_dbm(amplitude, PORT_OHM) - wave.available_power_dbm(level, PORT_OHM)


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


def _s11_max(path, figure):
    """Worst S11 in dB over the band, from a sweep with no gap wider than the band step."""
    freq, s = _s2p(path)
    with _about(path, figure):
        _, s11 = rf.in_band(freq, s[:, 0, 0], BAND_START_HZ, BAND_STOP_HZ, BAND_STEP_HZ)
        return np.max(_db(s11))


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


def _rated(folder, table):
    """The widest pairs and the lowest terminal over time, once the run's netlist holds the devices that they cover."""
    probes.check(folder / "cells.spice")
    return Rated(*(_real(table, name) for name in probes.COLUMNS))


def _rated_pairs(rated, inside=slice(None)):
    """Highest sg13_lv pair, bulk included, and highest sg13_hv pair of gate, drain and source."""
    return {"lv_vmax_v": np.max(rated.lv_widest[inside]), "hv_vmax_v": np.max(rated.hv_widest[inside])}


def _slow_falls(t, en, vdd, ramp_end):
    """(start, stop, length) of each fall of EN from the top to the bottom fraction of VDD after the ramp.

    The window runs from the top crossing to the next rise of EN through half of VDD, or to the end of the record,
    and length is the time between the two crossings scaled to the whole swing.
    """
    after = t >= ramp_end
    t, en, vdd = t[after], en[after], vdd[after]
    top = _crossings(t, en - FALL_TOP_FRACTION * vdd)
    bottom = _crossings(t, en - FALL_BOTTOM_FRACTION * vdd)
    middle = _crossings(t, en - vdd / 2)
    falls = []
    for end, rising in bottom:
        if rising:
            continue
        before = [(time, up) for time, up in top if time < end]
        if not before or before[-1][1]:
            continue
        start = before[-1][0]
        later = [time for time, up in middle if up and time > end]
        stop = later[0] if later else float(t[-1])
        falls.append((start, stop, (end - start) / (FALL_TOP_FRACTION - FALL_BOTTOM_FRACTION)))
    return falls


def _crossings(t, margin):
    """(time, rising) of each sign change of margin, interpolated."""
    above = margin > 0
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0] + 1:
        fraction = margin[index - 1] / (margin[index - 1] - margin[index])
        found.append((float(t[index - 1] + fraction * (t[index] - t[index - 1])), bool(above[index])))
    return found


def _holds(t, en, vdd, fraction, ramp_end):
    """(start, stop) of each stretch after the ramp where EN stays at fraction of VDD long enough for a window."""
    inside = (np.abs(en - fraction * vdd) <= LEVEL_TOLERANCE * vdd) & (t >= ramp_end)
    edges = np.diff(np.concatenate(([0], inside.astype(int), [0])))
    holds = []
    for first, last in zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1):
        if t[last] - t[first] >= HOLD_WINDOW_S + EDGE_MARGIN_S:
            holds.append((float(t[first]), float(t[last])))
    return holds


def _hold_level(t, en, vdd, start, stop, fraction):
    inside = (t >= start) & (t <= stop)
    level = en[inside] / vdd[inside]
    if np.any(np.abs(level - fraction) > LEVEL_TOLERANCE):
        raise MeasureError(f"EN moves from {level.min():.4g} to {level.max():.4g} of VDD between {_ns(start)} and "
                           f"{_ns(stop)}, where the tone needs it at {fraction:g} of VDD")


def _ns(time):
    return f"{time * 1e9:.6g} ns"


BENCHES = {"sp": sp, "noise": noise, "p1db": p1db, "p1db_low": p1db_low, "tran": tran, "powerup": powerup, "op": op,
           "enable": enable, "sp_package": sp_package, "quiet": quiet, "collapse": collapse, "sp_lg": sp_lg,
           "sp_low": sp_low, "strong": strong, "gain_edges": gain_edges, "ramp": ramp,
           "off_input": off_input, "off_impedance": off_impedance, "off_edges": off_edges,
           "detector": detector, "detector_mc": detector_mc}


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
