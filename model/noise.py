# ---------------------------------------------------------------------------
# noise.py: phase noise by source and the random-jitter estimate
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from model import loop as loop_model

BOLTZMANN   = 1.380649e-23
F_REF       = 250e6
F_OUT       = 4.75e9
BAND        = (1e4, 1e8)     # jitter integration limits, Hz
POINTS      = 4000           # log-spaced integration points over BAND
REF_DBC     = -150.0         # assumed reference floor at 250 MHz, flat
PFD_DBC     = -150.0         # assumed divider and PFD floor at the PFD input, flat
SOURCES     = ("ring", "pump", "resistor", "divider_pfd", "reference")


class NoiseError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Loop
# ---------------------------------------------------------------------------

@dataclass
class Loop:
    icp:   float             # pump current, A
    r:     float             # filter resistor, ohm
    c1:    float             # zero capacitor, F
    c2:    float             # ripple capacitor, F
    n:     int
    kvco:  float             # Hz/V at the lock point
    f_ref: float = F_REF

    def check(self):
        values = (self.icp, self.r, self.c1, self.c2, self.n, self.kvco, self.f_ref)
        if not all(np.isfinite(v) and v > 0 for v in values):
            raise NoiseError(f"loop parameters must be positive and finite: {self}")


def open_loop_gain(f, loop):
    """Per-cycle loop gain of the loop's parameters, as the loop model gives it."""
    loop.check()
    return loop_model.open_loop(f, loop.icp, loop.kvco, loop.n, loop.r, loop.c1, loop.c2, loop.f_ref)


def crossover_hz(loop, gain=None):
    return loop_model.crossover(gain or (lambda f: open_loop_gain(f, loop)), loop.f_ref / 2)


# ---------------------------------------------------------------------------
# Ring phase noise from its sensitivity and device noise
# ---------------------------------------------------------------------------

@dataclass
class RingNoise:
    white:   float           # S_phi = white / f**2, rad^2 Hz
    flicker: float           # S_phi = flicker / f**3, rad^2 Hz^2

    def s_phi(self, f):
        f = np.asarray(f, dtype=float)
        return self.white / f**2 + self.flicker / f**3

    def corner_hz(self):
        return self.flicker / self.white


def periodic_interp(x, xp, fp):
    """Linear interpolation of samples fp at phases xp (in cycles) on a circle."""
    xp = np.mod(np.asarray(xp, dtype=float), 1.0)
    fp = np.asarray(fp, dtype=float)
    if xp.ndim != 1 or xp.shape != fp.shape or xp.size < 4:
        raise NoiseError("need four or more sensitivity samples")
    if not (np.all(np.isfinite(xp)) and np.all(np.isfinite(fp))):
        raise NoiseError("non-finite sensitivity sample")
    order = np.argsort(xp)
    xp, fp = xp[order], fp[order]
    if np.any(np.diff(xp) <= 0):
        raise NoiseError("two sensitivity samples share a phase")
    return np.interp(np.mod(x, 1.0), xp, fp, period=1.0)


def ring_noise(isf_phase, isf, nodes, stages=1):
    """Free-running phase noise of the ring (Hajimiri and Lee).

    isf_phase, isf: the measured sensitivity of one node, phase shift per
    injected charge (rad/C) at phases in cycles. nodes: for each node of one
    stage, (offset, phase, white, flicker), where offset is the node's delay
    against the measured node in cycles, white (A^2/Hz) is the node's short
    circuit current noise at each bias phase, and flicker maps each device to
    its 1/f noise coefficient (A^2) at the same phases. Stages multiplies the
    result for identical stages.

    White noise is cyclostationary and acts through the mean square of the
    sensitivity it meets. A device's flicker noise is one slow source whose
    gain varies over the cycle, so only the mean of sensitivity times that
    gain turns it into phase noise. Devices are independent of each other,
    but a device's parts at the nodes of its stage are added before squaring:
    the tail's noise moves both nodes the same way. For a device whose part
    at the other node has the opposite sign this overstates its share.
    """
    white_sum = 0.0
    amplitude = {}
    for offset, phase, white, flicker in nodes:
        phase = np.asarray(phase, dtype=float)
        white = np.asarray(white, dtype=float)
        if phase.ndim != 1 or phase.size < 4 or white.shape != phase.shape:
            raise NoiseError("node noise must give one white density a bias phase, four or more")
        if np.any(white < 0) or not np.all(np.isfinite(white)):
            raise NoiseError("white noise density is negative or non-finite")
        if np.any(np.diff(np.sort(np.mod(phase, 1.0))) <= 0):
            raise NoiseError("two bias points share a phase")
        if not np.allclose(np.diff(np.sort(np.mod(phase, 1.0))), 1.0 / phase.size, rtol=1e-3):
            raise NoiseError("bias phases must be evenly spaced over one cycle")
        gain = periodic_interp(phase - offset, isf_phase, isf)
        white_sum += np.mean(gain**2 * white)
        for device, coefficient in flicker.items():
            coefficient = np.asarray(coefficient, dtype=float)
            if coefficient.shape != phase.shape or np.any(coefficient < 0):
                raise NoiseError(f"flicker coefficient of {device} is garbled")
            amplitude[device] = amplitude.get(device, 0.0) + np.mean(gain * np.sqrt(coefficient))
    flicker_sum = sum(value**2 for value in amplitude.values())
    scale = stages / (2 * np.pi)**2
    return RingNoise(white=scale * white_sum, flicker=scale * flicker_sum)


