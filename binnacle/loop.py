import numpy as np

from .measure import GAIN

COMPARATORS = 7
PRESET = 4


def thresholds(vref=1.0, gain=GAIN):
    return np.array([gain * 2 * j / 7 * vref for j in range(-3, 4)])


def dac_level(k, vref=1.0):
    return (2 * k - COMPARATORS) / COMPARATORS * vref


def convert(u, vref=1.0, gain=GAIN, offset=0.0, k65=None):
    """An ideal first-order incremental conversion: returns CODE, k[1..65] and y[64].

    offset is added to the integrator's input and changes sign after cycle 32, as the chopper does.
    k65, when given, forces the last decision, as a comparator left metastable would.
    """
    levels = thresholds(vref, gain)
    y, decisions = 0.0, [PRESET]
    for cycle in range(1, 65):
        sign = 1.0 if cycle <= 32 else -1.0
        y += gain * (u + sign * offset - dac_level(decisions[-1], vref))
        if cycle < 64:
            decisions.append(int(np.sum(y > levels)))
    decisions.append(int(np.sum(y > levels)) if k65 is None else int(k65))
    return sum(decisions), decisions, y
