# ==============================================================================
# phase_noise.py  DCO phase noise by source from the ISF
# ==============================================================================
"""A device whose drain noise current into its node has the white density
W(phi) and the flicker density K(phi) / f at the ring's phase phi gives, with
the node's delay per charge s(phi) in s/C,

    L(f) = f0^2 / (2 f^2) * <s^2 W>       1/f^2 part
    L(f) = f0^2 / (2 f^3) * <s sqrt(K)>^2 1/f^3 part

where <> is the mean over the cycle.  White noise adds its variance over
every cycle, and flicker, being slow, adds the mean of its weighted
current."""

import math
import re
from collections import defaultdict

import numpy as np

from . import isf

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
    """Per device its node, where its noise is largest, and its white and
    flicker coefficient at each frozen phase there."""
    phases = sorted({row[0] for row in rows})
    power = defaultdict(float)
    table = {}
    for phase, node, device, total, flicker in rows:
        if node not in nodes:
            continue
        power[(device, node)] += total
        table[(device, node, phase)] = (total - flicker, flicker * ANALYSIS_HZ)
    devices = {}
    for device in {key[0] for key in power}:
        node = max(nodes, key=lambda candidate: power.get((device, candidate), 0.0))
        white = np.array([table.get((device, node, phase), (0.0, 0.0))[0] for phase in phases])
        flicker = np.array([table.get((device, node, phase), (0.0, 0.0))[1] for phase in phases])
        devices[device] = (node, white, flicker)
    return np.array(phases), devices


def by_source(phases, devices, sensitivity, carrier, skip=()):
    """L(1 MHz) coefficients a group: white h2 with L = h2 / f^2 and flicker
    h3 with L = h3 / f^3, in Hz and Hz^2."""
    result = defaultdict(lambda: [0.0, 0.0])
    weights = {node: isf.periodic_interpolate(values[0], values[1], phases) for node, values in sensitivity.items()}
    for device, (node, white, flicker) in devices.items():
        if device in skip:
            continue
        s = weights[node]
        group = group_of(device)
        result[group][0] += carrier ** 2 / 2.0 * float(np.mean(s ** 2 * white))
        result[group][1] += carrier ** 2 / 2.0 * float(np.mean(s * np.sqrt(flicker))) ** 2
    return {group: tuple(values) for group, values in result.items()}


def level(h2, h3, frequency):
    """L(f) in 1/Hz from the 1/f^2 and 1/f^3 coefficients."""
    return h2 / frequency ** 2 + h3 / frequency ** 3


def corner(h2, h3):
    """Offset where the 1/f^3 part equals the 1/f^2 part."""
    return h3 / h2
