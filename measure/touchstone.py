from pathlib import Path

import numpy as np

from measure import MeasureError

FREQUENCY_UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")
PARAMETERS = ("s", "y", "z", "h", "g")


def read(path):
    """Frequency in Hz, S as (n, 2, 2) complex, and the reference resistance of a two-port Touchstone 1 file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such Touchstone file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read the Touchstone file ({error})") from None

    options, rows, lines = None, [], []
    for number, line in enumerate(text.splitlines(), 1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            if options is not None or rows:
                raise MeasureError(f"{path}:{number}: an option line after the first option line or the data")
            options = _options(path, number, content)
            continue
        if options is None:
            raise MeasureError(f"{path}:{number}: data before the option line")
        fields = content.split()
        if len(fields) != 9:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns where a two-port row has 9")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{content}'") from None
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number}: a value that is not finite in '{content}'")
        rows.append(values)
        lines.append(number)

    if options is None:
        raise MeasureError(f"{path}: no option line (# Hz S RI R 50)")
    if not rows:
        raise MeasureError(f"{path}: no data rows")

    scale, form, resistance = options
    data = np.array(rows)
    frequency = data[:, 0] * scale
    falling = np.nonzero(np.diff(frequency) <= 0)[0]
    if falling.size:
        raise MeasureError(f"{path}:{lines[falling[0] + 1]}: the frequency does not increase")

    first, second = data[:, 1::2], data[:, 2::2]
    if form == "ri":
        values = first + 1j * second
    elif form == "ma":
        values = first * np.exp(1j * np.radians(second))
    else:
        values = 10 ** (first / 20) * np.exp(1j * np.radians(second))

    # two-port rows are ordered S11 S21 S12 S22
    s = np.empty((len(rows), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = values.T
    return frequency, s, resistance


def _options(path, number, content):
    scale, parameter, form, resistance = 1e9, "s", "ma", 50.0
    words = content[1:].lower().split()
    index = 0
    while index < len(words):
        word = words[index]
        if word in FREQUENCY_UNITS:
            scale = FREQUENCY_UNITS[word]
        elif word in PARAMETERS:
            parameter = word
        elif word in FORMATS:
            form = word
        elif word == "r" and index + 1 < len(words):
            index += 1
            try:
                resistance = float(words[index])
            except ValueError:
                raise MeasureError(f"{path}:{number}: reference resistance '{words[index]}' is not a number") from None
            if not resistance > 0:
                raise MeasureError(f"{path}:{number}: reference resistance {words[index]} is not positive")
        else:
            raise MeasureError(f"{path}:{number}: unknown option '{word}' in '{content}'")
        index += 1
    if parameter != "s":
        raise MeasureError(f"{path}:{number}: holds {parameter.upper()} parameters, not S")
    return scale, form, resistance
