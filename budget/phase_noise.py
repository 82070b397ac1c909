# ==============================================================================
# phase_noise.py  DCO phase noise by source from the ISF
# ==============================================================================
"""A device's noise current reaches each held node k of the frozen ring
with the white density W_k(phi) and the flicker density K_k(phi) / f at the
ring's phase phi.  With s_k(phi) the node's delay per charge in s/C and
sigma_k = +1 on the device's drain side and -1 on its source side,

    w(phi) = sum_k sigma_k s_k sqrt(W_k)   v(phi) = sum_k sigma_k s_k sqrt(K_k)
    L(f) = f0^2 / (2 f^2) * <w^2>          1/f^2 part
    L(f) = f0^2 / (2 f^3) * <v>^2          1/f^3 part

where <> is the mean over the cycle.  A device between two held nodes sends
its own current into both, so it counts with s_drain - s_source.  White
noise adds its variance over every cycle, and flicker, being slow, adds the
mean of its weighted current."""

import math
import re
from collections import defaultdict

import numpy as np

from . import isf, terminals

GROUPS = (
    ("ring", r"\.xdco\.n(core|load|keep|gate)"),
    ("band", r"\.xdco\.n(sw|in|band)|^rband"),
    ("fine", r"\.xdco\.n(fine|dither)|^r(fine|dither)"),
    ("header", r"\.xdco\.nheader"),
    ("bias", r"\.xbias\."),
)
OTHER = "other"
ANALYSIS_HZ = 1e6


def group_of(device):
    for name, pattern in GROUPS:
        if re.search(pattern, device):
            return name
    return OTHER


