class MeasureError(Exception):
    """A result file is missing, garbled or does not cover what a figure needs."""
