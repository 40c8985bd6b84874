import numpy as np

from budget import BudgetError
from measure import MeasureError, touchstone


class TouchstoneError(BudgetError):
    pass


def read_two_port(path):
    """Frequencies in Hz, S of shape (n, 2, 2) and the reference resistance of a .s2p file."""
    try:
        return touchstone.read(path)
    except MeasureError as error:
        raise TouchstoneError(f"S-parameter result: {error}") from None


def s_to_y(s, reference):
    identity = np.eye(2)
    return np.array([(identity - point) @ np.linalg.inv(identity + point) / reference for point in s])
