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


def write(path, t, rfout):
    rows = np.column_stack((t, supply(t), rfout))
    np.savetxt(path, rows, fmt="%.6e", header=" time supply_v rfout_v", comments="")


t = time_base()
after = t >= STEP_AT_S + EDGE_S

# a steady 0.29 V peak-to-peak oscillation at 1.46 GHz from the step on
oscillating = np.where(after, 0.145 * np.sin(2 * np.pi * 1.46e9 * t), 0.0)
write("quiet_oscillating.dat", t, oscillating)

# 2 mV ringing at 0.5 GHz that decays with 100 ns, and a creep of 2 uV over the last 200 ns
since = np.clip(t - STEP_AT_S - EDGE_S, 0, None)
ringing = np.where(after, 2e-3 * np.exp(-since / 100e-9) * np.sin(2 * np.pi * 0.5e9 * since), 0.0)
creep = 2e-6 * np.clip((t - 2.8e-6) / 200e-9, 0, None)
write("quiet_settled.dat", t, ringing + creep)
