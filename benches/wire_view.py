import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import corners, mismatch  # noqa: E402

LANE = ROOT / "circuits" / "rx_lane.sp"
DFE_INSTANCES = ("xdp0", "xdn0", "xdp1", "xdn1", "xsel")
ESTIMATE = 0.15e-15                                  # F, a net outside the DFE slicer block
DOUBLED = 2 * ESTIMATE                               # F, a net inside it
TOLERANCE = 1e-18                                    # F, far below any slip of a whole wire capacitor
GROUND = ("0", "gnd")
SUPPLIES = ("vdd", "vss")
GLOBALS = {"cscale": 1.0, "rscale": 1.0}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15, "a": 1e-18}


class WireError(ValueError):
    pass


# EXPRESSIONS

TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|mil|[tgkmunpfa])?(?![a-z0-9_.]))"
                   r"|(?P<name>[a-z_][a-z0-9_]*)|(?P<operator>[-+*/()]))", re.I)


def number(text):
    match = re.fullmatch(r"((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", text, re.I)
    if not match:
        raise WireError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def tokens(text):
    found, position = [], 0
    while position < len(text.rstrip()):
        match = TOKEN.match(text, position)
        if not match:
            raise WireError(f"cannot read {text!r} at {text[position:position + 10]!r}")
        found.append((match.lastgroup, match[match.lastgroup].lower()))
        position = match.end()
    return found


def evaluate(text, scope):
    """Value of a parameter expression ({...}, '...' or bare) with +, -, *, /, brackets and named parameters."""
    body = text.strip()
    if len(body) >= 2 and (body[0], body[-1]) in (("{", "}"), ("'", "'")):
        body = body[1:-1]
    items = tokens(body)
    if not items:
        raise WireError(f"empty expression {text!r}")
    position = 0

    def peek():
        return items[position] if position < len(items) else (None, None)

    def take():
        nonlocal position
        position += 1
        return items[position - 1]

    def atom():
        kind, value = take() if position < len(items) else (None, None)
        if kind == "number":
            return number(value)
        if kind == "name":
            if peek() == ("operator", "("):
                raise WireError(f"function {value} in {text!r} is not read here")
            if value not in scope:
                raise WireError(f"parameter {value} in {text!r} has no value here")
            return scope[value]
        if (kind, value) == ("operator", "("):
            result = sum_of()
            if peek() != ("operator", ")"):
                raise WireError(f"unclosed bracket in {text!r}")
            take()
            return result
        if (kind, value) in (("operator", "-"), ("operator", "+")):
            operand = atom()
            return -operand if value == "-" else operand
        raise WireError(f"cannot read {text!r}")

    def product():
        result = atom()
        while peek() in (("operator", "*"), ("operator", "/")):
            operator = take()[1]
            operand = atom()
            result = result * operand if operator == "*" else result / operand
        return result

    def sum_of():
        result = product()
        while peek() in (("operator", "+"), ("operator", "-")):
            operator = take()[1]
            operand = product()
            result = result + operand if operator == "+" else result - operand
        return result

    value = sum_of()
    if position != len(items):
        raise WireError(f"cannot read {text!r} past {items[position][1]!r}")
    return value


# LINES

def split(line):
    """Words of a netlist line, with name=value pairs closed up and braced or quoted expressions kept whole."""
    line = re.sub(r"\s*=\s*", "=", line.strip())
    words, current, depth, quoted = [], "", 0, False
    for character in line:
        if character == "'" and depth == 0:
            quoted = not quoted
        elif character == "{" and not quoted:
            depth += 1
        elif character == "}" and not quoted:
            depth -= 1
            if depth < 0:
                raise WireError(f"unbalanced braces in {line[:80]!r}")
        if character.isspace() and depth == 0 and not quoted:
            if current:
                words.append(current)
            current = ""
        else:
            current += character
    if depth or quoted:
        raise WireError(f"unbalanced braces or quotes in {line[:80]!r}")
    if current:
        words.append(current)
    return words


def ordered(words, line):
    """(plain words, {name: text}) of a line whose name=value words all come after its plain words."""
    plain = [word for word in words if "=" not in word]
    if words[:len(plain)] != plain:
        raise WireError(f"a net or port follows a parameter in {line[:80]!r}")
    return plain, assignments(words[len(plain):], line)


