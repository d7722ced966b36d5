"""Fixed-seed threshold mismatch: each device's delvtrand is drawn from the seed's name and its instance path."""

import hashlib
import re
from dataclasses import dataclass, field

import numpy as np

SIGMA = 12e-3           # V, threshold shift a device
LANE_SEED = "heron"     # the lane's named seed
SLICER_SEEDS = ("alder", "birch", "cedar", "dogwood", "elm", "fir", "ginkgo", "hazel", "ivy", "juniper",
                "larch", "maple", "oak", "pine", "quince", "rowan", "spruce", "teak", "willow", "yew")


class NetlistError(ValueError):
    pass


def draw(seed, path, sigma=SIGMA):
    """Threshold shift of the device at this instance path (lower case, dots between levels)."""
    digest = hashlib.sha256(f"{seed}:{path.lower()}".encode()).digest()
    generator = np.random.default_rng(int.from_bytes(digest[:8], "little"))
    return float(sigma * generator.standard_normal())


# NETLIST READING

@dataclass
class Subcircuit:
    name: str
    header: str                  # the .subckt line
    body: list = field(default_factory=list)


def logical_lines(text):
    """Lines with continuations joined and comments removed (whole-line * and inline $ or ;)."""
    lines = []
    for raw in text.split("\n"):
        line = re.split(r"\s[$;]", " " + raw, maxsplit=1)[0][1:].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"a continuation line opens the text: {raw[:60]!r}")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """{lower-case name: Subcircuit} of every .subckt in the text. Nested definitions are not used here."""
    found, current = {}, None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {current.name} holds a nested .subckt")
            current = Subcircuit(line.split()[1].lower(), line)
        elif word == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found.setdefault(current.name, current)    # ngspice keeps the first definition
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise NetlistError(f"subcircuit {current.name} has no .ends")
    return found


def instance_target(line):
    """(index of the subcircuit name among the words, name) of an X line."""
    words = line.split()
    plain = [index for index, word in enumerate(words) if "=" not in word]
    if len(plain) < 2:
        raise NetlistError(f"instance line without a subcircuit: {line[:60]!r}")
    return plain[-1], words[plain[-1]].lower()


# SEEDING

class Seeded:
    """Copies of each subcircuit under each instance path, with every N device shifted.

    Node paths stay as in the plain netlist (xlane.xdp0.op), so probes and saves are unchanged.
    """

    def __init__(self, text, seed, sigma=SIGMA):
        self.definitions = subcircuits(text)
        self.seed, self.sigma = seed, sigma
        self.copies = {}          # path -> copy name
        self.written = []         # subcircuit texts in order
        self.shifts = {}          # device path -> delvtrand

    def instance(self, line, path=None):
        """The X line with its subcircuit replaced by the seeded copy for path (default: the instance's own name)."""
        words = line.split()
        index, target = instance_target(line)
        path = (path or words[0]).lower()
        words[index] = self._copy(target, path)
        return " ".join(words)

    def _copy(self, name, path):
        if path in self.copies:
            raise NetlistError(f"instance path {path} is used twice")
        if name not in self.definitions:
            raise NetlistError(f"subcircuit {name} is not defined")
        definition = self.definitions[name]
        copy = f"{name}__m{len(self.copies)}"
        self.copies[path] = copy
        header = definition.header.split()
        header[1] = copy
        body = []
        for line in definition.body:
            first = line[0].lower()
            if first == "x":
                body.append(self.instance(line, f"{path}.{line.split()[0].lower()}"))
            elif first == "n":
                device = f"{path}.{line.split()[0].lower()}"
                if re.search(r"(?i)\bdelvtrand\s*=", line):
                    raise NetlistError(f"{device} already carries delvtrand")
                shift = draw(self.seed, device, self.sigma)
                self.shifts[device] = shift
                body.append(f"{line} delvtrand={shift:.6g}")
            else:
                body.append(line)
        self.written.append("\n".join([f"* {path}", " ".join(header), *body, f".ends {copy}"]))
        return copy

    def text(self):
        return "\n\n".join(self.written) + "\n"


def seed_instances(text, lines, seed, sigma=SIGMA):
    """Seeded subcircuit copies and the rewritten instance lines.

    text holds the subcircuit definitions (the cell netlist and any level above it), lines the
    top-level X lines to seed, each named exactly as in the lane (xlane, or xlane.xdp0 given
    through paths) so that a block bench and the whole lane shift every device alike.
    Returns (definitions text, instance lines, {device path: shift}).
    """
    seeded = Seeded(text, seed, sigma)
    rewritten = [seeded.instance(line, path) for line, path in lines]
    return seeded.text(), rewritten, seeded.shifts
