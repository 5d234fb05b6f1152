"""PRBS7 patterns and their packing into the 40-bit words of d[39:0]."""

import numpy as np

PRBS7_PERIOD = 127


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1, Fibonacci form) as uint8 bits, seed bit 6 sent first.

    The register shifts towards bit 6, its bit 6 is sent and the feedback
    bit 6 xor bit 5 enters at bit 0, so x[n] = x[n-7] xor x[n-6] and the
    first seven bits are the seed.
    """
    if isinstance(count, (bool, np.bool_)) or not isinstance(count, (int, np.integer)):
        raise ValueError(f"count must be an integer, got {count!r}")
    if count < 0:
        raise ValueError(f"count must not be negative, got {count}")
    if isinstance(seed, (bool, np.bool_)) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    if not 0 < seed <= 0x7F:
        raise ValueError(f"seed must be a nonzero 7-bit value, got {seed!r}")

    register = int(seed)
    period = np.empty(PRBS7_PERIOD, dtype=np.uint8)
    for index in range(PRBS7_PERIOD):
        period[index] = (register >> 6) & 1
        feedback = ((register >> 6) ^ (register >> 5)) & 1
        register = ((register << 1) | feedback) & 0x7F

    repeats = -(-int(count) // PRBS7_PERIOD)
    return np.tile(period, repeats)[:count]


def words(bits, width=40):
    """Pack a serial stream into rows of width bits, column i being d[i] and d[0] sent first."""
    if isinstance(width, (bool, np.bool_)) or not isinstance(width, (int, np.integer)) or width < 1:
        raise ValueError(f"width must be a positive integer, got {width!r}")
    if bits is None:
        raise ValueError("bits are missing")
    stream = np.asarray(bits)
    if stream.ndim != 1:
        raise ValueError(f"bits must be one-dimensional, got shape {stream.shape}")
    if stream.size == 0:
        raise ValueError("bits are empty")
    if stream.dtype.kind not in "biuf" or not np.all((stream == 0) | (stream == 1)):
        raise ValueError("bits must hold only 0 and 1")
    if stream.size % width:
        raise ValueError(f"{stream.size} bits are not a whole number of {width}-bit words")
    return stream.astype(np.uint8).reshape(-1, width)
