import numpy as np


def input_compression_point(powers, gains, drop_db: float = 1.0) -> float:
    """Input power at which the gain has first fallen drop_db below the gain at the lowest
    power, interpolated linearly between the two sweep points around that fall."""
    powers = np.asarray(powers, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if powers.ndim != 1 or powers.shape != gains.shape or powers.size < 2:
        raise ValueError(f"{powers.shape} powers and {gains.shape} gains must be matching "
                         "vectors of two points or more")
    if not (np.isfinite(powers).all() and np.isfinite(gains).all()):
        raise ValueError("powers and gains must be finite")
    if (np.diff(powers) <= 0).any():
        raise ValueError("powers must rise from point to point")
    if drop_db <= 0:
        raise ValueError(f"drop_db must be positive, not {drop_db:g}")

    drop = gains[0] - gains
    beyond = np.nonzero(drop >= drop_db)[0]
    if beyond.size == 0:
        raise ValueError(f"the gain falls at most {drop.max():.3f} dB over the sweep, "
                         f"short of {drop_db:g} dB")
    upper = beyond[0]
    lower = upper - 1
    share = (drop_db - drop[lower]) / (drop[upper] - drop[lower])
    return float(powers[lower] + share * (powers[upper] - powers[lower]))
