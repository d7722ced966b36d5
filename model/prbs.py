"""PRBS7 (x^7 + x^6 + 1) and PRBS31 (x^31 + x^28 + 1) sequences, as a Fibonacci shift register."""

import numpy as np

TAPS = {7: (7, 6), 31: (31, 28)}

# start states
ALL_ONES_7 = 0x7F
ALL_ONES_31 = 0x7FFFFFFF


def sequence(order, count, state=None):
    """count bits of PRBS<order>, starting from state (all ones by default). Bit 0 is sent first."""
    if order not in TAPS:
        raise ValueError(f"PRBS{order} is not supported; use one of {sorted(TAPS)}")
    mask = (1 << order) - 1
    state = mask if state is None else state
    if not 0 < state <= mask:
        raise ValueError(f"a PRBS{order} start state is 1 to {mask:#x}, not {state:#x}")
    first, second = TAPS[order]
    bits = np.empty(count, dtype=np.uint8)
    for index in range(count):
        new = ((state >> (first - 1)) ^ (state >> (second - 1))) & 1
        state = ((state << 1) | new) & mask
        bits[index] = new
    return bits
