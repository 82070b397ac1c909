# ==============================================================================
# loop.py  linearised bang-bang loop and its jitter by source
# ==============================================================================
"""Time errors are in seconds, one sample a reference cycle.  The DCO's
free-running time error x, the reference r, the TDC input noise v and the
quantizer residue q combine as

    y = S x + T (r - v - q / K)        output clock
    e = S (x - r + v) - T q / K        at the TDC arbiters

with G(z) = K Kt D(z) z^-1 / (z - 1), S = 1 / (1 + G) and T = G / (1 + G).
D(z) = beta + alpha z^-1 / (1 - z^-1) is the tracking gear of the loop filter
in fine loads a code, Kt the time step of one fine load over a reference
cycle, and K the gain of the TDC at Tres = 1.5 sigma(e).  The code reaches
the fine word one cycle after its comparison, which is the z^-1 in G."""

import math
from dataclasses import dataclass, field

import numpy as np

from . import quantizer, spectra

REFERENCE_HZ = 400e6
TRACK_SHIFT = 6
TRES_RATIO = 1.5
BAND = (1e4, 200e6)


@dataclass
class Source:
    """A noise source and the path it takes: 'dco' sources add to x and see
    S at the output, 'input' sources add to r or v and see T."""
    name: str
    path: str
    spectrum: object


