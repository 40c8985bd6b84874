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


# near the low-gain fit of the extracted core at tt
LOW_PARAMETERS = fit.LowParameters(
    r_in=5.4, l_in=0.0, c_in=465e-15, r_bypass=88.0, c_bypass=1.32e-12,
    g_tank=0.71e-3, c_tank=97e-15, l_tank=9.37e-9, c_a=386e-15, c_b=717e-15,
)


def _low_network(parameters, application, freq):
    """Nodal admittance of the low-gain network with the source and load, on the nodes rfin, bypass, tank and rfout,
    written out element by element apart from the model's own two-port equations."""
    p, a = parameters, application
    w = 2 * np.pi * freq
    z_source = a.source_ohm + a.r_g + 1j * w * a.l_g
    y_input = 1 / (p.r_in + 1j * w * p.l_in + 1 / (1j * w * p.c_in))
    elements = [
        (0, None, 1 / z_source + y_input),
        (0, 1, np.full(freq.size, 1 / p.r_bypass, complex)),
        (1, 2, 1j * w * p.c_bypass),
        (2, None, p.g_tank + 1j * w * p.c_tank + 1 / (1j * w * p.l_tank)),
        (2, 3, 1j * w * p.c_a),
        (3, None, 1j * w * p.c_b + 1 / a.load_ohm),
    ]
    y = np.zeros((freq.size, 4, 4), complex)
    for first, second, admittance in elements:
        y[:, first, first] += admittance
        if second is not None:
            y[:, second, second] += admittance
            y[:, first, second] -= admittance
            y[:, second, first] -= admittance
    return np.linalg.inv(y), z_source, y_input


def write_low_gain(folder, parameters=LOW_PARAMETERS, application=APPLICATION):
    """forward.dat, reverse.dat and noise.dat as the low-gain deck writes them, for the bypass network with its
    resistances at the circuit's temperature."""
    p, a = parameters, application
    freq = grid()
    z, z_source, y_input = _low_network(p, a, freq)

    # forward: 1 V of EMF, whose Norton current enters rfin
    forward = z[:, :, 0] / z_source[:, None]
    write_table(folder / "forward.dat", {"frequency": freq, "v(rfin)": forward[:, 0],
                                         "i(vsense)": (1 - forward[:, 0]) / z_source, "v(rfout)": forward[:, 3]})

    # reverse: 1 A into rfout
    reverse = z[:, :, 3]
    write_table(folder / "reverse.dat", {"frequency": freq, "v(rfout)": reverse[:, 3], "v(rfin)": reverse[:, 0],
                                         "i(vsense)": -reverse[:, 0] / z_source})

    # noise: each series resistance as its Norton current across its branch
    kelvin = a.temperature_c + fit.KELVIN
    thermal = 4 * fit.BOLTZMANN * kelvin
    to_rfin = np.abs(z[:, 3, 0] / z_source)
    source = to_rfin * math.sqrt(4 * fit.BOLTZMANN * fit.SOURCE_KELVIN * a.source_ohm)
    inductor = to_rfin * math.sqrt(thermal * a.r_g)
    own = np.sqrt(np.abs(z[:, 3, 0] * y_input) ** 2 * thermal * p.r_in
                  + np.abs(z[:, 3, 0] - z[:, 3, 1]) ** 2 * thermal / p.r_bypass
                  + np.abs(z[:, 3, 2]) ** 2 * thermal * p.g_tank)
    total = np.sqrt(source ** 2 + inductor ** 2 + own ** 2)
    gain = np.abs(forward[:, 3])
    write_table(folder / "noise.dat", {"frequency": freq, "onoise_spectrum": total, "inoise_spectrum": total / gain,
                                       "onoise_rsrc": source, "onoise_rlg": inductor})
    return freq, 10 * np.log10(total ** 2 / source ** 2)
