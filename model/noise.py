"""The loop's phase-noise budget: each source as a density, folded through the loop's transfer at the reference rate, and integrated to rms jitter."""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
BAND = (10e3, 40e6)
POINTS_PER_DECADE = 50
# Aliases of the pump's current noise summed into the reference rate's band: past 1/tau the pulse's
# sinc^2 has taken them away.
ALIASES = 400


class NoiseError(ValueError):
    """A source or a loop that gives no density."""


def offsets(band=BAND, per_decade=POINTS_PER_DECADE):
    """Log-spaced offset frequencies (Hz) over the band, ends included."""
    low, high = band
    if not 0 < low < high:
        raise NoiseError(f"the band {band} is not two rising positive frequencies")
    count = max(2, int(round(math.log10(high / low) * per_decade)) + 1)
    return np.logspace(math.log10(low), math.log10(high), count)


def finite(name, *values):
    for value in values:
        array = np.asarray(value, float)
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise NoiseError(f"{name} must be finite numbers, not {value!r}")


# LOOP

@dataclass
class Loop:
    """The loop a reference cycle, as the model runs it, in edge time x (s):

        x[n+1] - x[n] = -Tref^2/N * (f[n] - N*fref) + v[n]
        vh[n] - vcm = pole*(vh[n-1] - vcm) + step*e[n]          e = x - x_ref
        acc[n] = acc[n-1] + KI*sign(e[n-1]),   sign(e) ~ Kbb*e + q_bb

    vh changes at phiT, 3/8 of a cycle after the edge, so 5/8 of the new level and 3/8 of the old one
    act over a cycle. The integral path's decision reaches the bank one cycle later (captured on the
    falling edge, retimed and accumulated on the next rising one)."""

    fref: float
    ratio: int
    k: float          # kvp*step*Tref^2/N
    pole: float
    kf: float         # Hz a fine step
    ki: float         # LSB of Kf/8192 a decision
    kbb: float        # 1/s, sqrt(2/pi)/sigma_e
    transfer_share: float = 5 / 8

    def __post_init__(self):
        finite("the loop's parameters", self.fref, self.ratio, self.k, self.pole, self.kf, self.ki, self.kbb)
        if self.fref <= 0 or self.ratio <= 0 or self.k <= 0 or self.kf <= 0 or self.ki <= 0 or self.kbb <= 0:
            raise NoiseError("fref, N, k, Kf, KI and Kbb must be positive")
        if not 0 <= self.pole < 1:
            raise NoiseError(f"a hold pole of {self.pole} lies outside 0..1")

    @property
    def seconds_per_hz(self):
        """Edge time moved in one cycle by 1 Hz held over it: Tref^2/N."""
        return 1 / (self.fref ** 2 * self.ratio)

    def z(self, f):
        return np.exp(2j * math.pi * np.asarray(f, float) / self.fref)

    def proportional(self, f):
        """Lp(z) = k (5/8 + 3/8 z^-1)/(1 - pole z^-1)."""
        z = self.z(f)
        return self.k * (self.transfer_share + (1 - self.transfer_share) / z) / (1 - self.pole / z)

    def integral(self, f):
        """Li(z) = KI Kbb (Kf/8192) Tref^2/N z^-1/(1 - z^-1)."""
        z = self.z(f)
        return self.ki * self.kbb * self.kf / 8192 * self.seconds_per_hz / z / (1 - 1 / z)

    def denominator(self, f):
        return self.z(f) - 1 + self.proportional(f) + self.integral(f)

    def reference(self, f):
        """H: reference edge time to output edge time."""
        return (self.proportional(f) + self.integral(f)) / self.denominator(f)

    def oscillator(self, f):
        """1 - H: the oscillator's own edge time to the output."""
        return (self.z(f) - 1) / self.denominator(f)

    def pump(self, f):
        """An error-equivalent time (s) added to e in the proportional path alone."""
        return -self.proportional(f) / self.denominator(f)

    def aperture(self, f):
        """A time added to e before the bang-bang decision alone."""
        return -self.integral(f) / self.denominator(f)

    def bang_bang(self, f):
        """The decision's own error q_bb (in signs) to the output."""
        return -self.integral(f) / self.kbb / self.denominator(f)

    def modulator(self, f):
        """The modulator's quantisation error (in fine steps), first-order shaped, to the output."""
        return -self.kf * self.seconds_per_hz * (1 - 1 / self.z(f)) / self.denominator(f)


