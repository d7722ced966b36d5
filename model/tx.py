import argparse

from model import prbs
from model.constants import UI

SWING = 0.8  # V peak to peak differential, launched into a matched 100 ohm load
EDGE = 15e-12  # 20-80 %
RAMP = EDGE / 0.6  # 0-100 % of a linear edge
NAMES = ("vtxp", "vtxn")
NODES = ("txp", "txn")


def start_state(name, order):
    """The PRBS start state called name in model.prbs, checked against the order."""
    states = {key: value for key, value in vars(prbs).items() if key.isupper() and isinstance(value, int)}
    if name not in states:
        raise ValueError(f"no PRBS start state {name!r}; model.prbs names {', '.join(sorted(states))}")
    if order not in prbs.TAPS:
        raise ValueError(f"PRBS{order} is not supported; use one of {sorted(prbs.TAPS)}")
    if states[name] >> order:
        raise ValueError(f"start state {name} ({states[name]:#x}) does not fit PRBS{order}")
    return states[name]


def pattern(count, order=7, start="ALL_ONES_7"):
    """count bits of PRBS<order> from the named start state. Bit 0 is sent first."""
    return prbs.sequence(order, count, start_state(start, order))


def corners(levels, delay, ui=UI, ramp=RAMP):
    """(time, level) corners of a waveform that rests at 0 and then holds levels[k] from delay + k*ui to the next bit.

    Every change of level is a linear ramp centred on the bit boundary.
    """
    if delay < ramp / 2:
        raise ValueError(f"the start delay must be at least half an edge, {ramp / 2 * 1e12:.1f} ps")
    points = [(0.0, 0)]
    for index, level in enumerate(levels):
        previous = levels[index - 1] if index else 0
        if level != previous:
            boundary = delay + index * ui
            points += [(boundary - ramp / 2, previous), (boundary + ramp / 2, level)]
    return points


def source_lines(levels, delay, ui=UI, names=NAMES, nodes=NODES, reference="0", swing=SWING, common=0.0):
    """The two PWL sources for signed levels (+1 and -1 for bits, 0 for the common level).

    Each side is an open-circuit source behind the 50 ohm of the transmitter, so it swings swing/2 either way.
    The sources rest at the common level until the first bit, so that the operating point charges the line's
    coupling capacitors to it and a balanced pattern carries no offset.
    """
    lines = []
    for name, node, sign in zip(names, nodes, (1, -1)):
        pairs = [f"{time * 1e12:.3f}p {common + sign * level * swing / 2:.6g}" for time, level in corners(levels, delay, ui)]
        rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
        lines.append(f"{name} {node} {reference} pwl(" + "\n+ ".join(rows) + ")")
    return lines


def pwl_lines(bits, delay, ui=UI, **options):
    """The two PWL source lines that send bits (bit 0 first) from delay on, 800 mVppd with 15 ps edges."""
    return source_lines([1 if bit else -1 for bit in bits], delay, ui, **options)


def main():
    parser = argparse.ArgumentParser(description="Print the bench transmitter's PWL sources for a PRBS pattern.")
    parser.add_argument("--bits", type=int, default=200)
    parser.add_argument("--order", type=int, default=7)
    parser.add_argument("--start", default="ALL_ONES_7")
    parser.add_argument("--delay", type=float, default=100e-12, help="start of bit 0 in seconds")
    args = parser.parse_args()
    print("\n".join(pwl_lines(pattern(args.bits, args.order, args.start), args.delay)))


if __name__ == "__main__":
    main()
