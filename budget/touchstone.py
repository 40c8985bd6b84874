import re
from pathlib import Path

import numpy as np

from budget import BudgetError

UNITS = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}


class TouchstoneError(BudgetError):
    pass


def read_two_port(path):
    """Frequencies in Hz, S of shape (n, 2, 2) and the reference resistance of a .s2p file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TouchstoneError(f"cannot read the S-parameter file {path}: {error.strerror}") from None

    unit, form, reference = "ghz", "ma", 50.0
    seen_options = False
    numbers = []
    for number, line in enumerate(text.splitlines(), 1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue
        if content.startswith("#"):
            if seen_options:
                raise TouchstoneError(f"{path}:{number}: a second option line")
            unit, form, reference = _options(path, number, content)
            seen_options = True
            continue
        if not seen_options:
            raise TouchstoneError(f"{path}:{number}: data before the option line")
        try:
            numbers.extend(float(word) for word in content.split())
        except ValueError:
            raise TouchstoneError(f"{path}:{number}: cannot read '{content}'") from None

    if not numbers:
        raise TouchstoneError(f"{path} holds no S-parameter data")
    if len(numbers) % 9:
        raise TouchstoneError(f"{path} holds {len(numbers)} numbers, not rows of 9 for a two-port")
    rows = np.array(numbers).reshape(-1, 9)
    if not np.all(np.isfinite(rows)):
        raise TouchstoneError(f"{path} holds a value that is not finite")

    frequency = rows[:, 0] * UNITS[unit]
    first, second = rows[:, 1::2], rows[:, 2::2]
    if form == "ri":
        values = first + 1j * second
    elif form == "ma":
        values = first * np.exp(1j * np.radians(second))
    else:
        values = 10 ** (first / 20) * np.exp(1j * np.radians(second))

    # two-port order is S11 S21 S12 S22
    s = np.empty((len(rows), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = values.T
    return frequency, s, reference


def s_to_y(s, reference):
    identity = np.eye(2)
    return np.array([(identity - point) @ np.linalg.inv(identity + point) / reference for point in s])


def _options(path, number, content):
    words = content[1:].lower().split()
    unit, form, reference = "ghz", "ma", 50.0
    index = 0
    while index < len(words):
        word = words[index]
        if word in UNITS:
            unit = word
        elif word in ("ri", "ma", "db"):
            form = word
        elif word == "s":
            pass
        elif word in ("y", "z", "h", "g"):
            raise TouchstoneError(f"{path}:{number}: {word.upper()}-parameters where S-parameters are needed")
        elif word == "r" and index + 1 < len(words) and re.fullmatch(r"[0-9.eE+-]+", words[index + 1]):
            reference = float(words[index + 1])
            index += 1
        else:
            raise TouchstoneError(f"{path}:{number}: cannot read the option line '{content}'")
        index += 1
    if reference <= 0:
        raise TouchstoneError(f"{path}:{number}: reference resistance {reference}")
    return unit, form, reference
