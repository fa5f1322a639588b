from dataclasses import dataclass

import numpy as np
import skrf
from scipy.optimize import brentq, curve_fit

T0 = 290.0
Z0 = 50.0
COIL_Q = 12.0
COIL_Q_FREQUENCY = 24e9
ONE_DB = 10 ** (-1 / 20)


# two-ports from their elements

def frequency(freq) -> skrf.Frequency:
    return skrf.Frequency.from_f(np.asarray(freq, dtype=float), unit="hz")


def from_abcd(freq, abcd) -> skrf.Network:
    return skrf.Network(frequency=frequency(freq), s=skrf.network.a2s(np.asarray(abcd, dtype=complex), Z0), z0=Z0)


def from_s(freq, s) -> skrf.Network:
    return skrf.Network(frequency=frequency(freq), s=np.asarray(s, dtype=complex), z0=Z0)


def series(freq, impedance) -> skrf.Network:
    freq = np.asarray(freq, dtype=float)
    abcd = np.zeros((freq.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = 1
    abcd[:, 0, 1] = np.broadcast_to(impedance, freq.shape)
    abcd[:, 1, 1] = 1
    return from_abcd(freq, abcd)


def shunt(freq, admittance) -> skrf.Network:
    freq = np.asarray(freq, dtype=float)
    abcd = np.zeros((freq.size, 2, 2), dtype=complex)
    abcd[:, 0, 0] = 1
    abcd[:, 1, 0] = np.broadcast_to(admittance, freq.shape)
    abcd[:, 1, 1] = 1
    return from_abcd(freq, abcd)


def bridged(network: skrf.Network, capacitance: float) -> skrf.Network:
    """The two-port with a capacitor from its port 1 to its port 2."""
    y_cap = 2j * np.pi * network.f * capacitance
    y = network.y.copy()
    y[:, 0, 0] += y_cap
    y[:, 1, 1] += y_cap
    y[:, 0, 1] -= y_cap
    y[:, 1, 0] -= y_cap
    return from_s(network.f, skrf.network.y2s(y, Z0))


def coil_impedance(freq, inductance: float):
    """Series L and R of the lumped coil, whose Q is 12 at 24 GHz."""
    freq = np.asarray(freq, dtype=float)
    resistance = 2 * np.pi * COIL_Q_FREQUENCY * inductance / COIL_Q
    return resistance + 2j * np.pi * freq * inductance


def capacitor_admittance(freq, capacitance: float):
    return 2j * np.pi * np.asarray(freq, dtype=float) * capacitance


# the macro as a chain of two-ports

@dataclass
class Wiring:
    """Core-level wiring capacitance that the stage two-ports do not hold (F)."""
    rf_in: float
    ld1: float
    ld2: float
    rf_out: float
    ld2_to_out: float


@dataclass
class Coils:
    lg: float
    ld1: float
    ld2: float


def macro_chain(freq, stage1: skrf.Network, stage2: skrf.Network, cout: skrf.Network,
                coils: Coils, wiring: Wiring) -> list[tuple[str, skrf.Network]]:
    """rfin, Lg, in, stage 1, ld1, stage 2, ld2, Cout, rfout, each junction with its own shunt load."""
    return [
        ("lg", series(freq, coil_impedance(freq, coils.lg))),
        ("in wiring", shunt(freq, capacitor_admittance(freq, wiring.rf_in))),
        ("stage 1", stage1),
        ("ld1", shunt(freq, 1 / coil_impedance(freq, coils.ld1) + capacitor_admittance(freq, wiring.ld1))),
        ("stage 2", stage2),
        ("ld2", shunt(freq, 1 / coil_impedance(freq, coils.ld2) + capacitor_admittance(freq, wiring.ld2))),
        ("cout", bridged(cout, wiring.ld2_to_out)),
        ("out wiring", shunt(freq, capacitor_admittance(freq, wiring.rf_out))),
    ]


def cascade(chain: list[tuple[str, skrf.Network]]) -> skrf.Network:
    return skrf.network.cascade_list([network for _, network in chain])


def band_edges(freq, gain_db, drop_db: float, centre: float = 24e9) -> tuple[float, float]:
    """Frequencies either side of centre where the gain has fallen drop_db below its centre value."""
    freq = np.asarray(freq, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    level = np.interp(centre, freq, gain_db) - drop_db
    below = gain_db < level

    upper_index = np.nonzero(below & (freq > centre))[0]
    lower_index = np.nonzero(below & (freq < centre))[0]
    if upper_index.size == 0 or lower_index.size == 0:
        raise ValueError(f"the gain does not fall {drop_db} dB on both sides of {centre:g} Hz")

    def crossing(i, j):
        return float(freq[i] + (level - gain_db[i]) * (freq[j] - freq[i]) / (gain_db[j] - gain_db[i]))

    high = upper_index[0]
    low = lower_index[-1]
    if gain_db[high - 1] < level or gain_db[low + 1] < level:
        raise ValueError("the band edge search left the band")
    return crossing(low, low + 1), crossing(high - 1, high)


# reflections and gains

def output_reflection(s, gamma_source):
    s = np.asarray(s, dtype=complex)
    return s[1, 1] + s[0, 1] * s[1, 0] * gamma_source / (1 - s[0, 0] * gamma_source)


def available_gain(s, gamma_source) -> float:
    s = np.asarray(s, dtype=complex)
    gamma_out = output_reflection(s, gamma_source)
    return float(abs(s[1, 0]) ** 2 * (1 - abs(gamma_source) ** 2)
                 / (abs(1 - s[0, 0] * gamma_source) ** 2 * (1 - abs(gamma_out) ** 2)))


def admittance(gamma):
    return (1 - gamma) / (1 + gamma) / Z0


# noise

@dataclass
class NoiseParameters:
    fmin: float
    rn: float
    yopt: complex

    def factor(self, y_source):
        y_source = np.asarray(y_source, dtype=complex)
        return self.fmin + self.rn / y_source.real * np.abs(y_source - self.yopt) ** 2


def fit_noise_parameters(y_source, factors) -> NoiseParameters:
    """Fmin, Rn and Yopt from noise factors measured at four or more source admittances.

    F Gs = (Fmin - 2 Rn Gopt) Gs + Rn (Gs^2 + Bs^2) - 2 Rn Bopt Bs + Rn |Yopt|^2
    is linear in its four coefficients.
    """
    y_source = np.asarray(y_source, dtype=complex)
    factors = np.asarray(factors, dtype=float)
    if y_source.size < 4 or y_source.shape != factors.shape:
        raise ValueError("the fit needs four or more source admittances, each with its noise factor")
    g, b = y_source.real, y_source.imag
    matrix = np.column_stack([g, g ** 2 + b ** 2, b, np.ones_like(g)])
    (a, rn, c, d), *_ = np.linalg.lstsq(matrix, factors * g, rcond=None)
    if rn <= 0:
        raise ValueError(f"fitted Rn {rn:.4g} ohm is not positive")
    bopt = -c / (2 * rn)
    gopt_squared = d / rn - bopt ** 2
    if gopt_squared <= 0:
        raise ValueError("fitted Gopt is not real")
    gopt = np.sqrt(gopt_squared)
    return NoiseParameters(float(a + 2 * rn * gopt), float(rn), complex(gopt, bopt))


def passive_noise_factor(gain_available: float, temperature: float) -> float:
    return 1 + temperature / T0 * (1 / gain_available - 1)


def friis(factors, gains) -> float:
    """Noise factor of a cascade from each stage's factor and available gain."""
    total, gain = 0.0, 1.0
    for index, (factor, stage_gain) in enumerate(zip(factors, gains, strict=True)):
        total += factor if index == 0 else (factor - 1) / gain
        gain *= stage_gain
    return total


def chain_noise_factor(blocks, temperature: float, gamma_source: complex = 0) -> float:
    """Friis over a chain of (S at one frequency, NoiseParameters or None for a passive block).

    Each block's factor and available gain are taken at the source reflection that
    the blocks before it present.
    """
    factors, gains = [], []
    gamma = gamma_source
    for s, noise in blocks:
        gain = available_gain(s, gamma)
        if noise is None:
            factors.append(passive_noise_factor(gain, temperature))
        else:
            factors.append(float(noise.factor(admittance(gamma))))
        gains.append(gain)
        gamma = output_reflection(s, gamma)
    return friis(factors, gains)


# compression

def fit_cubic(x_amplitude, y_amplitude) -> tuple[float, float]:
    """a1 and a3 of y = a1 x + a3 x^3 from fundamental amplitudes, y1 = a1 X + 3/4 a3 X^3."""
    x = np.asarray(x_amplitude, dtype=float)
    y = np.asarray(y_amplitude, dtype=float)
    if x.size < 2 or x.shape != y.shape:
        raise ValueError("the fit needs two or more matching amplitudes")
    matrix = np.column_stack([np.ones_like(x), 0.75 * x ** 2])
    (a1, a3), *_ = np.linalg.lstsq(matrix, y / x, rcond=None)
    return float(a1), float(a3)


def points_within(x_amplitude, y_amplitude, limit_db: float) -> int:
    """How many sweep points, from the first on, a cubic fit takes: those whose gain lies within
    limit_db of the first point's."""
    x = np.asarray(x_amplitude, dtype=float)
    y = np.asarray(y_amplitude, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ValueError("the sweep needs two or more matching amplitudes")
    if not (np.isfinite(x).all() and np.isfinite(y).all() and (x > 0).all() and (y > 0).all()):
        raise ValueError("sweep amplitudes must be finite and positive")
    gain = y / x
    drop = 20 * np.log10(gain[0] / gain)
    beyond = np.nonzero(drop > limit_db)[0]
    if beyond.size == 0:
        return int(x.size)
    return int(beyond[0])


def cubic_gain_factor(a1: float, a3: float, x_amplitude):
    return 1 + 0.75 * a3 / a1 * np.asarray(x_amplitude, dtype=float) ** 2


def p1db_amplitude(a1: float, a3: float) -> float:
    if a3 * a1 >= 0:
        raise ValueError("a cubic term that expands the gain has no 1 dB compression point")
    return float(np.sqrt((ONE_DB - 1) / (0.75 * a3 / a1)))


def iip3_amplitude(a1: float, a3: float) -> float:
    return float(np.sqrt(4 / 3 * abs(a1 / a3)))


def node_transfer(abcd_chain, z_source: complex = Z0, z_load: complex = Z0) -> np.ndarray:
    """Voltage at the input of each block and at the load, per volt of source EMF."""
    impedance = [complex(z_load)]
    for abcd in reversed(abcd_chain):
        (a, b), (c, d) = abcd
        impedance.insert(0, (a * impedance[0] + b) / (c * impedance[0] + d))
    voltage = [impedance[0] / (impedance[0] + z_source)]
    for index, abcd in enumerate(abcd_chain):
        (a, b), _ = abcd
        voltage.append(voltage[-1] / (a + b / impedance[index + 1]))
    return np.array(voltage)


def available_dbm(emf_amplitude, z_source: complex = Z0):
    """Power available from a source of this EMF amplitude behind z_source."""
    emf = np.asarray(emf_amplitude, dtype=float)
    if not (np.isfinite(emf).all() and (emf > 0).all()):
        raise ValueError(f"an EMF amplitude of {emf} V has no available power")
    return 10 * np.log10(emf ** 2 / (8 * np.real(z_source)) / 1e-3)


def chain_compression_db(p_available_w: float, node_gains, cubics) -> float:
    """Gain drop in dB of stages in cascade, each a cubic of its own input amplitude.

    node_gains are the small-signal input amplitudes of the stages per volt of source
    EMF; a stage's compression shrinks the drive of every stage after it.
    """
    emf = np.sqrt(8 * Z0 * p_available_w)
    shrink, drop = 1.0, 0.0
    for gain, (a1, a3) in zip(node_gains, cubics, strict=True):
        factor = float(cubic_gain_factor(a1, a3, abs(gain) * emf * shrink))
        if factor <= 0:
            return np.inf
        drop -= 20 * np.log10(factor)
        shrink *= factor
    return drop


def input_p1db_dbm(node_gains, cubics) -> float:
    def excess(dbm):
        return chain_compression_db(1e-3 * 10 ** (dbm / 10), node_gains, cubics) - 1.0

    low, high = -80.0, 40.0
    if excess(low) >= 0:
        raise ValueError("the chain is compressed by 1 dB at -80 dBm")
    while not np.isfinite(excess(high)) or excess(high) > 20:
        high -= 0.5
    if excess(high) < 0:
        raise ValueError("the chain does not compress by 1 dB below +40 dBm")
    return float(brentq(excess, low, high, xtol=1e-4))


# wake-up

def first_order_settle(pulse: float, error: float, tau: float, tolerance: float) -> float:
    """Time from the en edge until an error left at the end of the quick-charge pulse
    decays below tolerance with the filter's time constant."""
    if tau <= 0 or tolerance <= 0:
        raise ValueError("the time constant and the tolerance must be positive")
    if abs(error) <= tolerance:
        return pulse
    return pulse + tau * np.log(abs(error) / tolerance)


def fit_decay(t, v, t_start: float) -> tuple[float, float, float]:
    """Final value, error at t_start and time constant of v(t) = final + error exp(-(t - t_start) / tau)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.size < 4:
        raise ValueError("the fit needs four or more matching samples")

    def decay(time, final, error, tau):
        return final + error * np.exp(-(time - t_start) / tau)

    # a line that has already settled leaves only noise to fit, which an unbounded fit
    # can answer with a negative time constant, so tau is held between 1 % and 10 spans
    span = t[-1] - t[0]
    guess = (v[-1], v[0] - v[-1], span / 4)
    bounds = ([-np.inf, -np.inf, span / 100], [np.inf, np.inf, 10 * span])
    (final, error, tau), _ = curve_fit(decay, t, v, p0=guess, bounds=bounds, max_nfev=20000)
    return float(final), float(error), float(tau)
