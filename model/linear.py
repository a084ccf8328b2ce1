import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg, optimize, signal

from .parameters import ModelError


@dataclass(frozen=True)
class LinearLoop:
    """Continuous-time loop: pump, filter, regulator pole, ring and divider.

    L(s) = Icp Kvco Z(s) / (N s) H(s) exp(-s T/2), Kvco in Hz/V. The regulator term
    H = 1 / (1 + s / (2 pi f_reg)) and the half-period sampling delay are left out when
    regulator_hz or reference_hz is None.
    """

    icp: float
    kvco: float
    n: float
    r: float
    c1: float
    c2: float
    reference_hz: float = None
    regulator_hz: float = None

    def __post_init__(self):
        for name in ("icp", "kvco", "n", "r", "c1"):
            value = getattr(self, name)
            if not math.isfinite(value) or value <= 0:
                raise ModelError(f"linear loop: {name} must be positive, not {value}")
        if not math.isfinite(self.c2) or self.c2 < 0:
            raise ModelError(f"linear loop: c2 must not be negative, not {self.c2}")

    # TRANSFER FUNCTIONS
    def impedance(self, s):
        c = self.c1 + self.c2
        return (1 + s * self.r * self.c1) / (s * c * (1 + s * self.r * self.c1 * self.c2 / c))

    def gain(self, f):
        """Open-loop gain at frequency f (Hz)."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        result = self.icp * self.kvco * self.impedance(s) / (self.n * s)
        if self.regulator_hz is not None:
            result = result / (1 + s / (2 * math.pi * self.regulator_hz))
        if self.reference_hz is not None:
            result = result * np.exp(-s / (2 * self.reference_hz))
        return result

    def phase(self, f):
        """Phase of the open-loop gain in degrees, unwrapped (below -180 at high f)."""
        w = 2 * math.pi * np.asarray(f, dtype=float)
        c = self.c1 + self.c2
        radians = -math.pi + np.arctan(w * self.r * self.c1) - np.arctan(w * self.r * self.c1 * self.c2 / c)
        if self.regulator_hz is not None:
            radians = radians - np.arctan(f / self.regulator_hz)
        if self.reference_hz is not None:
            radians = radians - w / (2 * self.reference_hz)
        return np.degrees(radians)

    def closed(self, f):
        """Output phase over reference phase, L / (1 + L)."""
        gain = self.gain(f)
        return gain / (1 + gain)

    # FIGURES
    def crossover(self):
        """Frequency (Hz) where |L| = 1; |L| falls monotonically, so it is unique."""
        def excess(log_f):
            return math.log(abs(self.gain(10 ** log_f)))
        low, high = -3.0, 13.0
        if excess(low) < 0 or excess(high) > 0:
            raise ModelError("linear loop: no unity-gain crossover between 1 mHz and 10 THz")
        return 10 ** optimize.brentq(excess, low, high, xtol=1e-13)

    def phase_margin(self):
        """Degrees above -180 at the crossover."""
        return float(180.0 + self.phase(self.crossover()))

    def bandwidth(self):
        """First frequency (Hz) at which |L / (1 + L)| falls to 1/sqrt(2)."""
        crossover = self.crossover()
        grid = np.geomspace(crossover / 100, crossover * 100, 4001)
        excess = np.abs(self.closed(grid)) - 1 / math.sqrt(2)
        below = np.nonzero(excess < 0)[0]
        if below.size == 0 or below[0] == 0:
            raise ModelError("linear loop: no -3 dB point within two decades of the crossover")
        i = below[0]
        return optimize.brentq(lambda f: abs(self.closed(f)) - 1 / math.sqrt(2), grid[i - 1], grid[i],
                               xtol=1e-9 * grid[i])

    def peaking_db(self):
        grid = np.geomspace(self.crossover() / 100, self.crossover() * 10, 4001)
        return float(20 * np.log10(np.max(np.abs(self.closed(grid)))))

    def step_error(self, times, step=1.0, pade_order=6):
        """Phase error (fb minus ref) after a reference phase step at time 0.

        The reference moves later by step, so the error starts at -step. The sampling delay
        enters through a Pade approximant of that order.
        """
        scale = 1e-9  # time in ns keeps the polynomial coefficients in range
        c = self.c1 + self.c2
        gain = self.icp * self.kvco / self.n * scale ** 2 / c
        numerator = np.array([self.r * self.c1 / scale, 1.0]) * gain
        denominator = np.polymul([1.0, 0.0, 0.0], [self.r * self.c1 * self.c2 / c / scale, 1.0])
        if self.regulator_hz is not None:
            denominator = np.polymul(denominator, [1 / (2 * math.pi * self.regulator_hz * scale), 1.0])
        if self.reference_hz is not None:
            delay_num, delay_den = _pade(0.5 / self.reference_hz / scale, pade_order)
            numerator = np.polymul(numerator, delay_num)
            denominator = np.polymul(denominator, delay_den)
        # error over reference: D / (D + N), negated because the error is fb minus ref
        total = np.polyadd(denominator, numerator)
        a, b, c, d = signal.tf2ss(-step * _trim(denominator), _trim(total))
        # step response y(t) = d + c (integral of exp(a s) b over 0..t), by the modes of a
        values, vectors = linalg.eig(a)
        weights = (c[0] @ vectors) * linalg.solve(vectors, b[:, 0])
        times = np.asarray(times, dtype=float)
        scaled = np.maximum(times, 0.0)[..., None] / scale
        integral = np.expm1(values * scaled) / values
        response = d[0, 0] + np.real(integral @ weights)
        return np.where(times >= 0, response, 0.0)


@dataclass(frozen=True)
class LockPoint:
    n: int
    band: int
    vc: float
    code: int

    def __str__(self):
        return f"N = {self.n}, band {self.band}, VC = {self.vc:.4f} V, code {self.code}"


@dataclass(frozen=True)
class PointFigures:
    point: LockPoint
    icp: float
    kvco: float
    gain: float              # Icp Kvco / N in A Hz / V
    crossover_hz: float
    bandwidth_hz: float
    phase_margin_deg: float


@dataclass(frozen=True)
class Evaluation:
    figures: tuple
    bandwidth_min: PointFigures
    bandwidth_max: PointFigures
    phase_margin_min: PointFigures


def loop_at(parameters, point):
    """The linear loop of a parameter file at a lock point."""
    kvco = parameters.kvco(point.band, point.vc)
    icp = parameters.icp(point.vc, point.code)
    if kvco <= 0:
        raise ModelError(f"{point}: the band's table has no positive slope there")
    if icp <= 0:
        raise ModelError(f"{point}: no pump current")
    return LinearLoop(icp=icp, kvco=kvco, n=point.n, r=parameters.r, c1=parameters.c1,
                      c2=parameters.c2, reference_hz=parameters.reference_hz,
                      regulator_hz=parameters.regulator_hz)


def evaluate(parameters, points):
    """Bandwidth and phase margin at each lock point (n, band, vc, code) and the worst of them."""
    figures = []
    for point in points:
        point = point if isinstance(point, LockPoint) else LockPoint(*point)
        loop = loop_at(parameters, point)
        figures.append(PointFigures(point=point, icp=loop.icp, kvco=loop.kvco,
                                    gain=loop.icp * loop.kvco / loop.n,
                                    crossover_hz=loop.crossover(), bandwidth_hz=loop.bandwidth(),
                                    phase_margin_deg=loop.phase_margin()))
    if not figures:
        raise ModelError("no lock points to evaluate")
    return Evaluation(
        figures=tuple(figures),
        bandwidth_min=min(figures, key=lambda item: item.bandwidth_hz),
        bandwidth_max=max(figures, key=lambda item: item.bandwidth_hz),
        phase_margin_min=min(figures, key=lambda item: item.phase_margin_deg),
    )


def lock_points(parameters):
    """Every N of the code table with every band that reaches N times the reference."""
    points = []
    for n in parameters.table_n:
        for band in range(len(parameters.ring)):
            if parameters.reaches(n, band):
                points.append(LockPoint(n, band, parameters.lock_voltage(n, band), parameters.code(n, band)))
    return points


def _pade(delay, order):
    """Numerator and denominator of the Pade approximant of exp(-s delay)."""
    coefficients = [math.factorial(2 * order - k) * math.factorial(order)
                    / (math.factorial(2 * order) * math.factorial(k) * math.factorial(order - k))
                    for k in range(order + 1)]
    numerator = [c * (-delay) ** k for k, c in enumerate(coefficients)][::-1]
    denominator = [c * delay ** k for k, c in enumerate(coefficients)][::-1]
    return np.array(numerator), np.array(denominator)


def _trim(polynomial):
    polynomial = np.atleast_1d(polynomial)
    nonzero = np.nonzero(polynomial)[0]
    return polynomial[nonzero[0]:] if nonzero.size else polynomial
