import numpy as np

from measure import MeasureError

BOLTZMANN = 1.380649e-23
GRID_TOLERANCE_HZ = 1e3


def rollett(s):
    """Rollett K and |delta| of S-parameters of shape (..., 2, 2)."""
    s = np.asarray(s, complex)
    if s.ndim < 2 or s.shape[-2:] != (2, 2):
        raise MeasureError(f"S-parameters of shape {s.shape} are not two-port")
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21

    # a unilateral point gives an infinite K, which the caller must judge
    with np.errstate(divide="ignore", invalid="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    return k, np.abs(delta)


def in_band(freq, values, start, stop, step):
    """The points from start to stop, which must reach both edges with no gap wider than step."""
    freq, values = _sweep(freq, values)
    inside = (freq >= start - GRID_TOLERANCE_HZ) & (freq <= stop + GRID_TOLERANCE_HZ)
    if not inside.any():
        raise MeasureError(f"no point of the sweep ({_ghz(freq[0])} to {_ghz(freq[-1])}) lies in {_ghz(start)} to {_ghz(stop)}")
    band, picked = freq[inside], values[inside]

    if band[0] > start + GRID_TOLERANCE_HZ:
        raise MeasureError(f"the sweep starts at {_ghz(band[0])} in the band, above its edge at {_ghz(start)}")
    if band[-1] < stop - GRID_TOLERANCE_HZ:
        raise MeasureError(f"the sweep ends at {_ghz(band[-1])} in the band, below its edge at {_ghz(stop)}")

    gaps = np.diff(band)
    if gaps.size and gaps.max() > step + GRID_TOLERANCE_HZ:
        index = int(gaps.argmax())
        raise MeasureError(f"a gap of {gaps[index] / 1e6:.4g} MHz after {_ghz(band[index])} is wider than the "
                           f"{step / 1e6:.4g} MHz step the band needs")
    return band, picked


def at(freq, values, f):
    """The value at the grid point within 1 kHz of f."""
    freq, values = _sweep(freq, values)
    index = int(np.abs(freq - f).argmin())
    if abs(freq[index] - f) > GRID_TOLERANCE_HZ:
        raise MeasureError(f"no point of the sweep within 1 kHz of {_ghz(f)} (nearest {_ghz(freq[index])})")
    return values[index]


def noise_figure_db(inoise, source_ohm=50.0, t0_k=290.0):
    """NF from the input-referred noise voltage density of a source resistor at t0."""
    inoise = np.asarray(inoise)
    if np.iscomplexobj(inoise) or not np.all(np.isfinite(inoise)) or np.any(inoise < 0):
        raise MeasureError("the input-referred noise is not a finite, real, non-negative density")
    factor = inoise ** 2 / (4 * BOLTZMANN * t0_k * source_ohm)

    # A noise factor below 1 means that the source is not at t0 or that a device makes negative noise,
    # so it is refused rather than read as a good figure.
    if np.any(factor < 1 - 1e-4):
        raise MeasureError(f"noise factor {np.min(factor):.6g} is below 1: the input-referred noise is less than "
                           f"that of a {source_ohm:g} ohm source at {t0_k:g} K")
    return 10 * np.log10(factor)


def _sweep(freq, values):
    freq = np.asarray(freq, float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.size == 0:
        raise MeasureError("the frequency sweep is empty or not one-dimensional")
    if values.shape[:1] != freq.shape:
        raise MeasureError(f"{values.shape[0] if values.ndim else 0} values for {freq.size} frequencies")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequency sweep does not increase")
    return freq, values


def _ghz(frequency):
    return f"{frequency / 1e9:.7g} GHz"
