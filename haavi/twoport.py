import numpy as np
import skrf

from .rawfile import Plot
from .worst import worst as pick_worst


def sparams_from_raw(plot: Plot, ports: tuple[int, int] = (1, 2)) -> tuple[np.ndarray, np.ndarray]:
    """Frequency and S matrix of shape (N, 2, 2) between two ports of an ngspice .sp plot."""
    if not plot.complex:
        raise ValueError(f"plot {plot.name!r} is real and cannot hold S-parameters")
    freq = plot["frequency"].real
    s = np.empty((freq.size, 2, 2), dtype=complex)
    for row, i in enumerate(ports):
        for column, j in enumerate(ports):
            s[:, row, column] = plot[f"s_{i}_{j}"]
    return freq, s


def rollett(s) -> tuple[np.ndarray, np.ndarray]:
    """Rollett factor K and |delta| at every frequency."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError(f"expected S of shape (N, 2, 2), got {s.shape}")
    k = skrf.Network(s=s).stability
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    return k, np.abs(delta)


def band_worst(freq, values, f_lo: float, f_hi: float, worst: str) -> float:
    """Worst ("min" or "max") of values at the frequencies in [f_lo, f_hi]."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.shape != values.shape:
        raise ValueError(f"{freq.shape} frequencies but {values.shape} values")
    if f_lo > f_hi:
        raise ValueError(f"band edges reversed: {f_lo:g} Hz > {f_hi:g} Hz")

    # sweep points carry float rounding, so the edges get a 1e-9 relative slack
    slack = 1e-9 * max(abs(f_lo), abs(f_hi))
    inside = (freq >= f_lo - slack) & (freq <= f_hi + slack)
    if not inside.any():
        raise ValueError(f"no frequency point in [{f_lo:g}, {f_hi:g}] Hz")
    return pick_worst(values[inside], worst)


def db20(x):
    return 20 * np.log10(np.abs(x))