def bang_bang_gain(sigma):
    """Kbb = sqrt(2/pi)/sigma_e (1/s), the sign's gain for a Gaussian error of rms sigma_e."""
    if not sigma > 0 or not math.isfinite(sigma):
        raise NoiseError(f"an rms phase error of {sigma!r} s gives no bang-bang gain")
    return math.sqrt(2 / math.pi) / sigma


# SOURCES, AS SINGLE-SIDED DENSITIES OF EDGE TIME (s^2/Hz) BEFORE THE LOOP

def oscillator_sensitivity(sensitivity, white, flicker=None):
    """(A_w in rad^2 Hz, A_f in rad^2 Hz^2) of S_phi(f) = (A_w + A_f/f)/(2 pi f)^2.

    sensitivity: s(x) = dphi/dq (rad/C) at the bias points; white: {device: A^2/Hz at each point};
    flicker: {device: F at each point, density F/f}. White noise folds with the mean of s^2 times the
    density over the cycle (the effective sensitivity, Gamma_eff = Gamma*sqrt(NMF)); flicker folds
    with the square of the mean of s*sqrt(F), each device's transfer taken with one sign over the cycle."""
    s = np.asarray(sensitivity, float)
    finite("the sensitivity", s)
    if not white:
        raise NoiseError("no white noise source for the oscillator")
    a_w, a_f = {}, {}
    for device, density in white.items():
        density = np.asarray(density, float)
        if density.shape != s.shape or np.any(density < 0):
            raise NoiseError(f"{device}: one density of zero or more at each bias point")
        a_w[device] = float(np.mean(s ** 2 * density))
    for device, coefficient in (flicker or {}).items():
        coefficient = np.asarray(coefficient, float)
        if coefficient.shape != s.shape or np.any(coefficient < 0):
            raise NoiseError(f"{device}: one flicker coefficient of zero or more at each bias point")
        a_f[device] = float(np.mean(s * np.sqrt(coefficient)) ** 2)
    return a_w, a_f


def oscillator_time(f, carrier, a_w, a_f=0.0):
    """Edge time density of the free-running oscillator: S_phi/(2 pi f0)^2."""
    f = np.asarray(f, float)
    phase = (a_w + a_f / f) / (2 * math.pi * f) ** 2
    return phase / (2 * math.pi * carrier) ** 2


def phase_noise_dbc(f, time_density, carrier):
    """L(f) in dBc/Hz at the carrier from an edge-time density: 10 log10((2 pi f0)^2 S_x / 2)."""
    return 10 * np.log10((2 * math.pi * carrier) ** 2 * np.asarray(time_density, float) / 2)


def time_from_dbc(level_dbc, carrier):
    """Edge-time density (s^2/Hz) of a carrier with phase noise level_dbc: 2*10^(L/10)/(2 pi f0)^2."""
    return 2 * 10 ** (np.asarray(level_dbc, float) / 10) / (2 * math.pi * carrier) ** 2


def reference_time(f, table, fref):
    """The reference's edge-time density from (offset Hz, dBc/Hz) points, log-interpolated and held flat past the ends."""
    table = sorted(table)
    if len(table) < 1:
        raise NoiseError("no reference phase noise given")
    finite("the reference's phase noise", table)
    offsets_hz = np.log10([point[0] for point in table])
    levels = [point[1] for point in table]
    level = np.interp(np.log10(np.asarray(f, float)), offsets_hz, levels)
    return time_from_dbc(level, fref)


