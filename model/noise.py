import math

import numpy as np

from .parameters import ModelError

BOLTZMANN = 1.380649e-23
MILLIWATT = 1e-3


def _array(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ModelError(f"{name} is empty or holds nan or inf")
    return array


def _frequencies(f):
    f = _array("frequency", f)
    if np.any(f <= 0):
        raise ModelError("frequencies must be positive")
    return f


# IMPULSE SENSITIVITY
# h(theta) is the change of the ring's edge times per charge put on a node at phase theta
# (s/C), positive where a positive charge makes the edges earlier. Hajimiri's Gamma is
# 2 pi f0 q_max h. A device whose white density S(theta) and flicker K(theta) / f follow the
# cycle gives the fractional frequency noise S_y = mean(h^2 S) + mean(h sqrt(K))^2 / f.

def gamma(h, q_max, f0):
    """Hajimiri's ISF from the timing sensitivity h (s/C): Gamma = 2 pi f0 q_max h."""
    return 2 * math.pi * f0 * q_max * _array("h", h)


def gamma_rms(values):
    """rms of a function sampled uniformly over one cycle."""
    return float(np.sqrt(np.mean(_array("gamma", values) ** 2)))


def gamma_dc(values):
    """Mean of a function sampled uniformly over one cycle."""
    return float(np.mean(_array("gamma", values)))


def periodic(phases, values, at):
    """A function of the cycle phase (0 to 1), known at some phases, at other phases: linear
    between its samples and around the cycle's end."""
    phases, values = _array("phases", phases), _array("values", values)
    if phases.size != values.size or phases.size < 3:
        raise ModelError(f"{phases.size} phases and {values.size} values, at least 3 of each needed")
    order = np.argsort(phases % 1.0)
    return np.interp(np.asarray(at, dtype=float) % 1.0, phases[order] % 1.0, values[order], period=1.0)


# OSCILLATOR

def white_frequency_noise(h, density):
    """S_y of white noise currents at a node: mean(h^2 S) over the cycle (1/Hz), with h in s/C and
    the current's one-sided density S in A^2/Hz, both sampled uniformly over one cycle."""
    h, density = _array("h", h), _array("density", density)
    if h.shape != density.shape:
        raise ModelError("h and the density must be sampled at the same phases")
    return float(np.mean(h ** 2 * density))


def flicker_frequency_noise(h, coefficient):
    """S_y * f of one device's flicker current K / f: mean(h sqrt(K))^2, with K in A^2 sampled
    uniformly over one cycle."""
    h, coefficient = _array("h", h), _array("coefficient", coefficient)
    if h.shape != coefficient.shape:
        raise ModelError("h and the flicker coefficient must be sampled at the same phases")
    if np.any(coefficient < 0):
        raise ModelError("a flicker coefficient is negative")
    return float(np.mean(h * np.sqrt(coefficient)) ** 2)


def frequency_to_phase(f, f0, s_y):
    """S_phi = (f0 / f)^2 S_y, both one-sided (S_phi is twice the single-sideband L(f))."""
    f = _frequencies(f)
    return (f0 / f) ** 2 * s_y


def timing_to_phase(f0, s_x):
    """S_phi = (2 pi f0)^2 S_x."""
    return (2 * math.pi * f0) ** 2 * np.asarray(s_x, dtype=float)


def control_to_phase(kvco, f, regulator_hz=None):
    """Output phase per volt at a frequency f of VC: 2 pi Kvco H(f) / (j 2 pi f), H the regulator's
    pole (none for a voltage at VREG itself)."""
    f = _frequencies(f)
    gain = kvco / (1j * f)
    if regulator_hz is not None:
        gain = gain / (1 + 1j * f / regulator_hz)
    return gain


# LOOP

def oscillator_transfer(loop, f):
    """1 / (1 + L): how much of the oscillator's own phase noise stays in the output."""
    return 1 / (1 + loop.gain(_frequencies(f)))


def reference_transfer(loop, f):
    """L / (1 + L): output timing per timing of a reference or divided edge."""
    gain = loop.gain(_frequencies(f))
    return gain / (1 + gain)


def resistor_to_control(loop, f):
    """VC per volt in series with the filter resistor: C1 / (C1 + C2) / (1 + j 2 pi f R C1 C2 / (C1 + C2))."""
    f = _frequencies(f)
    c = loop.c1 + loop.c2
    return loop.c1 / c / (1 + 2j * math.pi * f * loop.r * loop.c1 * loop.c2 / c)


def current_to_control(loop, f):
    """VC per ampere into VC: the filter's impedance."""
    return loop.impedance(2j * math.pi * _frequencies(f))


def resistor_density(r, temperature_k):
    """4 k T R (V^2/Hz)."""
    if not r > 0 or not temperature_k > 0:
        raise ModelError(f"resistor noise needs a positive R and T, not {r} and {temperature_k}")
    return 4 * BOLTZMANN * temperature_k * r


# SWITCHED AND EDGE SOURCES

def windowed_density(f, frequencies, densities, duty, rate):
    """One-sided density at f (low against rate) of a current that reaches its output only during a fraction
    duty of each cycle of rate: S(f) sampled by the window's Fourier coefficients d sinc(n d),

        S_out(f) = d^2 S(f) + 2 d^2 sum over n >= 1 of sinc^2(n d) S(n rate)

    with S taken log-log between the given frequencies and held at its ends. A flat S gives d S."""
    f = _frequencies(f)
    frequencies, densities = _frequencies(frequencies), _array("densities", densities)
    if frequencies.shape != densities.shape or np.any(np.diff(frequencies) <= 0) or np.any(densities <= 0):
        raise ModelError("the density needs one positive value at each of its rising frequencies")
    if not 0 < duty <= 1 or not rate > 0:
        raise ModelError(f"duty must lie in (0, 1] and rate be positive, not {duty} and {rate}")

    def density(at):
        return np.exp(np.interp(np.log(at), np.log(frequencies), np.log(densities)))

    harmonics = np.arange(1, math.ceil(50 / duty) + 1)
    folded = 2 * duty ** 2 * float(np.sum(np.sinc(harmonics * duty) ** 2 * density(harmonics * rate)))
    return duty ** 2 * density(f) + folded


def edge_variance(density, current, window):
    """Timing variance of one edge (s^2): the noise charge a switching node gathers over window,
    (S / 2) window, over the current I that moves it, squared. This is the voltage noise
    Q / C over the slew rate I / C."""
    if not current > 0 or not window > 0 or not density >= 0:
        raise ModelError(f"edge noise needs a positive current and window, not {current} and {window}")
    return density * window / (2 * current ** 2)


def edge_flicker(coefficient, current, window):
    """S_x * f of an edge whose current carries flicker noise K / f: (window / I)^2 K."""
    if not current > 0 or not window > 0 or not coefficient >= 0:
        raise ModelError(f"edge noise needs a positive current and window, not {current} and {window}")
    return (window / current) ** 2 * coefficient


def sampled_white(variance, rate):
    """One-sided density (s^2/Hz) of independent timing errors of that variance, one an edge at
    rate edges a second: 2 variance / rate, flat up to rate / 2."""
    if not rate > 0 or not variance >= 0:
        raise ModelError(f"sampled noise needs a positive rate, not {rate}")
    return 2 * variance / rate


# FIGURES

def integrated_jitter(f, s_phi, f0):
    """rms jitter (s) of the phase noise over the band of f: sqrt(integral of S_phi df) / (2 pi f0)."""
    f, s_phi = _frequencies(f), _array("phase noise", s_phi)
    if f.shape != s_phi.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ModelError("the phase noise needs one value at each of at least two rising frequencies")
    if np.any(s_phi < 0):
        raise ModelError("the phase noise is negative somewhere")
    return math.sqrt(float(np.trapezoid(s_phi, f))) / (2 * math.pi * f0)


def single_sideband_dbc(s_phi):
    """L(f) in dBc/Hz of a one-sided phase density."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


def jitter_fom_db(jitter_s, power_w):
    """Jitter-power figure of merit, 10 log10((sigma / 1 s)^2 (P / 1 mW))."""
    if not jitter_s > 0 or not power_w > 0:
        raise ModelError(f"the figure of merit needs a positive jitter and power, not {jitter_s} and {power_w}")
    return 10 * math.log10(jitter_s ** 2 * power_w / MILLIWATT)
