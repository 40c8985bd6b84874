import sys
from pathlib import Path

import numpy as np

TONE_HZ = 2.44e9
VDD = 2.5
ON_A = 2e-3
OFF_A = 4e-6
EMF = 0.01
GAIN = 3.16
STEP_S = 50e-9

# en as a fraction of vdd: 0.7 from the ramp, 0.3 at 2.5 us, 1 at 3.5 us, falling over 1 us from 5.5 us,
# 1 again at 7 us and falling over 10 us from 9 us
EN_TIMES = [0, 100e-9, 2.5e-6, 2.501e-6, 3.5e-6, 3.501e-6, 5.5e-6, 6.5e-6, 7e-6, 7.001e-6, 9e-6, 19e-6, 20e-6]
EN_LEVELS = [0, 0.7, 0.7, 0.3, 0.3, 1, 1, 0, 0, 1, 1, 0, 0]
TONES = ((2.35e-6, 2.36e-6, GAIN),)


def bump(t, centre, height, width=20e-9):
    return height * np.clip(1 - np.abs(t - centre) / width, 0, None)


def record(en_times=EN_TIMES, en_levels=EN_LEVELS, tones=TONES, x_peaks=(1.1, 1.0), lv_peaks=(1.15, 1.05),
           dips=(-0.12, -0.08)):
    """Columns of an enable record whose figures are known.

    x_peaks and lv_peaks sit inside the windows of the falls over 1 us and over 10 us, each above an outside peak,
    dips are two low points of the sg13_lv terminals, and the supply draws OFF_A at 0.3 VDD.
    """
    fine = [np.arange(start - 1e-9, stop + 1e-9, 1 / TONE_HZ / 12) for start, stop, _ in tones]
    edges = [np.arange(time - 2e-9, time + 3e-9, 0.5e-9) for time in en_times[1:]]
    t = np.unique(np.concatenate([np.arange(0, 20e-6 + STEP_S / 2, STEP_S), *fine, *edges]))
    t = t[(t >= 0) & (t <= 20e-6)]
    vdd = VDD * np.clip(t / 100e-9, 0, 1)
    en = vdd * np.interp(t, en_times, en_levels)
    scale = vdd / VDD

    # on above half of vdd, a decay into OFF_A after each fall, and a spike at the rise that ends the 0.3 VDD hold
    on = en > vdd / 2
    supply = np.where(on, ON_A, OFF_A + bump(t, 2.55e-6, 1e-3, 40e-9)) * scale + bump(t, 3.5e-6, 1e-3, 2e-9)

    tone = np.zeros(t.size)
    rfout = np.zeros(t.size)
    for start, stop, gain in tones:
        envelope = np.interp(t, [start - 0.2e-9, start, stop, stop + 0.2e-9], [0, EMF, EMF, 0], left=0, right=0)
        tone += envelope
        rfout += gain * envelope * np.sin(2 * np.pi * TONE_HZ * t + 0.4)

    x = 0.9 * scale + bump(t, 1e-6, 0.6) + bump(t, 7.5e-6, 0.6) + bump(t, 6.6e-6, x_peaks[0] - 0.9)
    x += bump(t, 15e-6, x_peaks[1] - 0.9)

    widest = 0.95 * scale + bump(t, 6.7e-6, lv_peaks[0] - 0.95) + bump(t, 8e-6, 1.3 - 0.95)
    widest += bump(t, 14e-6, lv_peaks[1] - 0.95)
    lowest = 0.0 + bump(t, 4e-6, dips[0], 40e-9) + bump(t, 4.5e-6, dips[1], 40e-9)
    return {"time": t, "supply_a": supply, "vdd_v": vdd, "en_v": en, "x_v": x, "tone_v": tone, "rfout_v": rfout,
            "lv_widest_v": widest, "lv_lowest_v": lowest, "hv_widest_v": 2.5 * scale}


def write(path, columns):
    header = " " + "".join(f"{name:<16}" for name in columns)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="%.9g", header=header, comments="")


if __name__ == "__main__":
    write(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("enable.dat"), record())
