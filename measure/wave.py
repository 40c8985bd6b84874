import math
from pathlib import Path

import numpy as np

from measure import MeasureError

PLATEAU_TOLERANCE = 1e-3
PLATEAU_MIN_S = 2e-9
SETTLE_MARGIN_S = 10e-9
POINTS_PER_PERIOD = 10
SETTLED_TOLERANCE_DB = 0.05


class Table(dict):
    """Columns of a wrdata file by name. A column that is not there raises MeasureError."""

    def __init__(self, columns, path):
        super().__init__(columns)
        self.path = path

    def __missing__(self, name):
        raise MeasureError(f"{self.path}: no column '{name}' (has {', '.join(self) or 'none'})")


def read_table(path, columns=()):
    """The columns of a file that wrdata writes with wr_singlescale and wr_vecnames.

    A complex vector is written as two columns of the same name, real then imaginary, and read back as one complex column.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such table") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read the table ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0][1]
    if _is_number(names[0]):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} values where the header names {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value that is not finite in '{' '.join(fields)}'")
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: a header but no rows")
    data = np.array(rows)

    table, index = {}, 0
    while index < len(names):
        name = names[index]
        if name in table:
            raise MeasureError(f"{path}: the column '{name}' appears twice apart")
        if index + 1 < len(names) and names[index + 1] == name:
            table[name] = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            table[name] = data[:, index]
            index += 1

    table = Table(table, path)
    for name in columns:
        table[name]
    return table


def tone_amplitude(t, y, frequency, start, stop):
    """Peak amplitude of the fundamental over the whole periods that end at stop."""
    t, y = _signal(t, y)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"the window {_ns(start)} to {_ns(stop)} is not inside the record "
                           f"({_ns(t[0])} to {_ns(t[-1])})")
    period = 1 / frequency
    count = math.floor((stop - start) / period + 1e-9)
    if count < 3:
        raise MeasureError(f"the window {_ns(start)} to {_ns(stop)} holds {count} periods of "
                           f"{frequency / 1e9:.6g} GHz, fewer than 3")
    begin = stop - count * period

    inner = (t > begin) & (t < stop)
    times = np.concatenate(([begin], t[inner], [stop]))
    values = np.interp(times, t, y)
    widest = np.diff(times).max()
    if widest > period / POINTS_PER_PERIOD:
        raise MeasureError(f"a time step of {widest * 1e12:.4g} ps near {_ns(times[np.diff(times).argmax()])} is "
                           f"coarser than a tenth of the {period * 1e12:.4g} ps period")

    duration = count * period
    values = values - _integral(times, values) / duration
    phase = 2 * math.pi * frequency * times
    cosine = 2 / duration * _integral(times, values * np.cos(phase))
    sine = 2 / duration * _integral(times, values * np.sin(phase))
    return float(math.hypot(cosine, sine))


def settled_amplitude(t, y, frequency, start, stop, tolerance_db=SETTLED_TOLERANCE_DB):
    """Tone amplitude over start to stop, refused unless its two halves agree within tolerance_db."""
    middle = (start + stop) / 2
    first = tone_amplitude(t, y, frequency, start, middle)
    second = tone_amplitude(t, y, frequency, middle, stop)
    if not (first > 0 and second > 0):
        raise MeasureError(f"no tone between {_ns(start)} and {_ns(stop)}")
    drift = 20 * math.log10(second / first)
    if abs(drift) > tolerance_db:
        raise MeasureError(f"the tone amplitude moves {drift:+.3g} dB from the first to the second half of "
                           f"{_ns(start)} to {_ns(stop)}, so it has not settled within {tolerance_db:g} dB")
    return tone_amplitude(t, y, frequency, start, stop)


def window_mean(t, y, start, stop):
    """Time-weighted mean of y from start to stop."""
    t, y = _signal(t, y)
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasureError(f"the window {_ns(start)} to {_ns(stop)} is not inside the record "
                           f"({_ns(t[0])} to {_ns(t[-1])})")
    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    return float(_integral(times, np.interp(times, t, y)) / (stop - start))


def available_power_dbm(emf_peak, source_ohm=50.0):
    emf_peak = _positive(emf_peak, "source EMF")
    return 10 * np.log10(emf_peak ** 2 / (8 * source_ohm) / 1e-3)


def load_power_dbm(v_peak, load_ohm=50.0):
    v_peak = _positive(v_peak, "load voltage")
    return 10 * np.log10(v_peak ** 2 / (2 * load_ohm) / 1e-3)


def compression_point(pin_dbm, gain_db, drop_db=1.0):
    """Input power where the gain first falls drop_db below the gain at the lowest level."""
    pin = np.asarray(pin_dbm, float)
    gain = np.asarray(gain_db, float)
    if pin.ndim != 1 or pin.shape != gain.shape or pin.size < 2:
        raise MeasureError(f"a compression sweep needs two or more levels with a gain each ({pin.size} levels, {gain.size} gains)")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(gain))):
        raise MeasureError("a level or gain of the compression sweep is not finite")
    if np.any(np.diff(pin) <= 0):
        raise MeasureError(f"the input levels do not increase ({', '.join(f'{level:.4g}' for level in pin)} dBm)")

    target = gain[0] - drop_db
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise MeasureError(f"the gain falls {gain[0] - gain.min():.3g} dB by {pin[-1]:.4g} dBm, "
                           f"short of the {drop_db:g} dB compression point")
    index = below[0]
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return float(pin[index - 1] + fraction * (pin[index] - pin[index - 1]))


def settle_time(t, y, start, final, tolerance=0.02):
    """Delay from start until |y - final| stays within tolerance |final| to the end of the record."""
    t, y = _signal(t, y)
    if not (math.isfinite(final) and final != 0):
        raise MeasureError(f"the final value {final:.6g} gives no tolerance band")
    if start < t[0] or start >= t[-1]:
        raise MeasureError(f"the start {_ns(start)} is not inside the record ({_ns(t[0])} to {_ns(t[-1])})")
    excess = np.abs(y - final) - tolerance * abs(final)
    outside = np.nonzero((t >= start) & (excess > 0))[0]

    if outside.size == 0:
        settled = start
    else:
        index = outside[-1]
        if index == t.size - 1:
            raise MeasureError(f"never settles within {tolerance:.3g} of {final:.6g} by the end of the record at {_ns(t[-1])}")
        fraction = excess[index] / (excess[index] - excess[index + 1])
        settled = t[index] + fraction * (t[index + 1] - t[index])

    if t[-1] - settled < SETTLE_MARGIN_S:
        raise MeasureError(f"the record ends {(t[-1] - settled) * 1e9:.3g} ns after settling at {_ns(settled)}, "
                           f"too soon to show that it holds")
    return float(settled - start)


def plateaus(t, envelope):
    """(start, stop, level) of every stretch where the envelope holds a positive level within 0.1% for 2 ns or more."""
    t, envelope = _signal(t, envelope)
    found = []
    first = 0
    while first < t.size:
        low = high = envelope[first]
        last = first
        while last + 1 < t.size:
            value = envelope[last + 1]
            lower, upper = min(low, value), max(high, value)
            if upper - lower > PLATEAU_TOLERANCE * max(abs(lower), abs(upper)):
                break
            low, high, last = lower, upper, last + 1
        if t[last] - t[first] < PLATEAU_MIN_S:
            first += 1
            continue
        if low > 0:
            level = _integral(t[first:last + 1], envelope[first:last + 1]) / (t[last] - t[first])
            found.append((float(t[first]), float(t[last]), float(level)))
        first = last + 1
    return found


def _signal(t, y):
    t = np.asarray(t, float)
    y = np.asarray(y)
    if np.iscomplexobj(y):
        raise MeasureError("a transient signal is complex")
    y = y.astype(float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasureError(f"a signal needs matching time and value vectors of two or more points ({t.size} and {y.size})")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasureError("the time of the record does not increase")
    return t, y


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _integral(t, y):
    return np.sum(np.diff(t) * (y[1:] + y[:-1]) / 2)


def _positive(value, what):
    value = np.asarray(value, float)
    if not np.all(np.isfinite(value)) or np.any(value <= 0):
        raise MeasureError(f"the {what} amplitude must be positive and finite to give a power")
    return value


def _ns(time):
    return f"{time * 1e9:.6g} ns"
