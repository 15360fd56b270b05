import numpy as np

# feedback lags of x^p + x^q + 1, written as b[n] = b[n-p] ^ b[n-q]
TAPS = {7: (7, 6), 9: (9, 5), 15: (15, 14), 31: (31, 28)}


def prbs(order: int, n: int, seed: int | None = None) -> np.ndarray:
    """Fibonacci PRBS that sends each new feedback bit.

    For PRBS7 a step is new = (s >> 6 ^ s >> 5) & 1, s = (s << 1 | new) & 0x7F,
    so bit j of the seed stands for the bit sent j + 1 steps before the first.
    """
    if order not in TAPS:
        raise ValueError(f"PRBS order {order} not supported, use one of {sorted(TAPS)}")
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {n!r}")
    if seed is None:
        seed = (1 << order) - 1
    if isinstance(seed, bool) or not isinstance(seed, (int, np.integer)):
        raise ValueError(f"seed must be an integer, got {seed!r}")
    if not 0 < seed < (1 << order):
        raise ValueError(f"seed {seed:#x} out of range for PRBS{order} (1 .. {(1 << order) - 1:#x})")

    long_lag, short_lag = TAPS[order]
    bits = np.zeros(order + n, dtype=np.uint8)
    bits[:order] = [(seed >> (order - 1 - i)) & 1 for i in range(order)]

    # short_lag bits at a time depend only on bits already written
    for start in range(order, order + n, short_lag):
        stop = min(start + short_lag, order + n)
        bits[start:stop] = (bits[start - long_lag:stop - long_lag]
                            ^ bits[start - short_lag:stop - short_lag])
    return bits[order:].copy()


def prbs7(n: int, seed: int = 0x7F) -> np.ndarray:
    return prbs(7, n, seed)