def read_noise(path):
    """Rows (phase, node, device, total, flicker) of the frozen decks, the
    densities in A^2/Hz at 1 MHz."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 5:
                raise ValueError("%s:%d: expected phase node device total flicker, got %r"
                                 % (path, number, line.strip()))
            try:
                phase, total, flicker = float(words[0]), float(words[3]), float(words[4])
            except ValueError:
                raise ValueError("%s:%d: not a number in %r" % (path, number, line.strip())) from None
            if not all(math.isfinite(value) and value >= 0 for value in (total, flicker)) or flicker > total * (1 + 1e-9):
                raise ValueError("%s:%d: bad densities in %r" % (path, number, line.strip()))
            rows.append((phase, words[1], words[2], total, flicker))
    if not rows:
        raise ValueError("%s: no noise rows" % path)
    return rows


def read_bias(path):
    """Bias noise current into vring by device, {device: (frequencies, A^2/Hz)}."""
    table = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                frequency, density = float(words[0]), float(words[2])
            except (ValueError, IndexError):
                raise ValueError("%s:%d: expected frequency device density, got %r" % (path, number, line.strip())) from None
            if len(words) != 3 or not (math.isfinite(frequency) and math.isfinite(density)) or frequency <= 0 or density < 0:
                raise ValueError("%s:%d: bad row %r" % (path, number, line.strip()))
            table.setdefault(words[1], []).append((frequency, density))
    if not table:
        raise ValueError("%s: no bias rows" % path)
    result = {}
    for device, points in table.items():
        points.sort()
        frequencies = np.array([point[0] for point in points])
        if np.any(np.diff(frequencies) <= 0):
            raise ValueError("%s: repeated frequency for %s" % (path, device))
        result[device] = (frequencies, np.array([point[1] for point in points]))
    return result


def bias_level(frequencies, sweep, sensitivity_dc, carrier):
    """L(f) of a slow noise current into vring, which the ring sees through
    the mean of its vring sensitivity: f0^2 / (2 f^2) <s>^2 S_i(f).  S_i is
    interpolated in log-log and held flat beyond the sweep."""
    frequencies = np.asarray(frequencies, dtype=float)
    total = np.zeros_like(frequencies)
    for grid, density in sweep.values():
        total += np.exp(np.interp(np.log(frequencies), np.log(grid), np.log(np.maximum(density, 1e-300))))
    return carrier ** 2 / (2.0 * frequencies ** 2) * sensitivity_dc ** 2 * total


def device_tables(rows, nodes):
    """Per device its white and flicker coefficient into each held node at
    each frozen phase, {device: {node: (white, flicker)}}."""
    phases = sorted({row[0] for row in rows})
    index = {phase: number for number, phase in enumerate(phases)}
    devices = {}
    for phase, node, device, total, flicker in rows:
        if node not in nodes:
            continue
        table = devices.setdefault(device, {})
        if node not in table:
            table[node] = (np.zeros(len(phases)), np.zeros(len(phases)))
        white, slow = table[node]
        white[index[phase]] = total - flicker
        slow[index[phase]] = flicker * ANALYSIS_HZ
    return np.array(phases), devices


def cycle_weights(phases):
    """Weights of a mean over the cycle from samples at sorted phases in
    [0, 1), trapezoidal on the periodic cycle."""
    phases = np.asarray(phases, dtype=float)
    if phases.size == 0 or np.any(np.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 1:
        raise ValueError("frozen phases must rise within [0, 1)")
    after = np.roll(phases, -1)
    after[-1] += 1.0
    before = np.roll(phases, 1)
    before[0] -= 1.0
    return (after - before) / 2.0


def device_weight(device, nodes, weights, signs):
    """Signed delay per charge times the root density, summed over the held
    nodes, for white and for flicker noise at each frozen phase.  A device
    between two held nodes thus counts s_drain - s_source."""
    white = 0.0
    flicker = 0.0
    for node, (white_density, flicker_density) in nodes.items():
        side = terminals.sign(signs, device, node)
        white = white + side * weights[node] * np.sqrt(white_density)
        flicker = flicker + side * weights[node] * np.sqrt(flicker_density)
    return white, flicker


def by_source(phases, devices, sensitivity, carrier, signs=None, skip=()):
    """L(1 MHz) coefficients a group: white h2 with L = h2 / f^2 and flicker
    h3 with L = h3 / f^3, in Hz and Hz^2."""
    signs = signs or {}
    result = defaultdict(lambda: [0.0, 0.0])
    mean = cycle_weights(phases)
    weights = {node: isf.periodic_interpolate(values[0], values[1], phases) for node, values in sensitivity.items()}
    for device, nodes in devices.items():
        if device in skip:
            continue
        missing = [node for node in nodes if node not in weights]
        if missing:
            raise ValueError("%s has noise at %s, which has no kicks" % (device, ", ".join(missing)))
        white, flicker = device_weight(device, nodes, weights, signs)
        group = group_of(device)
        result[group][0] += carrier ** 2 / 2.0 * float(np.sum(mean * white ** 2))
        result[group][1] += carrier ** 2 / 2.0 * float(np.sum(mean * flicker)) ** 2
    return {group: tuple(values) for group, values in result.items()}


def level(h2, h3, frequency):
    """L(f) in 1/Hz from the 1/f^2 and 1/f^3 coefficients."""
    return h2 / frequency ** 2 + h3 / frequency ** 3


def corner(h2, h3):
    """Offset where the 1/f^3 part equals the 1/f^2 part."""
    return h3 / h2


# ------------------------------------------------------------------------------
# Figure of merit
# ------------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
RING_BOUND_FACTOR = 7.33
FOM_OFFSET_HZ = 1e6


def figure_of_merit(level_dbc, carrier, offset, power_w):
    """FoM = L(df) - 20 log10(f0 / df) + 10 log10(P / 1 mW), dB."""
    if not all(math.isfinite(value) for value in (level_dbc, carrier, offset, power_w)):
        raise ValueError("figure of merit from a value that is not finite")
    if carrier <= 0 or offset <= 0 or power_w <= 0:
        raise ValueError("figure of merit needs a positive carrier, offset and power")
    return level_dbc - 20.0 * math.log10(carrier / offset) + 10.0 * math.log10(power_w / 1e-3)


def ring_bound(temperature_c):
    """Lowest FoM of a ring oscillator, 10 log10(7.33 kT / 1 mW), dB."""
    kelvin = temperature_c + 273.15
    if not math.isfinite(kelvin) or kelvin <= 0:
        raise ValueError("temperature %r C is not above absolute zero" % temperature_c)
    return 10.0 * math.log10(RING_BOUND_FACTOR * BOLTZMANN * kelvin / 1e-3)


def bound_margin(fom_db, bound_db):
    """FoM less the ring bound, dB. Negative means the estimate beats the
    bound and has lost noise."""
    if not (math.isfinite(fom_db) and math.isfinite(bound_db)):
        raise ValueError("figure of merit %r or bound %r is not finite" % (fom_db, bound_db))
    return fom_db - bound_db


def check_bound(fom_db, bound_db):
    """Fails when a ring's FoM is better (lower) than the bound, which means
    the estimate has lost noise."""
    if not (math.isfinite(fom_db) and math.isfinite(bound_db)):
        raise ValueError("figure of merit %r or bound %r is not finite" % (fom_db, bound_db))
    if fom_db < bound_db:
        raise ValueError("ring figure of merit %.2f dB beats the ring bound %.2f dB: the estimate has lost noise"
                         % (fom_db, bound_db))


def ring_figures(groups, carrier, power_w, temperature_c, offset=FOM_OFFSET_HZ):
    """Figure of merit of a ring from the 1/f^2 parts of its groups, the
    bound at its temperature and the margin, dB."""
    h2 = sum(values[0] for values in groups.values())
    if not h2 > 0:
        raise ValueError("the ring has no white noise")
    fom = figure_of_merit(10.0 * math.log10(h2 / offset ** 2), carrier, offset, power_w)
    bound = ring_bound(temperature_c)
    return fom, bound, bound_margin(fom, bound)