def assignments(words, line):
    """{name: text} of name=value words; any other word among them is an error."""
    found = {}
    for word in words:
        name, equals, value = word.partition("=")
        if not equals or not re.fullmatch(r"[a-z_][a-z0-9_]*", name, re.I) or not value:
            raise WireError(f"{word!r} is not a parameter in {line[:80]!r}")
        found[name.lower()] = value
    return found


def definitions(*texts):
    """{name: Subcircuit} of the texts, which may hold nothing but subcircuits and comments."""
    for text in texts:
        inside = False
        for line in mismatch.logical_lines(text):
            word = line.split()[0].lower()
            if word == ".subckt":
                inside = True
            elif word == ".ends":
                inside = False
            elif not inside and word != ".end":
                raise WireError(f"line outside any subcircuit: {line[:80]!r}")
    try:
        return mismatch.subcircuits("\n".join(texts))
    except mismatch.NetlistError as error:
        raise WireError(str(error)) from None


# FLATTENING

class Lane:
    """Every element of rx_lane flattened to devices, with its parameters resolved per instance.

    Nets of rx_lane keep their names (dp0), nets inside an instance take its path (xsel.xhold_even.stack_p).
    """

    def __init__(self, subcircuits, parameters=None, top="rx_lane"):
        self.subcircuits = subcircuits
        self.top = top
        self.capacitors = []      # (path, nodes, farads, wire)
        self.nets = set()
        self.owners = {}          # net: the subcircuit whose local net it is
        self.devices = 0
        if top not in subcircuits:
            raise WireError(f"no .subckt {top}")
        self.ports, _ = self.header(subcircuits[top])
        self.joined = {}          # net of the top level: the top-level instances on it
        self.expand(top, "", {port: port for port in self.ports}, parameters or {})

    @staticmethod
    def header(subcircuit):
        words = [word for word in split(subcircuit.header)[2:] if word.lower() != "params:"]
        ports, defaults = ordered(words, subcircuit.header)
        return [port.lower() for port in ports], defaults

    def expand(self, name, path, connections, given):
        subcircuit = self.subcircuits[name]
        ports, defaults = self.header(subcircuit)
        unknown = sorted(set(given) - set(defaults))
        if unknown:
            raise WireError(f"{path or name}: {name} takes no parameter {', '.join(unknown)}")
        scope = dict(GLOBALS)
        for key, text in defaults.items():
            scope[key] = given[key] if key in given else evaluate(text, scope)

        def node(net):
            net = net.lower()
            if net in GROUND:
                return "0"
            if net in connections:
                return connections[net]
            local = f"{path}.{net}" if path else net
            self.owners[local] = name
            return local

        for line in subcircuit.body:
            words = split(line)
            element, kind = words[0].lower(), words[0][0].lower()
            where = f"{path}.{element}" if path else element
            if element == ".param":
                scope |= {key: evaluate(text, scope) for key, text in assignments(words[1:], line).items()}
            elif kind == "x":
                plain, parameters = ordered(words, line)
                if len(plain) < 3:
                    raise WireError(f"cannot read instance {line[:80]!r}")
                target = plain[-1].lower()
                if target not in self.subcircuits:
                    raise WireError(f"{where}: subcircuit {target} is not defined")
                inner, _ = self.header(self.subcircuits[target])
                nets = [node(net) for net in plain[1:-1]]
                if len(nets) != len(inner):
                    raise WireError(f"{where}: {len(nets)} nets on the {len(inner)} ports of {target}")
                values = {key: evaluate(text, scope) for key, text in parameters.items()}
                self.nets.update(nets)
                if not path:
                    for net in nets:
                        self.joined.setdefault(net, set()).add(element)
                self.expand(target, where, dict(zip(inner, nets)), values)
            elif kind in "nm":
                plain, parameters = ordered(words, line)
                if len(plain) != 6:
                    raise WireError(f"cannot read device {line[:80]!r}")
                for text in parameters.values():
                    evaluate(text, scope)
                self.nets.update(node(net) for net in plain[1:5])
                self.devices += 1
            elif kind in "rc":
                if len(words) != 4:
                    raise WireError(f"cannot read {line[:80]!r}")
                nodes = (node(words[1]), node(words[2]))
                value = evaluate(words[3], scope)
                self.nets.update(nodes)
                if kind == "c":
                    wire = element.startswith("cw_" if name == self.top else "cw")
                    self.capacitors.append((where, nodes, value, wire))
            else:
                raise WireError(f"{where}: element {words[0]} is not read here")


