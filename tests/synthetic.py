import numpy as np


def first_order(signal):
    """Plain first-order 1-bit modulator: its STF is one sample of delay."""
    state, bits = 0.0, np.empty(len(signal))
    for n, x in enumerate(signal):
        bits[n] = 1.0 if state >= 0 else -1.0
        state += x - bits[n]
    return bits