def isf_rms_dc(isf, q_max):
    """Normalised sensitivity (rad per q_max): rms and mean over the samples."""
    gamma = np.asarray(isf, dtype=float) * q_max
    return float(np.sqrt(np.mean(gamma**2))), float(np.mean(gamma))


# ---------------------------------------------------------------------------
# Sources and their shaping
# ---------------------------------------------------------------------------

@dataclass
class Sources:
    ring:         RingNoise
    pump_white:   float      # pump output noise while conducting, A^2/Hz
    pump_flicker: float      # its 1/f coefficient, A^2
    pump_duty:    float      # conducting fraction of the reference period
    resistor:     float      # filter resistor voltage noise, V^2/Hz
    ref_dbc:      float = REF_DBC
    pfd_dbc:      float = PFD_DBC

    def check(self):
        values = (self.ring.white, self.ring.flicker, self.pump_white, self.pump_flicker,
                  self.pump_duty, self.resistor)
        if not all(np.isfinite(v) and v >= 0 for v in values):
            raise NoiseError(f"noise sources must be finite and non-negative: {self}")
        if not 0 < self.pump_duty < 1:
            raise NoiseError(f"pump duty {self.pump_duty:g} outside 0 to 1")


def resistor_noise(r, temperature_c):
    return 4 * BOLTZMANN * (temperature_c + 273.15) * r


def dbc_to_s_phi(dbc):
    """Single-sideband L(f) in dBc/Hz to the single-sided phase density in rad^2/Hz."""
    return 2 * 10 ** (dbc / 10)


def s_phi_to_dbc(s_phi):
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


def output_noise(f, loop, sources, gain=None):
    """Output phase noise of each source, single-sided rad^2/Hz at the frequencies f."""
    loop.check()
    sources.check()
    f = np.asarray(f, dtype=float)
    g = gain(f) if gain else open_loop_gain(f, loop)
    s = 2j * np.pi * f
    high = np.abs(loop.n * g / (1 + g))**2
    low = np.abs(1 / (1 + g))**2

    # Filter node from the resistor's series source, loop open
    divider = loop.c1 / (loop.c1 + loop.c2 + s * loop.r * loop.c1 * loop.c2)
    vco = 2 * np.pi * loop.kvco / s

    # Gating passes white noise in proportion to the duty and slow flicker
    # noise in proportion to its square.
    duty = sources.pump_duty
    pump = duty * sources.pump_white + duty**2 * sources.pump_flicker / f
    return {
        "ring":        sources.ring.s_phi(f) * low,
        "pump":        pump * (2 * np.pi / loop.icp)**2 * high,
        "resistor":    sources.resistor * np.abs(divider * vco)**2 * low,
        "divider_pfd": dbc_to_s_phi(sources.pfd_dbc) * high,
        "reference":   dbc_to_s_phi(sources.ref_dbc) * high,
    }


# ---------------------------------------------------------------------------
# Jitter
# ---------------------------------------------------------------------------

def integrate(f, s_phi, band=BAND):
    """Phase variance in rad^2: the single-sided density integrated over band.

    The density is interpolated on log-log axes between its samples, and the
    samples must span the band.
    """
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f.ndim != 1 or f.shape != s_phi.shape or f.size < 2:
        raise NoiseError("frequency and density must be equal 1-D arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s_phi))):
        raise NoiseError("non-finite frequency or density")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseError("frequencies must be positive and rising")
    if np.any(s_phi <= 0):
        raise NoiseError("density must be positive")
    low, high = band
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise NoiseError(f"density spans {f[0]:g} to {f[-1]:g} Hz, not {low:g} to {high:g} Hz")
    grid = np.logspace(np.log10(low), np.log10(high), POINTS)
    density = np.exp(np.interp(np.log(grid), np.log(f), np.log(s_phi)))
    return float(np.sum(np.diff(grid) * (density[1:] + density[:-1]) / 2))


def jitter_s(variance_rad2, f_out=F_OUT):
    return float(np.sqrt(variance_rad2) / (2 * np.pi * f_out))


@dataclass
class Jitter:
    rj_ps:     float
    by_source: dict          # rms jitter of each source alone, ps
    share_pct: dict          # each source's part of the total variance
    f:         np.ndarray
    s_phi:     dict          # output density of each source, rad^2/Hz


def random_jitter(loop, sources, gain=None, f_out=F_OUT, band=BAND):
    """Random-jitter estimate over band and its split by source."""
    f = np.logspace(np.log10(band[0]), np.log10(band[1]), POINTS)
    densities = output_noise(f, loop, sources, gain)
    variance = {name: integrate(f, density, band) for name, density in densities.items()}
    total = sum(variance.values())
    return Jitter(
        rj_ps=jitter_s(total, f_out) * 1e12,
        by_source={name: jitter_s(v, f_out) * 1e12 for name, v in variance.items()},
        share_pct={name: 100 * v / total for name, v in variance.items()},
        f=f,
        s_phi=densities,
    )


def plot(path, jitter, ring, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    total = sum(jitter.s_phi.values())
    for name, style in zip(SOURCES, ("-", "-", "-", "--", ":")):
        axes.semilogx(jitter.f, s_phi_to_dbc(jitter.s_phi[name]), lw=1, ls=style,
                      label=f"{name} {jitter.by_source[name]:.2f} ps")
    axes.semilogx(jitter.f, s_phi_to_dbc(total), color="k", lw=1.5, label=f"total {jitter.rj_ps:.2f} ps")
    axes.semilogx(jitter.f, s_phi_to_dbc(ring.s_phi(jitter.f)), color="0.6", ls="-.", lw=1,
                  label="ring, free-running")
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=6, loc="lower left")
    axes.grid(True, which="major", lw=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
