import math

import numpy as np

from model import decks, fit
from test_measure_post import write_table

APPLICATION = fit.Application(l_g=10.1e-9, temperature_c=27.0)

# near the fit of the extracted core at tt
PARAMETERS = fit.Parameters(
    r_in=43.0, l_in=0.52e-9, c_in=420e-15,
    gm=20.5e-3, k3=8.0, f1=2.84e9, q1=1.14,
    g_tank=1.18e-3, c_tank=54.5e-15, l_tank=10.3e-9, c_a=413e-15, c_b=869e-15,
    e_n=0.59e-9, i_n=35e-12,
)


def grid():
    return np.linspace(decks.FIT_START_HZ, decks.FIT_STOP_HZ, decks.FIT_POINTS)


def write_small_signal(folder, parameters=PARAMETERS, application=APPLICATION):
    """forward.dat, reverse.dat and noise.dat as the small-signal deck writes them, for an amplifier that is the
    model's equations at these parameters."""
    p, a = parameters, application
    freq = grid()
    w = 2 * np.pi * freq
    answer = fit.response(p, a, freq)

    # forward: 1 V of EMF
    z_in = p.r_in + 1j * w * p.l_in + 1 / (1j * w * p.c_in)
    current = 1 / (a.source_ohm + a.r_g + 1j * w * a.l_g + z_in)
    write_table(folder / "forward.dat", {"frequency": freq, "v(rfin)": current * z_in, "i(vsense)": current,
                                         "v(rfout)": answer.gain})

    # reverse: 1 A into RFOUT
    write_table(folder / "reverse.dat", {"frequency": freq, "v(rfout)": answer.output_impedance})

    # noise
    gain = np.abs(answer.gain)
    source = gain * math.sqrt(4 * fit.BOLTZMANN * fit.SOURCE_KELVIN * a.source_ohm)
    inductor = gain * math.sqrt(4 * fit.BOLTZMANN * (a.temperature_c + fit.KELVIN) * a.r_g)
    own = np.sqrt(gain ** 2 * p.e_n ** 2 + np.abs(answer.output_impedance) ** 2 * p.i_n ** 2)
    total = np.sqrt(source ** 2 + inductor ** 2 + own ** 2)
    write_table(folder / "noise.dat", {"frequency": freq, "onoise_spectrum": total, "inoise_spectrum": total / gain,
                                       "onoise_rsrc": source, "onoise_rlg": inductor})


def tone_gains(parameters=PARAMETERS, application=APPLICATION, levels_dbm=decks.TONE_STEPS_DBM):
    """EMF and gain of each tone step for the model's cubic term: the fundamental of v - k3 v^3 is (1 - 0.75 k3 a^2) a."""
    control = abs(fit.response(parameters, application, [decks.TONE_HZ]).control[0])
    emf = np.array([decks.emf_peak(dbm, application.source_ohm) for dbm in levels_dbm])
    amplitude = emf * control
    return emf, 1 - 0.75 * parameters.k3 * amplitude ** 2


def iip3_dbm(parameters=PARAMETERS, application=APPLICATION):
    """Closed form: the control amplitude a of each tone at which a^3 (3/4) k3 equals a, referred to the source."""
    control = abs(fit.response(parameters, application, [decks.TONE_HZ]).control[0])
    emf = math.sqrt(4 / (3 * parameters.k3)) / control
    return 10 * math.log10(emf ** 2 / (8 * application.source_ohm) / 1e-3)
