import numpy as np

from model.spice import ModelError

F_SCALE = 1e6   # Hz, s is fitted as s / (2 pi F_SCALE) to keep the powers near 1
ORDERS = ((0, 1), (1, 2), (2, 3), (3, 4), (4, 5))   # zeros and poles, lowest first
FIT_SPAN = (100.0, 100e6)
FIT_TOLERANCE = 0.02   # largest relative error of the fit over FIT_SPAN


class Rational:
    """A(s) = N(s) / D(s) with real coefficients, lowest power first and D(0) = 1."""

    def __init__(self, numerator, denominator):
        self.numerator = np.asarray(numerator, dtype=float)
        self.denominator = np.asarray(denominator, dtype=float)

    def __call__(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float) / (2 * np.pi * F_SCALE)
        return np.polyval(self.numerator[::-1], s) / np.polyval(self.denominator[::-1], s)

    @property
    def dc_gain(self):
        return self.numerator[0] / self.denominator[0]

    def poles_hz(self):
        return np.roots(self.denominator[::-1]) * F_SCALE

    def zeros_hz(self):
        return np.roots(self.numerator[::-1]) * F_SCALE


def fit(freq, response):
    """The lowest order in ORDERS that fits within FIT_TOLERANCE with every pole stable."""
    reasons = []
    for zeros, poles in ORDERS:
        try:
            return fit_order(freq, response, zeros, poles)
        except ModelError as error:
            reasons.append(f"{zeros}/{poles}: {error}")
    raise ModelError("no fit of A(s): " + "; ".join(reasons))


def fit_order(freq, response, zeros, poles, iterations=30):
    """Sanathanan-Koerner fit of a measured open-loop response, weighted for relative error."""
    freq = np.real(np.asarray(freq))
    response = np.asarray(response, dtype=complex)
    keep = (freq >= FIT_SPAN[0]) & (freq <= FIT_SPAN[1])
    if keep.sum() < zeros + poles + 2:
        raise ModelError("too few points in the op-amp's AC sweep to fit A(s)")
    freq, response = freq[keep], response[keep]
    s = 1j * freq / F_SCALE

    weight = 1 / np.abs(response)
    for _ in range(iterations):
        # N(s) - H(s) (D(s) - 1) = H(s), linear in the coefficients
        columns = [s ** k for k in range(zeros + 1)] + [-response * s ** k for k in range(1, poles + 1)]
        matrix = np.array(columns).T * weight[:, None]
        target = response * weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        numerator = solution[:zeros + 1]
        denominator = np.concatenate([[1.0], solution[zeros + 1:]])
        weight = 1 / np.abs(np.polyval(denominator[::-1], s) * response)

    model = Rational(numerator, denominator)
    error = np.max(np.abs(model(freq) / response - 1))
    if not error <= FIT_TOLERANCE:
        raise ModelError(f"A(s) fits the op-amp's AC within {error:.1%} only, against {FIT_TOLERANCE:.0%}")
    if np.any(np.real(model.poles_hz()) >= 0):
        raise ModelError("the fitted A(s) has a pole in the right half plane")
    return model, error


class Amplifier:
    """The op-amp as a Norton source: Gm(s) = A(s) / Zout(s), both measured into the block run's load.

    Driven from a voltage at its input, a linear op-amp is exactly its short-circuit transconductance
    and its own output impedance Zo, so its gain into another load is Gm (Zo || Zload).
    """

    def __init__(self, gain, zout_freq, zout, load_r, load_c):
        self.gain = gain
        self.zout_freq = np.real(np.asarray(zout_freq))
        self.zout_measured = np.asarray(zout, dtype=complex)
        self.load_r = load_r
        self.load_c = load_c

    def zout_fixture(self, freq):
        """Zout into the block run's own load, interpolated in log frequency."""
        logf = np.log10(np.asarray(freq, dtype=float))
        grid = np.log10(self.zout_freq)
        if np.any(logf < grid[0]) or np.any(logf > grid[-1]):
            raise ModelError("a frequency outside the op-amp block's sweep")
        return np.interp(logf, grid, self.zout_measured.real) + 1j * np.interp(logf, grid, self.zout_measured.imag)

    def zo(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return 1 / (1 / self.zout_fixture(freq) - 1 / self.load_r - s * self.load_c)

    def gm(self, freq):
        return self.gain(freq) / self.zout_fixture(freq)

    def loaded(self, freq, z_load):
        """A(s) into z_load."""
        return self.gm(freq) * parallel(self.zo(freq), z_load)

    def output_impedance(self, freq, z_load):
        return parallel(self.zo(freq), z_load)


def parallel(a, b):
    return a * b / (a + b)


def closed_loop(loop):
    """T = L / (1 + L), with L = A beta."""
    return loop / (1 + loop)
