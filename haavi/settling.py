import numpy as np


def crossings(t, v, level: float, rising: bool) -> list[float]:
    """Times at which v crosses level in one direction, linearly interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    above = v > level
    edges = np.nonzero(above[1:] != above[:-1])[0]
    return [float(t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
            for i in edges if above[i + 1] == rising]


def wake_edge(t, en) -> float:
    """The last rising edge of en, at half its swing."""
    rising = crossings(t, en, 0.5 * np.max(en), True)
    if not rising:
        raise ValueError("en never rises")
    return rising[-1]


def quick_charge_end(t, qc, vdd: float, edge: float) -> float:
    """The first fall of qc through half the supply after the en edge."""
    falling = [time for time in crossings(t, qc, 0.5 * vdd, False) if time > edge]
    if not falling:
        raise ValueError("no quick-charge pulse after the en edge")
    return falling[0]


def line_settle_time(t, v, t_start: float, tolerance: float,
                     final: float | None = None) -> float:
    """Time after t_start until v comes and stays within tolerance of its final value.

    The final value is the last sample unless given. The exit from the band is
    interpolated between the samples on either side of it, so a coarse
    transient step still gives a fine figure.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t[-1] <= t_start:
        raise ValueError("record ends before t_start")
    if final is None:
        final = v[-1]

    error = np.abs(v - final) - tolerance
    outside = np.nonzero((t >= t_start) & (error > 0))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == t.size - 1:
        raise ValueError("the trace is outside the band at the end of the record")
    crossing = t[last] + error[last] * (t[last + 1] - t[last]) / (error[last] - error[last + 1])
    return float(crossing - t_start)


def step_edges(t, step) -> tuple[float, float]:
    """The one rising edge of step and the one falling edge after it, at half its swing."""
    step = np.asarray(step, dtype=float)
    level = 0.5 * (np.min(step) + np.max(step))
    rising = crossings(t, step, level, True)
    falling = crossings(t, step, level, False)
    if len(rising) != 1 or len(falling) != 1 or not falling[0] > rising[0]:
        raise ValueError(f"expected one rising edge and a later falling edge, found "
                         f"{len(rising)} rising and {len(falling)} falling")
    return rising[0], falling[0]


def window_settle_time(t, v, start: float, end: float, tolerance: float) -> float:
    """line_settle_time over the record from start to end, the value at end taken as final."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not t[0] <= start < end <= t[-1]:
        raise ValueError(f"window {start:g} to {end:g} s is not inside the record")
    inside = t <= end
    return line_settle_time(t[inside], v[inside], start, tolerance)