# CLASSIFICATION
# A net counts when it is inside the lane. Ports of rx_lane (register bits, outputs, pads, reset, the
# bench clocks, vdd and vss) and ground do not count: their load is the bench's or a supply's. A net
# is in the DFE slicer block when it lies inside one of its five instances, or when it is a net of
# rx_lane that joins those instances alone (dp0 to dn1b). A net that joins a block instance to any
# other instance (sump_e, clk_d, mon, d_even) is outside the block and keeps the estimate.

def classify(lane):
    """{net: "dfe" or "other"} of every net that counts."""
    classes = {}
    for net in lane.nets:
        if net == "0" or net in lane.ports:
            continue
        if "." in net:
            inside = net.split(".")[0] in DFE_INSTANCES
        else:
            joined = lane.joined.get(net, set())
            inside = bool(joined) and joined <= set(DFE_INSTANCES)
        classes[net] = "dfe" if inside else "other"
    return classes


def wire_loads(lane, classes):
    """{net: farads} of the wire capacitors on every net that counts. A wire capacitor goes to a supply or ground."""
    loads = dict.fromkeys(classes, 0.0)
    rails = set(GROUND) | {port for port in lane.ports if port in SUPPLIES}
    for path, nodes, value, wire in lane.capacitors:
        if not wire:
            continue
        counted = [net for net in nodes if net in classes]
        if len(counted) == 2:
            raise WireError(f"wire capacitor {path} joins two nets, {nodes[0]} and {nodes[1]}")
        if counted:
            other = nodes[1] if nodes[0] == counted[0] else nodes[0]
            if other not in rails:
                raise WireError(f"wire capacitor {path} goes from {counted[0]} to {other}, not to a supply")
            loads[counted[0]] += value
    return loads


def figures(lane):
    classes = classify(lane)
    loads = wire_loads(lane, classes)
    dfe = [net for net, kind in classes.items() if kind == "dfe"]
    other = [net for net, kind in classes.items() if kind == "other"]
    return {
        "dfe_nets": len(dfe),
        "dfe_nets_off_view": sum(abs(loads[net] - DOUBLED) > TOLERANCE for net in dfe),
        "other_nets": len(other),
        "other_nets_off_estimate": sum(abs(loads[net] - ESTIMATE) > TOLERANCE for net in other),
        "nets_without_wire": sum(loads[net] == 0.0 for net in classes),
    }, classes, loads


def report(lane, classes, loads):
    """One line a net: its subcircuit, class, wire load in fF and what is wrong with it."""
    lines = []
    for net in sorted(classes, key=lambda net: (classes[net], net)):
        target = DOUBLED if classes[net] == "dfe" else ESTIMATE
        load = loads[net]
        remark = "no wire" if load == 0.0 else ("off" if abs(load - target) > TOLERANCE else "")
        lines.append(f"{net} {lane.owners.get(net, '')} {classes[net]} {load * 1e15:.4g} {remark}".rstrip())
    return "\n".join(lines) + "\n"


def main():
    if "SIGNOFF_NETLIST" in os.environ:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        from model import blocks

        folder = ROOT / "build" / "wire_view"
        netlist = blocks.cells_netlist(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # The lane is read as the lane bench instantiates it, with the view's dfe_wire. Under
    # RX_WIRE_VIEW=1x every net of the block is then off the view, because the rows hold the doubled one.
    view = corners.dfe_wire()
    lane = Lane(definitions(netlist.read_text(), LANE.read_text()), {"dfe_wire": number(view)})
    values, classes, loads = figures(lane)
    (folder / "wire_loads.txt").write_text(report(lane, classes, loads))

    print(f"dfe_wire_ff = {number(view) * 1e15:.4g}")
    print(f"devices = {lane.devices}")
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WireError, OSError) as error:
        print(f"wire_view: {error}", file=sys.stderr)
        sys.exit(1)
