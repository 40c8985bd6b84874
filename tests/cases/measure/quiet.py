import sys
from pathlib import Path

import numpy as np

SUPPLY_V = 2.5
STEP_AT_S = 1e-6
EDGE_S = 20e-12
FINE_S = 20e-12


def time_base():
    ramp = np.arange(0, STEP_AT_S, 1e-9)
    kick = STEP_AT_S + np.arange(0, 10e-9, FINE_S)
    idle = np.arange(1.01e-6, 2.8e-6, 10e-9)
    window = 2.8e-6 + np.arange(0, 200e-9 + FINE_S / 2, FINE_S)
    return np.concatenate((ramp, kick, idle, window))


def supply(t):
    return np.interp(t, [0, 100e-9, STEP_AT_S, STEP_AT_S + EDGE_S], [0, SUPPLY_V, SUPPLY_V, 1.01 * SUPPLY_V])


def write(path, t, rfout, x):
    rows = np.column_stack((t, supply(t), rfout, x))
    np.savetxt(path, rows, fmt="%.8e", header=" time supply_v rfout_v x_v", comments="")


def write_cases(folder):
    """Writes quiet_oscillating.dat and quiet_settled.dat into folder."""
    t = time_base()
    after = t >= STEP_AT_S + EDGE_S

    # a steady 0.29 V peak-to-peak oscillation at 1.46 GHz from the step on, and 20 mV at 1 MHz on X,
    # whose last 200 ns from 2.8 us span the sine from 0.2 to 0.4 of its period
    oscillating = np.where(after, 0.145 * np.sin(2 * np.pi * 1.46e9 * t), 0.0)
    x_slow = 0.9 + np.where(after, 0.01 * np.sin(2 * np.pi * 1e6 * (t - 2.6e-6)), 0.0)
    write(folder / "quiet_oscillating.dat", t, oscillating, x_slow)

    # 2 mV ringing at 0.5 GHz that decays with 100 ns, and a creep of 2 uV over the last 200 ns
    since = np.clip(t - STEP_AT_S - EDGE_S, 0, None)
    ringing = np.where(after, 2e-3 * np.exp(-since / 100e-9) * np.sin(2 * np.pi * 0.5e9 * since), 0.0)
    creep = 2e-6 * np.clip((t - 2.8e-6) / 200e-9, 0, None)
    write(folder / "quiet_settled.dat", t, ringing + creep, 0.9 - creep)


if __name__ == "__main__":
    write_cases(Path(sys.argv[1] if len(sys.argv) > 1 else "."))
