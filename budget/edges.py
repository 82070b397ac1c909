# ==============================================================================
# edges.py  hand estimate of gate edge jitter
# ==============================================================================
"""The TDC and divider are not simulated for noise.  Their white time noise
is taken as kT/C on each switching node over the slope of its edge, added
over the gates an edge passes through.  The node is about 1 fF (a few fins
of gate and drain with the estimated wire load) and the edge about 15 ps
from rail to rail at 0.7 V."""

import math

from .spectra import BOLTZMANN

NODE_FARADS = 1e-15
EDGE_SECONDS = 15e-12
SUPPLY_VOLTS = 0.7
TEMPERATURE = 298.15

# gates an edge passes through, counting both inputs of an arbiter
ARBITER_GATES = 8
DIVIDER_GATES = 6


def gate_jitter(node=NODE_FARADS, edge=EDGE_SECONDS, supply=SUPPLY_VOLTS, temperature=TEMPERATURE):
    """rms time noise of one switching edge, s."""
    return math.sqrt(BOLTZMANN * temperature / node) / (supply / edge)


def chain_jitter(gates, **options):
    return math.sqrt(gates) * gate_jitter(**options)
