# ==============================================================================
# sigma_delta.py  dither pattern of the fine fraction at the TDC
# ==============================================================================
"""The modulator of the RTL, bit for bit: a 10-bit accumulator whose carry
in is the top bit of a 15-bit LFSR (x^15 + x^14 + 1, seed 0x2A5D), with the
registered carry out as the dither load.  It is clocked by clk_sd, a fixed
divide-by-4 of the ring, so a reference period holds N / 4 clk_sd periods
whatever the ratio."""

import numpy as np

LFSR_SEED = 0x2A5D
WIDTH = 10
SD_DIVIDE = 4


def dither_bits(level, count, seed=LFSR_SEED, dither=True):
    """Dither output for count clk_sd periods at a 10-bit input level."""
    if not 0 <= level < 1 << WIDTH:
        raise ValueError("level %r is outside the 10-bit range" % level)
    mask = (1 << WIDTH) - 1
    accumulator = 0
    output = 0
    lfsr = seed
    bits = np.empty(count, dtype=np.int8)
    for index in range(count):
        bits[index] = output
        carry_in = (lfsr >> 14) & 1 if dither else 0
        total = accumulator + level + carry_in
        output = total >> WIDTH
        accumulator = total & mask
        lfsr = ((lfsr << 1) & 0x7FFF) | (((lfsr >> 14) ^ (lfsr >> 13)) & 1)
    return bits


def pattern_error(ratio, fraction, step, cycles=4096, periods=None, dither=True):
    """Time error at each reference edge, in s, of the dither against its own
    mean.  step is the time one dither load adds over one clk_sd period.
    periods lists the clk_sd periods in DCO cycles, repeated; the default is
    the fixed divide-by-4."""
    level = int(round(fraction * (1 << WIDTH))) % (1 << WIDTH)
    periods = [SD_DIVIDE] if periods is None else list(periods)

    # clk_sd edges in DCO cycles
    span = ratio * cycles
    edges = [0]
    while edges[-1] <= span:
        edges.append(edges[-1] + periods[(len(edges) - 1) % len(periods)])
    edges = np.asarray(edges, dtype=float)
    lengths = np.diff(edges)
    bits = dither_bits(level, lengths.size, dither=dither).astype(float)

    # dither time accumulated up to each reference edge, by DCO cycle
    per_cycle = np.repeat(bits * step / SD_DIVIDE, lengths.astype(int))
    accumulated = np.concatenate(([0.0], np.cumsum(per_cycle)))
    samples = accumulated[np.arange(cycles + 1) * ratio]
    trend = np.polyfit(np.arange(samples.size), samples, 1)
    return samples - np.polyval(trend, np.arange(samples.size))


def pattern_rms(ratio, fraction, step, **options):
    return float(np.std(pattern_error(ratio, fraction, step, **options)))


def load_step(ratio, relative_step, reference_hz=400e6):
    """Time one dither load adds over a clk_sd period at ratio N, from the
    fine step as a share of the frequency."""
    return SD_DIVIDE * relative_step / (ratio * reference_hz)


def test_fractions(spread=8):
    """Fractions k/3 -+ spread/1024 inside (0, 1)."""
    fractions = []
    for k in range(4):
        for offset in (-spread, spread):
            fraction = k / 3.0 + offset / 1024.0
            if 0.0 < fraction < 1.0:
                fractions.append(fraction)
    return fractions


def worst_pattern(ratio, relative_step, **options):
    """Largest pattern rms in s over the fractions k/3 -+ 8/1024."""
    step = load_step(ratio, relative_step)
    return max(pattern_rms(ratio, fraction, step, **options) for fraction in test_fractions())