def sampled_white(f, variance, fref):
    """A white sequence of the given variance a reference cycle: 2*variance/fref."""
    if variance < 0:
        raise NoiseError("a variance below zero")
    return np.full(np.shape(f), 2 * variance / fref)


def sampling_variance(cs, ch, temp_c):
    """vh's variance a cycle (V^2): the reset's kT/Cs, of which (1 - a) reaches vh, and the transfer's
    kT Cs/(Ch (Cs + Ch)) left on Ch when phiT opens; a = Ch/(Cs + Ch)."""
    if not cs > 0 or not ch > 0:
        raise NoiseError("Cs and Ch must be positive")
    kt = BOLTZMANN * (temp_c + 273.15)
    share = cs / (cs + ch)
    return share ** 2 * kt / cs + kt * cs / (ch * (cs + ch))


def pump_charge(f, current_density, width, fref, aliases=ALIASES):
    """The density (C^2/Hz) of the charge sequence that the detector's pulses of width tau add, both
    sources on, as the reference rate samples it:

        S_q(f) = tau^2 sum_m S_i(|f + m fref|) sinc^2((f + m fref) tau)

    current_density(f) is the single-sided current density (A^2/Hz) of the pump's output. Slow noise
    reaches each pulse whole (tau^2 S_i); white noise W gives a white sequence of W tau/2 a pulse."""
    f = np.asarray(f, float)
    if not width > 0:
        raise NoiseError("the pulse width must be positive")
    total = np.zeros_like(f)
    for alias in range(-aliases, aliases + 1):
        shifted = np.abs(f + alias * fref)
        total += current_density(np.maximum(shifted, 1.0)) * np.sinc(shifted * width) ** 2
    return width ** 2 * total


class log_interpolator:
    """density(f) from measured points, log-log, held flat past the ends."""

    def __init__(self, frequencies, densities):
        frequencies, densities = np.asarray(frequencies, float), np.asarray(densities, float)
        if frequencies.shape != densities.shape or len(frequencies) < 2 or np.any(np.diff(frequencies) <= 0):
            raise NoiseError("need two or more rising frequencies, one density each")
        if np.any(densities <= 0) or not np.all(np.isfinite(densities)):
            raise NoiseError("every density must be finite and above zero")
        self.x, self.y = np.log10(frequencies), np.log10(densities)

    def __call__(self, f):
        return 10 ** np.interp(np.log10(f), self.x, self.y)


# FOLDING AND INTEGRATION

def integrate(f, density):
    """Integral of a density over f, trapezoids in log f (the integrand is density*f)."""
    f, density = np.asarray(f, float), np.asarray(density, float)
    if f.shape != density.shape or f.ndim != 1 or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise NoiseError("integrate needs rising frequencies and one density each")
    finite("a density", density)
    if np.any(density < 0):
        raise NoiseError("a density below zero")
    logs = np.log(f)
    values = density * f
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(logs)))


def fold(f, sources):
    """{name: output edge-time density} from {name: (density before the loop, transfer)}."""
    folded = {}
    for name, (density, transfer) in sources.items():
        density = np.asarray(density, float)
        gain = np.abs(np.asarray(transfer)) ** 2
        if density.shape != np.shape(f) or gain.shape != np.shape(f):
            raise NoiseError(f"{name}: density and transfer must be given at every offset")
        folded[name] = density * gain
    return folded


def jitter(f, folded):
    """(rms jitter in s of all sources, {name: share of the variance}) over the offsets f."""
    variances = {name: integrate(f, density) for name, density in folded.items()}
    total = sum(variances.values())
    if not total > 0:
        raise NoiseError("the sources add to no jitter")
    return math.sqrt(total), {name: value / total for name, value in variances.items()}