@dataclass
class Loop:
    ratio: int = 15
    fine_gain_hz: float = 6.66e6
    track_shift: int = TRACK_SHIFT
    reference_hz: float = REFERENCE_HZ
    tres_ratio: float = TRES_RATIO
    sources: list = field(default_factory=list)

    # --------------------------------------------------------------------------
    # Loop gains
    # --------------------------------------------------------------------------

    @property
    def carrier(self):
        return self.ratio * self.reference_hz

    @property
    def interval(self):
        return 1.0 / self.reference_hz

    @property
    def time_gain(self):
        """Kt, seconds of time error a fine load a reference cycle."""
        return self.interval * self.fine_gain_hz / self.carrier

    @property
    def beta(self):
        return 2.0 ** -self.track_shift

    @property
    def alpha(self):
        return 2.0 ** -(self.track_shift + 6)

    def open_loop(self, frequencies, sigma):
        z = np.exp(2j * math.pi * np.asarray(frequencies) / self.reference_hz)
        filter_gain = self.beta + self.alpha / (z - 1.0)
        tdc_gain = quantizer.gain(sigma, self.tres_ratio * sigma)
        return tdc_gain * self.time_gain * filter_gain / (z * (z - 1.0))

    def stable(self, sigma):
        """Closed-loop poles inside the unit circle: the roots of
        z (z - 1)^2 + K Kt (beta (z - 1) + alpha)."""
        gain = quantizer.gain(sigma, self.tres_ratio * sigma) * self.time_gain
        poles = np.roots([1.0, -2.0, 1.0 + gain * self.beta, gain * (self.alpha - self.beta)])
        return bool(np.all(np.abs(poles) < 1.0))

    def shaping(self, frequencies, sigma):
        gain = self.open_loop(frequencies, sigma)
        return np.abs(1.0 / (1.0 + gain)) ** 2, np.abs(gain / (1.0 + gain)) ** 2

    # --------------------------------------------------------------------------
    # Sources
    # --------------------------------------------------------------------------

    def white(self, variance):
        """A white sequence of given variance a cycle, as a one-sided PSD up
        to half the reference rate."""
        return lambda frequencies: np.full_like(np.asarray(frequencies, dtype=float),
                                                2.0 * variance / self.reference_hz)

    def add_dco(self, name, white_1mhz=None, flicker_1mhz=None):
        """Free-running DCO noise from L(1 MHz) of its 1/f^2 and 1/f^3 parts in
        dBc/Hz.  The 1/f^2 part is a sampled random walk of h T / f0^2 a
        cycle, which is 2 L(f) / (2 pi f0)^2 well below the reference rate."""
        carrier = self.carrier

        def spectrum(frequencies):
            frequencies = np.asarray(frequencies, dtype=float)
            total = np.zeros_like(frequencies)
            if white_1mhz is not None:
                step = spectra.white_step(white_1mhz, carrier, self.interval) ** 2
                total += 2.0 * step / self.reference_hz / (4.0 * np.sin(math.pi * frequencies / self.reference_hz) ** 2)
            if flicker_1mhz is not None:
                total += spectra.time_psd(spectra.dbc(flicker_1mhz) * (1e6 / frequencies) ** 3, carrier)
            return total

        self.sources.append(Source(name, "dco", spectrum))

    def add_dco_level(self, name, level):
        """Free-running DCO noise of any shape, level(f) being L(f) in 1/Hz."""
        carrier = self.carrier
        self.sources.append(Source(name, "dco", lambda frequencies: spectra.time_psd(level(frequencies), carrier)))

    def add_pattern(self, name, rms):
        """Time-error pattern on the DCO side, taken as white a cycle."""
        self.sources.append(Source(name, "dco", self.white(rms ** 2)))

    def add_input(self, name, rms):
        """White time noise a cycle at the TDC input."""
        self.sources.append(Source(name, "input", self.white(rms ** 2)))

    def reference_variance(self):
        """Variance a cycle of the white input sources up to half the
        reference rate."""
        grid = np.array([1.0, self.reference_hz / 2.0])
        return sum(float(source.spectrum(grid)[0]) * self.reference_hz / 2.0
                   for source in self.sources if source.path == "input" and source.name == "reference")

    def add_reference(self, name, floor_dbc):
        """Reference phase-noise floor in dBc/Hz at the reference frequency."""
        level = spectra.time_psd(spectra.dbc(floor_dbc), self.reference_hz)
        self.sources.append(Source(name, "input",
                                   lambda frequencies: np.full_like(np.asarray(frequencies, dtype=float), level)))

    # --------------------------------------------------------------------------
    # TDC input and its fixed point
    # --------------------------------------------------------------------------

    def quantization_psd(self, frequencies, sigma):
        tdc_gain = quantizer.gain(sigma, self.tres_ratio * sigma)
        variance = quantizer.residue_variance(sigma, self.tres_ratio * sigma) / tdc_gain ** 2
        return self.white(variance)(frequencies)

    def tdc_input_rms(self, sigma, low=1.0):
        """rms of e for a loop whose TDC gain is set by sigma, infinite where
        that loop is unstable."""
        if not self.stable(sigma):
            return math.inf
        grid = spectra.log_grid(low, self.reference_hz / 2.0)
        sensitivity, complement = self.shaping(grid, sigma)
        psd = complement * self.quantization_psd(grid, sigma)
        for source in self.sources:
            psd = psd + sensitivity * source.spectrum(grid)
        return math.sqrt(spectra.integrate(grid, psd))

    def sigma_dt(self, low=1e-15, high=1e-9):
        """sigma(e) that reproduces itself with Tres held at 1.5 sigma, by
        bisection in log sigma."""
        if not self.sources:
            raise ValueError("the loop has no noise source")
        excess = lambda sigma: self.tdc_input_rms(sigma) - sigma
        if excess(low) <= 0 or excess(high) >= 0:
            raise ValueError("sigma(dt) has no fixed point between %g and %g s" % (low, high))
        for _ in range(80):
            middle = math.sqrt(low * high)
            if excess(middle) > 0:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    # --------------------------------------------------------------------------
    # Output jitter
    # --------------------------------------------------------------------------

    def jitter(self, sigma=None, band=BAND):
        """rms output jitter in s by source over the band, at the fixed point."""
        sigma = self.sigma_dt() if sigma is None else sigma
        if not self.stable(sigma):
            raise ValueError("the loop is unstable at sigma = %g s" % sigma)
        grid = spectra.log_grid(*band)
        sensitivity, complement = self.shaping(grid, sigma)
        parts = {"tdc_quantization": spectra.rms_jitter(grid, complement * self.quantization_psd(grid, sigma))}
        for source in self.sources:
            shape = sensitivity if source.path == "dco" else complement
            parts[source.name] = math.sqrt(parts.get(source.name, 0.0) ** 2
                                           + spectra.integrate(grid, shape * source.spectrum(grid)))
        total = math.sqrt(sum(value ** 2 for value in parts.values()))
        return total, parts, sigma

    def output_psd(self, frequencies, sigma):
        """Closed-loop output phase noise by source as L(f) in 1/Hz."""
        sensitivity, complement = self.shaping(frequencies, sigma)
        scale = (2.0 * math.pi * self.carrier) ** 2 / 2.0
        parts = {"tdc_quantization": complement * self.quantization_psd(frequencies, sigma) * scale}
        for source in self.sources:
            shape = sensitivity if source.path == "dco" else complement
            parts[source.name] = parts.get(source.name, 0.0) + shape * source.spectrum(frequencies) * scale
        return parts

    def bandwidth(self, sigma):
        """-3 dB frequency of T at this sigma."""
        grid = spectra.log_grid(1e3, self.reference_hz / 2.0)
        complement = self.shaping(grid, sigma)[1]
        below = np.nonzero(complement < 0.5)[0]
        return float(grid[below[0]]) if below.size else float("nan")
