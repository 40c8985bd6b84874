import math

import numpy as np

TONE_HZ = 2.44e9
VDD = 2.5
S21_DB = 14.4
LEVEL_V = 0.9
STEP_S = 502e-9
TONE_END_S = 652e-9
FALL_S, RISE_S = 1000e-9, 1100e-9
RECORD_END_S = 2135.2e-9
MC_END_S = 62e-9
FINE_WINDOWS = [(430e-9, 503e-9), (2080e-9, RECORD_END_S)]
BURSTS = [(2e-9, STEP_S, -25.0), (STEP_S, TONE_END_S, -10.0), (2090e-9, 2135e-9, -30.0)]


def emf(dbm):
    return math.sqrt(0.4 * 10 ** (dbm / 10))


def ratio(db):
    """Ratio of the RFOUT amplitude to the source EMF that gives db in the sense of 2 V(rfout) / V(src)."""
    return 10 ** (db / 20) / 2


def time_base(stop, fine_windows):
    """Steps of a 25th of the period inside the windows whose tone gain is read, and of 0.5 ns elsewhere."""
    pieces = [np.arange(0, stop, 0.5e-9)]
    pieces += [np.arange(start, end, 1 / TONE_HZ / 25) for start, end in fine_windows]
    t = np.unique(np.concatenate(pieces + [[stop]]))
    return t[t <= stop]


def envelope(t, bursts, closed=True):
    """Each burst rises over 0.2 ns from its start and falls over 0.2 ns from its end, and a burst that follows
    another at once steps from its level. The last holds to the end of the record unless closed."""
    corners_t, corners_y = [0.0], [0.0]
    for start, end, dbm in bursts:
        if corners_t[-1] < start:
            corners_t += [corners_t[-1] + 0.2e-9, start]
            corners_y += [0.0, 0.0]
        corners_t += [start + 0.2e-9, end]
        corners_y += [emf(dbm), emf(dbm)]
    if closed:
        corners_t += [corners_t[-1] + 0.2e-9]
        corners_y += [0.0]
    return np.interp(t, corners_t, corners_y)


def edge(t, at, low=0.0, high=VDD, rising=True):
    """A 1 ns edge that starts at at, or None for a level that holds at low."""
    if at is None:
        return np.full(t.size, low)
    step = np.clip((t - at) / 1e-9, 0, 1)
    return low + (high - low) * (step if rising else 1 - step)


def bump(t, centre, height, base):
    return base + (height - base) * np.exp(-((t - centre) / 2e-9) ** 2)


def detector_columns(gain_25_db=S21_DB - 0.3, return_db=S21_DB + 0.4, trip=531e-9, low_rise=545e-9,
                     lv_inside=1.1, lv_outside=1.0, lowest_inside=-0.2, lowest_outside=-0.1, hv_early=3.0,
                     hv_late=2.8, bursts=BURSTS, fall=FALL_S, rise=RISE_S, release=None):
    """Columns of a detector record whose figures are known.

    The latch trips at trip and low rises at low_rise, both cleared by the GAIN pulse, and low falls early at
    release when it is given. Peak climbs linearly
    during the -25 dBm tone to 60 mV under level at the step. The sg13_lv pairs peak at 620 ns inside the
    window of the -10 dBm tone and at 560 ns before it, and the sg13_hv pairs at 300 ns and at 2120 ns.
    """
    t = time_base(RECORD_END_S, FINE_WINDOWS)
    tone = envelope(t, bursts)
    gain_db = np.where(t < STEP_S, gain_25_db, return_db)
    rfout = ratio(gain_db) * tone * np.sin(2 * np.pi * TONE_HZ * t)

    strong = edge(t, trip) * (t < fall)
    low = edge(t, low_rise) * (t < rise) if low_rise is not None else 0 * t
    if release is not None:
        low = low * (t < release)
    peak = LEVEL_V - 0.2 + 0.14 * np.clip((t - 2e-9) / (STEP_S - 2e-9), 0, 1)
    gain = np.interp(t, [0, fall, fall + 1e-9, rise, rise + 1e-9, RECORD_END_S], [VDD, VDD, 0, 0, VDD, VDD])

    lv_widest = np.maximum(bump(t, 620e-9, lv_inside, 0.5), bump(t, 560e-9, lv_outside, 0.5))
    lv_lowest = np.minimum(bump(t, 630e-9, lowest_inside, 0.0), bump(t, 570e-9, lowest_outside, 0.0))
    hv_widest = np.maximum(bump(t, 300e-9, hv_early, 2.0), bump(t, 2120e-9, hv_late, 2.0))
    return {"time": t, "vdd_v": np.full(t.size, VDD), "gain_v": gain, "tone_v": tone, "rfout_v": rfout,
            "strong_v": strong, "low_v": low, "peak_v": peak, "level_v": np.full(t.size, LEVEL_V),
            "lv_widest_v": lv_widest, "lv_lowest_v": lv_lowest, "hv_widest_v": hv_widest}


def ac_columns(s21_db=S21_DB, frequency=TONE_HZ):
    return {"frequency": np.array([frequency]), "s21": np.array([10 ** (s21_db / 20) * np.exp(-0.56j)])}


def margin_25_mv(end=STEP_S):
    """Level less peak averaged over the 20 ns before end, from the linear climb of peak."""
    middle = end - 10e-9
    return (0.2 - 0.14 * (middle - 2e-9) / (STEP_S - 2e-9)) * 1e3


def mc_columns(trip=None, dbm=-25.0, gain_level=VDD):
    """A -25 dBm tone from 2 to 62 ns, with peak climbing linearly from 150 mV under level to 50 mV under it."""
    t = time_base(MC_END_S, [])
    tone = envelope(t, [(2e-9, MC_END_S, dbm)], closed=False)
    peak = LEVEL_V - 0.15 + 0.1 * np.clip((t - 2e-9) / 60e-9, 0, 1)
    return {"time": t, "vdd_v": np.full(t.size, VDD), "gain_v": np.full(t.size, gain_level), "tone_v": tone,
            "strong_v": edge(t, trip), "peak_v": peak, "level_v": np.full(t.size, LEVEL_V)}


def margin_mc_mv(end=MC_END_S):
    """Level less peak averaged over the 10 ns before end."""
    middle = end - 5e-9
    return (0.15 - 0.1 * (middle - 2e-9) / 60e-9) * 1e3
