"""PRBS7 (x^7 + x^6 + 1), the lane's test pattern, as a Fibonacci shift register."""

import numpy as np


def prbs7(n, seed=0x7F):
    """n bits of PRBS7 from a non-zero 7-bit seed. The sequence repeats every 127 bits."""
    state = int(seed) & 0x7F
    if state == 0:
        raise ValueError("a PRBS7 seed must be non-zero")
    out = np.empty(int(n), dtype=np.int8)
    for i in range(int(n)):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        out[i] = new
    return out


def bytes_of(bits):
    """Groups a bit stream into bytes, first bit in bit 0; a tail shorter than 8 is dropped."""
    bits = np.asarray(bits, dtype=int)
    whole = len(bits) // 8
    return [int(sum(int(b) << i for i, b in enumerate(bits[8 * k:8 * k + 8]))) for k in range(whole)]
