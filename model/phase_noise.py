# ============================================================================
# phase_noise.py    phase-noise estimate from the ISF and noise sources
# ============================================================================
#
# Every figure here is an estimate. The formulas are those of A. Hajimiri and
# T. H. Lee, "A General Theory of Phase Noise in Electrical Oscillators",
# IEEE Journal of Solid-State Circuits, 1998, with the noise densities
# single-sided (A^2/Hz) as in the paper.
#
#   1/f^2 region, eq. (21):  L = Gamma_rms^2 (i^2/df) / (2 qmax^2 dw^2)
#   1/f^3 region:            L = c0^2 (i^2/df) (w_1/f / dw) / (8 qmax^2 dw^2)
#   corner, eq. (24):        dw_1/f^3 = w_1/f c0^2 / (4 Gamma_rms^2)
#   common-mode path:        L = (df/dI)^2 K / (2 f^3)
#
# The factor 2 in eq. (21) counts the noise on both sides of every carrier
# harmonic, and the 8 of the 1/f^3 region is (1/2)^2 for the mean c0/2 times
# 1/2 for the single sideband. The corner is where the two regions meet.
# Cyclostationary noise i(t) = i0(t) alpha(w0 t) enters through
# Gamma_eff = Gamma alpha, with alpha peaking at 1 and i0^2 the peak density
# over the cycle.
#
# The common-mode path covers low-frequency current noise of density K/f
# that the differential ISF cannot see, because it moves the frequency
# quasi-statically (tail flicker through the common mode and the
# varactor). df/dI is measured on the oscillator itself.

from dataclasses import dataclass

import numpy as np

from model.isf import Isf, IsfError, TWO_PI

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Source:
    """One noise injection: its ISF and its densities at points of the cycle.

    white is single-sided in A^2/Hz. flicker is the coefficient K in A^2 of a
    density K/f, or None for a source without flicker noise."""
    name: str
    isf: Isf
    phase: np.ndarray
    white: np.ndarray
    flicker: np.ndarray = None


@dataclass(frozen=True)
class CommonMode:
    """Low-frequency noise current with its frequency sensitivity.

    gain is df/dI in Hz/A and flicker the coefficient K in A^2 of a
    single-sided density K/f, averaged over the cycle."""
    name: str
    gain: float
    flicker: float

    def __post_init__(self):
        if not np.isfinite(self.gain):
            raise IsfError(f"{self.name}: df/dI must be finite, got {self.gain}")
        if not np.isfinite(self.flicker) or self.flicker < 0.0:
            raise IsfError(f"{self.name}: flicker coefficient must be finite and non-negative, "
                           f"got {self.flicker}")

    @property
    def weight(self):
        """(df/dI)^2 K, so that L = weight / (2 f^3)."""
        return self.gain ** 2 * self.flicker


# ----------------------------------------------------------------------------
# Effective ISF
# ----------------------------------------------------------------------------

def effective(isf, phase, density):
    """Gamma_eff = Gamma alpha at the ISF phases, and the peak density.

    alpha^2 is the density over its peak, interpolated periodically from the
    noise phases onto the ISF phases."""
    phase = np.asarray(phase, dtype=float)
    density = np.asarray(density, dtype=float)
    if phase.ndim != 1 or phase.shape != density.shape or phase.size < 4:
        raise IsfError("noise phases and densities must be matching lists of at least four")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(density))):
        raise IsfError("noise phases or densities contain NaN or infinity")
    if np.any(density < 0.0) or np.max(density) <= 0.0:
        raise IsfError("noise densities must be non-negative with a positive peak")
    peak = float(np.max(density))
    order = np.argsort(phase % TWO_PI)
    shape = np.interp(isf.phase, (phase % TWO_PI)[order], density[order] / peak, period=TWO_PI)
    gamma = isf.gamma * np.sqrt(shape)
    return Isf(isf.phase, gamma, isf.shift, isf.period, isf.dq, isf.qmax), peak


def _terms(sources):
    white, flicker = [], []
    for source in sources:
        isf, peak = effective(source.isf, source.phase, source.white)
        white.append((isf.rms, peak))
        if source.flicker is not None:
            isf, peak = effective(source.isf, source.phase, source.flicker)
            flicker.append((isf.c0, peak))
    if not white:
        raise IsfError("no noise source given")
    return white, flicker


# ----------------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------------

def density_white(offset, sources, qmax):
    """Single-sideband phase noise of the 1/f^2 region, linear, per Hz."""
    white, _ = _terms(sources)
    dw = TWO_PI * np.asarray(offset, dtype=float)
    return sum(rms ** 2 * peak for rms, peak in white) / (2.0 * qmax ** 2 * dw ** 2)


def density_flicker(offset, sources, qmax):
    """Single-sideband phase noise of the 1/f^3 region, linear, per Hz."""
    _, flicker = _terms(sources)
    offset = np.asarray(offset, dtype=float)
    dw = TWO_PI * offset
    return sum(c0 ** 2 * peak / offset for c0, peak in flicker) / (8.0 * qmax ** 2 * dw ** 2)


def density_common_mode(offset, paths):
    """Single-sideband phase noise of the common-mode paths, linear, per Hz."""
    offset = np.asarray(offset, dtype=float)
    return sum(path.weight for path in paths) / (2.0 * offset ** 3)


def phase_noise_dbc(offset, sources, qmax, paths=()):
    """Estimate of L(offset) in dBc/Hz, both regions and the common-mode paths summed."""
    if qmax <= 0.0 or not np.isfinite(qmax):
        raise IsfError(f"qmax must be positive and finite, got {qmax}")
    total = density_white(offset, sources, qmax)
    if any(source.flicker is not None for source in sources):
        total = total + density_flicker(offset, sources, qmax)
    if paths:
        total = total + density_common_mode(offset, paths)
    return 10.0 * np.log10(total)


def corner_1f3(sources, paths=(), qmax=None):
    """Offset in Hz where the 1/f^3 region meets the 1/f^2 region.

    For one source with flicker corner f_1/f this is f_1/f c0^2 / (4
    Gamma_rms^2), and for several it is the crossing of the summed terms.
    A common-mode path adds (2 pi qmax)^2 (df/dI)^2 K to the numerator."""
    white, flicker = _terms(sources)
    upper = sum(c0 ** 2 * peak for c0, peak in flicker) / 4.0
    if paths:
        if qmax is None or not np.isfinite(qmax) or qmax <= 0.0:
            raise IsfError(f"common-mode paths need a positive qmax, got {qmax}")
        upper += (TWO_PI * qmax) ** 2 * sum(path.weight for path in paths)
    lower = sum(rms ** 2 * peak for rms, peak in white)
    return upper / lower


def paper_corner(flicker_corner, c0, gamma_rms):
    return flicker_corner * c0 ** 2 / (4.0 * gamma_rms ** 2)


def leeson_dbc(temperature, power, f0, q, offset):
    """Leeson's kT/(2P) (w0/(Q dw))^2 for a tank limited by its own loss."""
    return 10.0 * np.log10(BOLTZMANN * temperature / (2.0 * power) * (f0 / (q * offset)) ** 2)
