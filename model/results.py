import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from budget.sizes_file import spice_value
from measure import MeasureError, rf, wave
from model import ModelError, decks, fit

TONE_WINDOW_FRACTION = 0.4
GRID_TOLERANCE_HZ = 1.0
RECIPROCITY_TOLERANCE = 0.01


class SmallSignal(NamedTuple):
    freq: np.ndarray
    z_in: np.ndarray
    y_out: np.ndarray
    gain: np.ndarray
    lna_noise: np.ndarray
    s21: np.ndarray
    s11: np.ndarray
    nf_db: np.ndarray

    def fit_input(self):
        return fit.Transistors(self.freq, self.z_in, self.y_out, self.gain, self.lna_noise)


def read_sizes(path, names):
    """The .param values of names in a sizes file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror or error}") from None
    found = {}
    for line in text.splitlines():
        if line.split()[:1] == [".param"]:
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                if name in names:
                    number = spice_value(value)
                    if number is None or not number > 0:
                        raise ModelError(f"{path}: {name} = {value} is not a positive number")
                    found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{path} sets no {', '.join(missing)}")
    return found


def header_temperature(text):
    """The circuit temperature in C that a corner header sets with .temp."""
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".temp":
            try:
                return float(words[1])
            except (IndexError, ValueError):
                raise ModelError(f"cannot read the temperature in '{line.strip()}'") from None
    raise ModelError("the corner header sets no .temp")


def read_small_signal(folder, application):
    """The forward, reverse and noise runs of the small-signal deck, with the EMF at 1 V and 1 A into RFOUT."""
    folder = Path(folder)
    forward = wave.read_table(folder / "forward.dat", ["frequency", "v(rfin)", "i(vsense)", "v(rfout)"])
    reverse = wave.read_table(folder / "reverse.dat", ["frequency", "v(rfout)"])
    noise = wave.read_table(folder / "noise.dat",
                            ["frequency", "onoise_spectrum", "inoise_spectrum", "onoise_rsrc", "onoise_rlg"])
    freq = _frequency(forward, folder / "forward.dat")
    for table, name in ((reverse, "reverse.dat"), (noise, "noise.dat")):
        other = _frequency(table, folder / name)
        if other.shape != freq.shape or np.any(np.abs(other - freq) > GRID_TOLERANCE_HZ):
            raise ModelError(f"{folder / name} is not on the frequency grid of forward.dat")

    current = _complex(forward, "i(vsense)", folder / "forward.dat")
    if np.any(current == 0):
        raise ModelError(f"{folder / 'forward.dat'}: no current into RFIN at some frequency")
    z_in = _complex(forward, "v(rfin)", folder / "forward.dat") / current
    gain = _complex(forward, "v(rfout)", folder / "forward.dat")
    driven = _complex(reverse, "v(rfout)", folder / "reverse.dat")
    if np.any(driven == 0):
        raise ModelError(f"{folder / 'reverse.dat'}: RFOUT does not move under the injected current")
    y_out = 1 / driven - 1 / application.load_ohm

    # the LNA's own output noise, without that of the source and of Lg's loss
    output = [_real(noise, name, folder / "noise.dat")
              for name in ("onoise_spectrum", "onoise_rsrc", "onoise_rlg")]
    own = output[0] ** 2 - output[1] ** 2 - output[2] ** 2
    if np.any(own <= 0):
        raise ModelError(f"{folder / 'noise.dat'}: the source and Lg make all the output noise at some frequency")
    try:
        nf_db = rf.noise_figure_db(_real(noise, "inoise_spectrum", folder / "noise.dat"),
                                   application.source_ohm, fit.SOURCE_KELVIN)
    except MeasureError as error:
        raise ModelError(f"{folder / 'noise.dat'}: {error}") from None

    w = 2 * np.pi * freq
    z_port = application.r_g + 1j * w * application.l_g + z_in
    s11 = (z_port - application.source_ohm) / (z_port + application.source_ohm)
    s21 = 2 * gain * math.sqrt(application.source_ohm / application.load_ohm)
    return SmallSignal(freq, z_in, y_out, gain, np.sqrt(own), s21, s11, nf_db)


def read_two_port(folder, application):
    """The admittance parameters of the low-gain network from the forward run (1 V of EMF) and the reverse run
    (1 A into RFOUT), each with RFIN's voltage and current and RFOUT's voltage."""
    folder = Path(folder)
    names = ["frequency", "v(rfin)", "i(vsense)", "v(rfout)"]
    forward = wave.read_table(folder / "forward.dat", names)
    reverse = wave.read_table(folder / "reverse.dat", names)
    freq = _frequency(forward, folder / "forward.dat")
    other = _frequency(reverse, folder / "reverse.dat")
    if other.shape != freq.shape or np.any(np.abs(other - freq) > GRID_TOLERANCE_HZ):
        raise ModelError(f"{folder / 'reverse.dat'} is not on the frequency grid of forward.dat")

    # port currents flow into the network, RFOUT's from the injected 1 A less the load's share
    columns = [[_complex(table, name, folder / file) for table, file in ((forward, "forward.dat"),
                                                                       (reverse, "reverse.dat"))]
               for name in ("v(rfin)", "i(vsense)", "v(rfout)")]
    (v1_forward, v1_reverse), (i1_forward, i1_reverse), (v2_forward, v2_reverse) = columns
    voltages = np.array([[v1_forward, v1_reverse], [v2_forward, v2_reverse]]).transpose(2, 0, 1)
    currents = np.array([[i1_forward, i1_reverse],
                         [-v2_forward / application.load_ohm, 1 - v2_reverse / application.load_ohm]]).transpose(2, 0, 1)
    if np.any(np.abs(np.linalg.det(voltages)) == 0):
        raise ModelError(f"{folder}: the forward and reverse runs do not tell the two ports apart")
    y = currents @ np.linalg.inv(voltages)

    # A network that is not reciprocal has its stack on, and the bypass model cannot describe it.
    y12, y21 = y[:, 0, 1], y[:, 1, 0]
    mismatch = float(np.max(np.abs(y12 - y21) / np.abs(y21)))
    if not mismatch <= RECIPROCITY_TOLERANCE:
        raise ModelError(f"{folder}: Y12 and Y21 differ by {mismatch:.3g} of |Y21|, so the low-gain network is "
                         "not passive")
    return fit.TwoPort(freq, y[:, 0, 0], (y12 + y21) / 2, y[:, 1, 1])


def read_tone(path):
    """EMF and voltage gain of each step of the stepped tone, settled over the last part of each step."""
    table = wave.read_table(path, ["time", "v(envelope)", "v(rfout)"])
    t, envelope, rfout = (_real(table, name, path) for name in ("time", "v(envelope)", "v(rfout)"))
    steps = wave.plateaus(t, envelope)
    if len(steps) != len(decks.TONE_STEPS_DBM):
        raise ModelError(f"{path}: {len(steps)} tone steps where the deck makes {len(decks.TONE_STEPS_DBM)}")
    emf, gain = [], []
    for start, stop, level in steps:
        amplitude = wave.settled_amplitude(t, rfout, decks.TONE_HZ, stop - TONE_WINDOW_FRACTION * (stop - start), stop)
        emf.append(level)
        gain.append(amplitude / level)
    return np.array(emf), np.array(gain)


def read_two_tone(path, application, dbm=decks.TWO_TONE_DBM):
    """IIP3 in dBm of available power a tone: the input power plus half the distance from the tones to the
    third-order products, each pair averaged in dB."""
    table = wave.read_table(path, ["time", "v(rfout)"])
    t, rfout = _real(table, "time", path), _real(table, "v(rfout)", path)
    start = decks.TWO_TONE_SETTLE_S
    stop = start + decks.TWO_TONE_WINDOW_S
    low, high = decks.TWO_TONE_HZ
    tones = [wave.tone_amplitude(t, rfout, f, start, stop) for f in (low, high)]
    products = [wave.tone_amplitude(t, rfout, f, start, stop) for f in (2 * low - high, 2 * high - low)]
    if not (min(tones) > 0 and min(products) > 0):
        raise ModelError(f"{path}: a tone or a third-order product is missing")
    distance = np.mean([20 * math.log10(tone) for tone in tones]) - np.mean([20 * math.log10(p) for p in products])
    return float(dbm + distance / 2)


def at_tone(freq, values):
    try:
        return rf.at(freq, values, decks.TONE_HZ)
    except MeasureError as error:
        raise ModelError(str(error)) from None


def db(value):
    magnitude = abs(value)
    if not magnitude > 0:
        raise ModelError("a gain of zero has no value in dB")
    return float(20 * math.log10(magnitude))


def _frequency(table, path):
    freq = np.real(table["frequency"])
    if freq.size < 4 or np.any(np.diff(freq) <= 0):
        raise ModelError(f"{path}: the frequency column does not rise over four points or more")
    return freq


def _complex(table, name, path):
    values = table[name]
    if not np.iscomplexobj(values):
        raise ModelError(f"{path}: {name} is real, where the AC run writes a complex column")
    return values


def _real(table, name, path):
    values = table[name]
    if np.iscomplexobj(values):
        raise ModelError(f"{path}: {name} is complex, where a real column is expected")
    return values
