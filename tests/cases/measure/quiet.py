import sys
from pathlib import Path

import numpy as np

SUPPLY_V = 2.5
SUPPLY_A = 1.8e-3
STEP_AT_S = 50e-9
EDGE_S = 20e-12
FINE_S = 20e-12
END_S = 2.05e-6
WINDOW_AT_S = END_S - 200e-9


def time_base():
    lead = np.arange(0, STEP_AT_S, 1e-9)
    kick = STEP_AT_S + np.arange(0, 10e-9, FINE_S)
    idle = np.arange(STEP_AT_S + 10e-9, WINDOW_AT_S, 10e-9)
    window = WINDOW_AT_S + np.arange(0, 200e-9 + FINE_S / 2, FINE_S)
    return np.concatenate((lead, kick, idle, window))


def supply(t):
    return np.interp(t, [STEP_AT_S, STEP_AT_S + EDGE_S], [SUPPLY_V, 1.01 * SUPPLY_V])


def current(t):
    return np.interp(t, [STEP_AT_S, STEP_AT_S + EDGE_S], [SUPPLY_A, 1.01 * SUPPLY_A])


def write(path, t, rfout, x, supply_a=None):
    supply_a = current(t) if supply_a is None else supply_a
    rows = np.column_stack((t, supply(t), supply_a, rfout, x))
    np.savetxt(path, rows, fmt="%.8e", header=" time supply_v supply_a rfout_v x_v", comments="")


def write_cases(folder):
    """Writes quiet_oscillating.dat, quiet_settled.dat and quiet_unbiased.dat into folder."""
    t = time_base()
    after = t >= STEP_AT_S + EDGE_S

    # a steady 0.29 V peak-to-peak oscillation at 1.46 GHz from the step on, and 20 mV at 1 MHz on X,
    # whose last 200 ns span the sine from 0.2 to 0.4 of its period
    oscillating = np.where(after, 0.145 * np.sin(2 * np.pi * 1.46e9 * t), 0.0)
    x_slow = 0.9 + np.where(after, 0.01 * np.sin(2 * np.pi * 1e6 * (t - WINDOW_AT_S + 0.2e-6)), 0.0)
    write(folder / "quiet_oscillating.dat", t, oscillating, x_slow)

    # 2 mV ringing at 0.5 GHz that decays with 100 ns, and a creep of 2 uV over the last 200 ns
    since = np.clip(t - STEP_AT_S - EDGE_S, 0, None)
    ringing = np.where(after, 2e-3 * np.exp(-since / 100e-9) * np.sin(2 * np.pi * 0.5e9 * since), 0.0)
    creep = 2e-6 * np.clip((t - WINDOW_AT_S) / 200e-9, 0, None)
    write(folder / "quiet_settled.dat", t, ringing + creep, 0.9 - creep)

    # the same ring-down from a reference that never started, drawing a few microamperes
    write(folder / "quiet_unbiased.dat", t, ringing + creep, 0.9 - creep, supply_a=3e-6 + 0 * t)


if __name__ == "__main__":
    write_cases(Path(sys.argv[1] if len(sys.argv) > 1 else "."))
