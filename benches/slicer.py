"""Slicer offsets behind the seeded front end, trimmed as the offset calibration trims them."""

import argparse
import itertools
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import corners, mismatch, raw  # noqa: E402

CELLS = ["rx_term", "rx_bias", "rx_ctle", "rx_gain", "rx_summer", "rx_slicer"]

# HALF LANE
# dp0, dn0 and the monitor on the even summer, and e0 on the edge replica, which is wired as in
# rx_lane with its tap off and its own calibration inputs low. Each slicer's kickback on its
# summer output moves its neighbours' thresholds by about 2 mV with its decision. dn0's
# decision follows cal_sign only while dp0 and the monitor are searched. In its own search it
# follows its probe, and in mission it decides near its threshold, so it sits in every deck
# beside them.
SLICERS = ("dp0", "dn0", "e0", "mon")
SUMMER_OF = {"dp0": "e", "dn0": "e", "e0": "x", "mon": "e"}
SUMMERS = ("e", "x")
# The replica shares only the gain stage with the even summer, and on the lane e0 decides half
# a UI away from the data slicers. It is simulated only in the decks where e0 is searched or
# measured. In the other decks its inputs are a load on the gain stage, as the odd summer's are
# in every deck.
SUMMER_INPUT = 1.5                  # fF a side
# rx_offset_cal searches dp0, e0 and the monitor together, then dn0 with the others at their trims.
PASSES = {"upper": ("dp0", "e0", "mon"), "lower": ("dn0",)}
# The data slicers belong to the DFE slicer block, whose wire loads the layout stage doubles.
DFE_BLOCK = ("dp0", "dn0", "dp1", "dn1")
# rx_offset_cal searches the front end against dp0 and then dp1 and keeps the mean. This
# bench carries the even half only, so it takes dp0's search alone.
FRONT_SLICER = "dp0"
H2_FULL = 15
CTLE_CODE = 7                       # the code moves only boost capacitance, which carries no dc
H1_LARGEST_MV = 64
BIT_RESISTOR = "10k"

# TIMING
# The clock is low at the operating point and rises through vdd/2 at the slicers at 5 ps and
# every 125 ps after. The first decision is a lead-in, because one straight from the fully
# precharged operating point reads up to 3 codes away from steady clocking, and so does a
# decision held in the operating point with the clock high. The counted decisions follow from
# 130 ps. Each is read 115 ps after its edge, where rx_dfe_select's hold latch shuts: at ss a
# decision close to its threshold can still be moving q 100 ps after the edge. In mission d2
# toggles at every mid-period, so the lead-in sees d2 low and the counted pair sees d2 high,
# then low.
PERIOD = 125e-12
FIRST_EDGE = 130e-12
SAMPLE_DELAY = 115e-12
# A run stops once its last decisions can no longer change. While the clock is high that needs
# every StrongARM regenerated, op and on apart by most of the supply, and its q near the rail
# that side drives: a regenerated latch keeps its state whatever its input does. 80 ps after
# the edge the clock is low and the SR latch holds q, so q near a rail is enough. A run that
# meets neither goes on to 115 ps.
RESOLVED_DELAYS = (30e-12, 35e-12, 40e-12, 45e-12)
HELD_DELAY = 80e-12
SPLIT = 0.8                         # of vdd, between op and on
RAIL = 0.1                          # of vdd, from q to its rail
COUNTED = {"cal": 1, "mission": 2}
# The largest step alone sets the accuracy here, because a truncation-error tolerance of 1
# instead of 7 left every time point where it was. At ff a step of 1.5 or 2 ps decided a
# slicer 3 codes from its threshold on the wrong side, and 2 ps moved tt trims by up to 3 codes.
MAX_STEP = "1p"
# Newton fails from zero, and gmin stepping takes 500 iterations there. Source stepping alone
# takes about 80. The trapezoidal rule stays undamped: xmu 0.3 stopped the time step
# collapsing at the CTLE outputs at a 2 ps step, but at 1 ps it moved decisions within a code
# of a threshold at ff, and the undamped rule no longer collapses there.
FAST_OPTIONS = ".options noopiter gminsteps=0"
# A run whose register setting an earlier run of the seed started from begins Newton at that
# solution, with every slicer's threshold DAC nodes set for its own code, and takes about ten
# iterations. From a solution with stale DAC nodes Newton failed and went on to source stepping.
NODESET_OPTIONS = ".options gminsteps=0"

# MEASUREMENT WINDOWS
# The mission search spans four times the specification's 8 mV either way, so a residual
# beyond the limit is read, and one that ends at an edge of its window counts as a hit.
RESIDUAL_WINDOW = 32e-3             # half width around each state's centre
RESIDUAL_STEPS = 7                  # to 0.5 mV
NOMINAL = "nominal"                 # the same blocks without mismatch, for the DAC step
STEP_CODE = 31
# The input-referred step sits up to 10 % off the DAC nodes' own step, because it follows the
# summer's common mode against the DAC's, so the window spans 1 mV a code either way.
STEP_WINDOW = 32e-3
STEP_STEPS = 8                      # to 0.25 mV


# The seeds of one step run side by side, each ngspice run on one thread. This shortens the
# bench's wall time and leaves its CPU time as it is.
SEED_JOBS = 4


class SlicerError(RuntimeError):
    pass


class NumericalTrouble(SlicerError):
    pass


# OFFSET CALIBRATION RULE
# As rx_offset_cal does it. A crossing is the first code at which at most a share of the
# counted decisions are ones, found in seven halvings between CODE_LOW and CODE_HIGH + 1,
# which stands for no crossing in range. A trim takes the 75 % and the 25 % crossing at
# cal_sign 0 and 1, and is their mean rounded down: each crossing lies about half a code
# above the threshold, so that is the mean threshold rounded to the nearest code.
CODE_LOW, CODE_HIGH = -63, 63
SHARES = (0.75, 0.25)
SEARCH_STEPS = 7
# The logic counts many decisions at each code, because line signal and noise reach the
# slicer. The simulation has neither, so one decision after the lead-in tells the slicer's
# side, and both crossings fall on the first code of zeros unless the slicer dithers.
COUNTED_DECISIONS = COUNTED["cal"]


def crossing(share):
    """Generator: yields probe codes, takes the share of ones at each, returns the first code
    with at most that share, or CODE_HIGH + 1 when none has it."""
    low, high = CODE_LOW, CODE_HIGH + 1
    for _ in range(SEARCH_STEPS):
        probe = (low + high) >> 1
        if checked_fraction((yield probe)) <= share:
            high = probe
        else:
            low = probe + 1
    return low


def crossings():
    """Generator over one calibration sign: the 75 % and then the 25 % crossing, each code
    simulated once. Returns both crossings."""
    seen, found = {}, []
    for share in SHARES:
        search = crossing(share)
        try:
            probe = next(search)
            while True:
                if probe not in seen:
                    seen[probe] = yield probe
                probe = search.send(seen[probe])
        except StopIteration as done:
            found.append(done.value)
    return tuple(found)


def trim_code(found):
    """Trim from crossings of both signs: their mean rounded down, within the code range."""
    if not found or len(found) % 4:
        raise SlicerError(f"a trim needs both crossings at both signs, not {found!r}")
    if any(not isinstance(code, (int, np.integer)) or not CODE_LOW <= code <= CODE_HIGH + 1 for code in found):
        raise SlicerError(f"crossings must be codes from {CODE_LOW} to {CODE_HIGH + 1}, not {found!r}")
    return max(CODE_LOW, min(CODE_HIGH, int(sum(found)) // len(found)))


def out_of_reach(found):
    """True when a 75 % crossing sits at the lowest code or a 25 % crossing beyond the highest,
    where rx_offset_cal sets the slicer's flag."""
    return any(code == (CODE_LOW if index % 2 == 0 else CODE_HIGH + 1) for index, code in enumerate(found))


def checked_fraction(value):
    if value is None or not 0.0 <= value <= 1.0:
        raise SlicerError(f"a share of ones must lie in 0 .. 1, not {value!r}")
    return value


# MEASUREMENT SEARCH
# The mission residual is read on a bench source at the slicer input, with the same
# 25 % and 75 % points, so a slicer that alternates near its threshold is read at the
# middle of its band.

def level_bounds(centre, half_width, steps):
    """Generator over a continuous level where the ones rise with it: returns (75 % point, 25 % point)."""
    fractions = {}
    high = [centre - half_width, centre + half_width]
    low = [centre - half_width, centre + half_width]
    for _ in range(steps):
        for bracket, share in zip((high, low), SHARES):
            middle = (bracket[0] + bracket[1]) / 2
            if middle not in fractions:
                fractions[middle] = checked_fraction((yield middle))
            bracket[1 if fractions[middle] > share else 0] = middle
    return (high[0] + high[1]) / 2, (low[0] + low[1]) / 2


def run_searches(searches, evaluate):
    """Advance every search generator together; evaluate maps {key: value} to {key: fraction}."""
    pending, results = {}, {}
    for key, search in searches.items():
        pending[key] = next(search)
    while pending:
        fractions = evaluate(pending)
        following = {}
        for key, value in pending.items():
            try:
                following[key] = searches[key].send(fractions[key])
            except StopIteration as done:
                results[key] = done.value
        pending = following
    return results


# STATISTICS

def spread(values):
    """Root mean square about zero, so a systematic part eats range like a random one."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SlicerError(f"a spread needs two or more finite values, not {values!r}")
    return float(np.sqrt(np.mean(values ** 2)))


def worst_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SlicerError(f"a worst case needs finite values, not {values!r}")
    return float(np.max(np.abs(values)))


def sign_magnitude(code):
    """Bits t6 .. t0 of a signed code: t6 is the sign, t5 .. t0 the magnitude."""
    if not CODE_LOW <= code <= CODE_HIGH:
        raise SlicerError(f"code {code} is beyond the 7-bit sign-magnitude range")
    magnitude = abs(code)
    return [int(code < 0)] + [(magnitude >> bit) & 1 for bit in range(5, -1, -1)]


# NETLIST

def ports(text, cell):
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", text)
    if not match:
        raise SlicerError(f"the netlist has no .subckt {cell}")
    return [word for word in match[1].replace("\n+", " ").split() if "=" not in word]


def output_load(slicer):
    """Capacitance on q and qb: 0.35 fF of rx_dfe_select's mux (the demux's input latches for e0) and
    the net's wire, at the view's load for a data slicer, whose outputs are nets of the DFE slicer block."""
    return "(0.35f+dfe_wire)" if slicer in DFE_BLOCK else "0.5f"


def cells_netlist(folder):
    """The bench's cells in one netlist file in folder, as sign-off writes them."""
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
    return path


# THRESHOLD DAC NODES
# Where a slicer's code puts its DAC nodes at the operating point, with every bit leg and end
# resistor of upper and lower driven from a rail and the drivers' own resistance left out. A
# netlist that this does not read takes source stepping for every operating point.

def spice_number(text, parameters=None):
    """A value, or a product of values and parameters in braces; rscale and cscale count as 1, since
    they scale every resistor or capacitor of the DAC alike."""
    parameters = {"rscale": 1.0, "cscale": 1.0, **(parameters or {})}
    text = text.strip().lower()
    factors = text[1:-1].split("*") if text.startswith("{") and text.endswith("}") else [text]
    value = 1.0
    scale = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}
    for factor in factors:
        match = re.fullmatch(r"([-+\d.e]+)(meg|[fpnumk]?)[a-z]*", factor.strip())
        if match:
            value *= float(match[1]) * scale[match[2]]
        elif factor.strip() in parameters:
            value *= parameters[factor.strip()]
        else:
            raise ValueError(f"not a value: {text!r}")
    return value


def cell_parameters(header, overrides=()):
    """{name: value} of a .subckt line's defaults, with key=value words of an instance line over them."""
    found = {}
    for word in [*header.split(), *overrides]:
        if "=" in word:
            name, value = word.lower().split("=", 1)
            try:
                found[name] = spice_number(value, found)
            except ValueError:
                continue
    return found


def threshold_dac(text, overrides=()):
    """{bit: leg resistance} and {(node, rail): end resistance} of rx_slicer with an instance's
    parameters, or None."""
    cell = mismatch.subcircuits(text).get("rx_slicer")
    if cell is None:
        return None
    parameters = cell_parameters(cell.header, overrides)
    legs, ends = {}, {}
    try:
        for line in cell.body:
            words = line.lower().split()
            if re.fullmatch(r"xbit\d", words[0]) and words[1:4] == [f"t{words[0][-1]}", "upper", "lower"]:
                legs[int(words[0][-1])] = spice_number(next(word[2:] for word in words if word.startswith("r=")),
                                                       parameters)
            elif words[0].startswith("r") and words[1] in ("upper", "lower") and words[2] in ("vdd", "vss"):
                ends[(words[1], words[2])] = spice_number(words[3], parameters)
    except (ValueError, StopIteration):
        return None
    return {"legs": legs, "ends": ends} if sorted(legs) == list(range(6)) and len(ends) == 4 else None


def lane_parameters(slicer):
    """The key=value words of a slicer's instance line in rx_lane, its wire load aside."""
    definition = mismatch.subcircuits((ROOT / "circuits" / "rx_lane.sp").read_text()).get("rx_lane")
    if definition is None:
        raise SlicerError("circuits/rx_lane.sp has no .subckt rx_lane")
    for line in definition.body:
        words = line.split()
        if words[0].lower() == f"x{slicer}":
            return [word for word in words if "=" in word and not word.lower().startswith("cw=")]
    raise SlicerError(f"rx_lane has no instance x{slicer}")


def dac_nodes(dac, slicer, code, vdd):
    """Node voltages of a slicer's threshold DAC and register lines at a code."""
    bits = sign_magnitude(code)
    sign, magnitude = bits[0], {bit: value for bit, value in zip(range(5, -1, -1), bits[1:])}
    levels = {}
    for node, driven in (("upper", lambda bit: magnitude[bit]), ("lower", lambda bit: 1 - magnitude[bit])):
        legs = [(1 / dac["legs"][bit], vdd * driven(bit)) for bit in range(6)]
        ends = [(1 / dac["ends"][(node, rail)], vdd if rail == "vdd" else 0.0) for rail in ("vdd", "vss")]
        levels[node] = sum(g * v for g, v in legs + ends) / sum(g for g, _ in legs + ends)
    found = {f"x{slicer}.upper": levels["upper"], f"x{slicer}.lower": levels["lower"],
             f"x{slicer}.auxn": levels["lower" if sign else "upper"], f"x{slicer}.auxp": levels["upper" if sign else "lower"],
             f"x{slicer}.sign": vdd * sign, f"x{slicer}.signb": vdd * (1 - sign)}
    for bit in range(6):
        found[f"x{slicer}.xbit{bit}.tc"] = vdd * magnitude[bit]
        found[f"x{slicer}.xbit{bit}.tb"] = vdd * (1 - magnitude[bit])
    found.update({f"{slicer}_t{bit}": vdd * value for bit, value in zip(range(6, -1, -1), bits)})
    return found


def instance(name, cell, cell_ports, nets):
    missing = [port for port in cell_ports if port not in nets]
    if missing:
        raise SlicerError(f"{cell} has ports {missing} that the bench does not drive")
    return f"{name} " + " ".join(nets[port] for port in cell_ports) + f" {cell}"


class Bench:
    """Decks of one seed each: the front end, the even summer, the edge replica and their four slicers,
    every device seeded."""

    def __init__(self, netlist_path, seeds, folder, vdd):
        # runs work in folders of their own, so every path they include must be absolute
        self.netlist_path = Path(netlist_path).resolve()
        self.text = self.netlist_path.read_text()
        self.seeds = list(seeds)
        self.folder = Path(folder).resolve()
        self.vdd = vdd
        self.gain_trim = [f"t{bit}" for bit in range(6, -1, -1)]
        self.has_gain_trim = all(port in ports(self.text, "rx_gain") for port in self.gain_trim)
        if "cal_sign" not in ports(self.text, "rx_summer"):
            raise SlicerError("rx_summer has no cal_sign port")
        self.parameters = {slicer: lane_parameters(slicer) for slicer in SLICERS}
        self.dac = {slicer: threshold_dac(self.text, self.parameters[slicer]) for slicer in SLICERS}
        self.plain_dac = threshold_dac(self.text)
        self.instances = {seed: self._seed(seed) for seed in self.seeds}
        self.instances[NOMINAL] = self._seed(NOMINAL, sigma=0.0)

    def step_ratio(self, slicer):
        """A slicer's DAC step over that of rx_slicer's own, from the resistors; 1 where either is unread."""
        dac = self.dac.get(slicer)
        if not dac or not self.plain_dac:
            return 1.0
        moves = [dac_nodes(table, slicer, 63, self.vdd)[f"x{slicer}.upper"]
                 - dac_nodes(table, slicer, 0, self.vdd)[f"x{slicer}.upper"] for table in (dac, self.plain_dac)]
        return moves[0] / moves[1]

    def _seed(self, seed, sigma=mismatch.SIGMA):
        """Writes the seeded copies of one seed and returns its instance lines."""
        cell_ports = {cell: ports(self.text, cell) for cell in CELLS}
        pending = [(" ".join([instance(name, cell, cell_ports[cell], nets),
                              *(["cw={dfe_wire}"] if name[1:] in DFE_BLOCK else []),
                              *self.parameters.get(name[1:], [])]), path)
                   for name, cell, path, nets in self._blocks()]
        text, lines, _ = mismatch.seed_instances(self.text, pending, seed, sigma)
        path = self.folder / f"seeded_{seed}.spice"
        path.write_text(text)
        return [f'.include "{path}"', *lines]

    def _blocks(self):
        common = {"vbn": "vbn", "vdd": "vdd", "vss": "0"}
        blocks = [
            ("xbias", "rx_bias", "xlane.xbias", {**common, "vcm": "vcm"}),
            ("xterm", "rx_term", "xlane.xterm", {"padp": "padp", "padn": "padn", "vcm": "vcm", "vss": "0"}),
            ("xctle", "rx_ctle", "xlane.xctle",
             {**common, "inp": "padp", "inn": "padn", "outp": "ctlep", "outn": "ctlen",
              "code2": "ctle2", "code1": "ctle1", "code0": "ctle0", "cal_en": "cal_en"}),
            ("xgain", "rx_gain", "xlane.xgain",
             {**common, "inp": "ctlep", "inn": "ctlen", "outp": "gainp", "outn": "gainn",
              **{port: f"fe_{port}" for port in self.gain_trim}}),
        ]
        taps = {"e": {"d2": "d2", "d2b": "d2b", **{f"h2c{bit}": f"h2c{bit}" for bit in range(4)},
                      "cal_en": "cal_en", "cal_sign": "cal_sign"},
                "x": {"d2": "0", "d2b": "vdd", **{f"h2c{bit}": "0" for bit in range(4)}, "cal_en": "0", "cal_sign": "0"}}
        for summer in SUMMERS:
            blocks.append((f"xsum_{summer}", "rx_summer", f"xlane.xsum_{summer}",
                           {**common, "inp": "gainp", "inn": "gainn", **taps[summer],
                            "outp": f"sump_{summer}", "outn": f"sumn_{summer}"}))
        for slicer in SLICERS:
            blocks.append((f"x{slicer}", "rx_slicer", f"xlane.x{slicer}",
                           {**common, "inp": f"{slicer}_inp", "inn": f"{slicer}_inn", "clk": "clk",
                            **{f"t{bit}": f"{slicer}_t{bit}" for bit in range(7)},
                            "q": f"{slicer}_q", "qb": f"{slicer}_qb"}))
        return blocks

    # DECK

    def deck(self, header, seed, setting, analysis, solution=None):
        """setting: mode, cal_sign, h2, fe {seed: code}, codes {(seed, slicer): code}, the slicers
        to simulate (all by default, with every slicer of their summers) and, in mission, levels
        {(seed, slicer): (level with d2 low, level with d2 high)} in volts at the slicer input.
        solution: node voltages of an operating point of the same blocks and register setting
        but other slicer codes, from which Newton starts."""
        mission = setting["mode"] == "mission"
        slicers = deck_slicers(setting.get("slicers", SLICERS))
        summers = [summer for summer in SUMMERS if any(SUMMER_OF[slicer] == summer for slicer in slicers)]
        # in an operating point with d2 high, the sources start from their odd-edge state
        order = (lambda a, b: (b, a)) if setting.get("d2_first", 0) else (lambda a, b: (a, b))
        edges = [FIRST_EDGE + index * PERIOD for index in range(COUNTED[setting["mode"]])]
        lines = [f"* slicer offsets, seed {seed}", header.rstrip(), corners.dfe_wire_param(),
                 f'.include "{self.netlist_path}"', "",
                 "* SUPPLY AND REGISTER LEVELS",
                 "vsup vdd 0 {vdd}", "vhigh high 0 {vdd}", "",
                 "* CLOCK",
                 "* Low at the operating point, with 10 ps edges. A bench inverter chain here made",
                 "* the operating point fail at ss and the first edge fail at ff.",
                 "vclk clk 0 pulse(0 {vdd} 0 10p 10p 52.5p 125p)", "",
                 "* TAP-2 DECISION",
                 "* d2 changes at the mid-period before a decision, as the held decision of",
                 "* rx_dfe_select does. In mission it toggles, low at the operating point.",
                 f"vd2 d2 0 {toggle(edges, *order(0.0, 'vdd'), mission)}",
                 f"vd2b d2b 0 {toggle(edges, *order('vdd', 0.0), mission)}", "",
                 "* WIRE",
                 "* The inputs of the summers left out hang on the gain stage."]
        for name in ("ctlep", "ctlen", *(f"sum{side}_{summer}" for summer in summers for side in "pn")):
            lines.append(f"cw_{name} {name} 0 {{0.15f*cscale}}")
        gain_load = 0.15 + SUMMER_INPUT * (3 - len(summers))
        for name in ("gainp", "gainn"):
            lines.append(f"cw_{name} {name} 0 {{{gain_load:g}f*cscale}}")

        lines += ["", "* REGISTER BITS"]
        bits = {"cal_en": int(not mission), "cal_sign": setting.get("cal_sign", 0)}
        bits.update({f"ctle{bit}": (CTLE_CODE >> bit) & 1 for bit in range(3)})
        bits.update({f"h2c{bit}": (setting["h2"] >> bit) & 1 for bit in range(4)})
        if self.has_gain_trim:
            bits.update(zip((f"fe_{port}" for port in self.gain_trim), sign_magnitude(setting.get("fe", {}).get(seed, 0))))
        for slicer in slicers:
            code = setting.get("codes", {}).get((seed, slicer), 0)
            bits.update(zip((f"{slicer}_t{bit}" for bit in range(6, -1, -1)), sign_magnitude(code)))
        lines += [f"rbit_{name} {name} {'high' if value else '0'} {BIT_RESISTOR}" for name, value in bits.items()]

        lines += ["", "* SLICER INPUTS AND LOADS",
                  "* The bench level splits evenly over the two slicer inputs. It changes 10 ps after d2,",
                  "* with the summer output, so the slicer input carries no spike."]
        for slicer in slicers:
            low, high = setting.get("levels", {}).get((seed, slicer), (0.0, 0.0))
            summer = SUMMER_OF[slicer]
            lines += [f"v{slicer}_up {slicer}_inp sump_{summer} {toggle(edges, low / 2, high / 2, mission, 10e-12)}",
                      f"v{slicer}_un {slicer}_inn sumn_{summer} {toggle(edges, -low / 2, -high / 2, mission, 10e-12)}",
                      f"N{slicer}_load1 {slicer}_load {slicer}_q vdd vdd pmos_lvt l=20n nfin=2",
                      f"N{slicer}_load2 {slicer}_load {slicer}_q 0 0 nmos_lvt l=20n nfin=2",
                      f"c{slicer}_q {slicer}_q 0 {{{output_load(slicer)}*cscale}}",
                      f"c{slicer}_qb {slicer}_qb 0 {{{output_load(slicer)}*cscale}}"]

        present = {"xbias", "xterm", "xctle", "xgain", *(f"xsum_{summer}" for summer in summers),
                   *(f"x{slicer}" for slicer in slicers)}
        blocks = [line for line in self.instances[seed] if not line.startswith("x") or line.split()[0] in present]
        lines += ["", "* LANE BLOCKS", *blocks, ""]
        if analysis == "tran":
            # A free SR latch came out of the operating point in either state, or with q near
            # vdd/2 after gmin stepping, as the way the point was found and the stored solution
            # chose. Within the band where a slicer alternates, the lead-in decision follows that
            # state and the counted one follows the lead-in, so every run starts from q low.
            lines += ["* LATCH STATE",
                      ".ic " + " ".join(f"v({slicer}_q)=0 v({slicer}_qb)={self.vdd:g}" for slicer in slicers)]
        if solution and all(self.dac[slicer] for slicer in slicers):
            start = dict(solution)
            for slicer in slicers:
                start.update(dac_nodes(self.dac[slicer], slicer, setting.get("codes", {}).get((seed, slicer), 0),
                                       self.vdd))
            lines += [NODESET_OPTIONS, *(f".nodeset v({node})={value:.6g}" for node, value in start.items())]
        else:
            lines.append(FAST_OPTIONS)
        outputs = " ".join(f"v(sum{side}_{summer})" for summer in summers for side in "pn")
        if analysis == "op":
            lines += [".control", "set filetype=binary", "op", f"write op.raw {outputs}"]
        else:
            # only the decisions asked for are read, and a regenerated latch keeps its state
            # whatever the others' kickback does
            decided = [slicer for slicer in slicers if slicer in setting.get("slicers", SLICERS)]
            saved = " ".join(f"v({node})" for slicer in decided for node in (f"{slicer}_q", f"x{slicer}.op", f"x{slicer}.on"))
            checks = [*RESOLVED_DELAYS, HELD_DELAY]
            lines += [".control", "set filetype=binary", f"stop when time > {edges[-1] + checks[0]:.4g}",
                      f"tran 1p {edges[-1] + SAMPLE_DELAY + 5e-12:.4g} 0 {MAX_STEP}"]
            for index, delay in enumerate(checks):
                lines += ["let last = length(time) - 1",
                          f"let moving = {unsettled(decided, self.vdd, delay >= HELD_DELAY)}", "if moving", "delete all"]
                if index + 1 < len(checks):
                    lines.append(f"stop when time > {edges[-1] + checks[index + 1]:.4g}")
                lines.append("resume")
            lines += ["end"] * len(checks) + [f"write tran.raw {saved} {outputs}"]
        lines += ["echo slicer_run_finished", ".endc", ".end", ""]
        return "\n".join(lines)


def settled(q, op, on, vdd, latched):
    """True when a decision can no longer change: q near a rail and, before the clock has fallen,
    the StrongARM regenerated towards that rail (op low drives q high)."""
    near = abs(q - vdd / 2) >= (0.5 - RAIL) * vdd
    return bool(near if latched else near and abs(op - on) >= SPLIT * vdd and (q > vdd / 2) == (op < on))


def unsettled(slicers, vdd, latched):
    """The ngspice expression, true at the last point when some decision there is not settled."""
    tests = []
    for slicer in slicers:
        q, op, on = (f"v({node})[last]" for node in (f"{slicer}_q", f"x{slicer}.op", f"x{slicer}.on"))
        tests.append(f"abs({q} - {vdd / 2:.6g}) lt {(0.5 - RAIL) * vdd:.6g}")
        if not latched:
            tests += [f"abs({op} - {on}) lt {SPLIT * vdd:.6g}", f"({q} gt {vdd / 2:.6g}) ne ({op} lt {on})"]
    return " or ".join(tests)


def deck_slicers(decided):
    """The slicers that decide and every other slicer on their summers, in the bench's order."""
    unknown = set(decided) - set(SLICERS)
    if unknown or not decided:
        raise SlicerError(f"no slicers {sorted(unknown)} in this bench" if unknown else "a deck needs a slicer")
    summers = {SUMMER_OF[slicer] for slicer in decided}
    return tuple(slicer for slicer in SLICERS if SUMMER_OF[slicer] in summers)


def toggle(edges, first, second, toggling, delay=0.0):
    """Source value: first, or in mission first at the operating point and then swapping
    between second and first half a period (less the delay) before each counted edge."""
    text = lambda level: "{vdd}" if level == "vdd" else f"{level:.6g}"  # noqa: E731
    if not toggling:
        return f"dc {text(first)}"
    points = ["0", text(first)]
    for index, edge in enumerate(edges):
        change = edge - PERIOD / 2 + delay
        before, after = (first, second) if index % 2 == 0 else (second, first)
        points += [f"{change - 5e-12:.6g}", text(before), f"{change + 5e-12:.6g}", text(after)]
    return "pwl(" + " ".join(points) + ")"


# RUNS

def operating_key(setting, seed):
    """What sets the summer outputs at the operating point. Slicer codes and bench levels don't:
    the slicer inputs draw only gate leakage, which moves the outputs by less than a nanovolt."""
    mission = setting["mode"] == "mission"
    return (seed, setting["mode"], setting["h2"], setting.get("d2_first", 0) if mission else setting.get("cal_sign", 0),
            setting.get("fe", {}).get(seed, 0))


def initial_solution(log):
    """{node: voltage} from the table of the transient's operating point that ngspice prints,
    without branch currents; empty when the log has none."""
    lines = log.split("\n")
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        return {}
    found = {}
    for line in lines[start + 1:]:
        words = line.split()
        if not words:
            if found:
                break
            continue
        if len(words) == 2 and re.fullmatch(r"[-+\d.e]+", words[1]) and not set(words[0]) <= {"-"}:
            if "#" not in words[0]:
                found[words[0]] = float(words[1])
    return found


def failures(log):
    """Lines of an ngspice log that void its run. A singular matrix is the start of the operating
    point's gmin or source stepping, and voids the run only when no stepping completed after it.
    With the latch state held, gmin stepping can fail twice before source stepping completes."""
    lines = log.split("\n")
    completed = [index for index, line in enumerate(lines) if re.search(r"(?i)stepping completed", line)]
    found = []
    for index, line in enumerate(lines):
        if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|aborted", line):
            found.append(line)
        elif re.search(r"(?i)singular", line) and not any(later > index for later in completed):
            found.append(line)
    return found


class Runner:
    def __init__(self, bench, header, folder, minutes):
        self.bench, self.header = bench, header
        self.folder = Path(folder).resolve()
        self.minutes = minutes
        self.count = 0
        self.retries = 0
        self.outputs = {}       # summer outputs at the operating point, by seed and register setting
        self.solutions = {}     # node voltages there, by seed, summers simulated and register setting
        self.lock = threading.Lock()
        # a start-up file of its own, because one shared with other runs may be caught half written
        self.environment = dict(os.environ)
        if "SPICE_USERINIT_DIR" not in self.environment:
            self.environment = corners.spiceinit(self.folder / "spiceinit")

    def ngspice(self, text, name):
        """Runs a deck in its own folder. A run whose operating point or time step fails runs once
        more with ngspice's full operating-point search."""
        try:
            return self._ngspice(text, name)
        except NumericalTrouble:
            with self.lock:
                self.retries += 1
            failed = self.folder / name / "run.log"
            if failed.exists():
                failed.replace(failed.with_name("fast.log"))
            careful = text.replace(FAST_OPTIONS, "").replace(NODESET_OPTIONS, "")
            try:
                return self._ngspice(careful, name)
            except NumericalTrouble as trouble:
                raise SlicerError(str(trouble)) from None

    def _ngspice(self, text, name):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        try:
            with open(folder / "run.log", "w") as stream:
                done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=self.environment, stdout=stream,
                                      stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=self.minutes * 60)
        except subprocess.TimeoutExpired:
            raise SlicerError(f"ngspice ran past {self.minutes} minutes; see {folder / 'run.log'}") from None
        with self.lock:
            self.count += 1
        log = (folder / "run.log").read_text(errors="replace")
        failed = failures(log)
        if done.returncode != 0 or failed or "slicer_run_finished" not in log:
            message = f"ngspice failed (exit {done.returncode}): {failed[:3]}; see {folder / 'run.log'}"
            if any(re.search(r"(?i)timestep too small|operating point could not", line) for line in failed):
                raise NumericalTrouble(message)
            raise SlicerError(message)
        return folder

    @staticmethod
    def each(seeds, run):
        """run(seed) for every seed, SEED_JOBS at a time, in the seeds' order; the first failure is raised."""
        with ThreadPoolExecutor(SEED_JOBS) as pool:
            return list(pool.map(run, seeds))

    def decisions(self, setting, name, seeds):
        """{(seed, slicer): the counted decisions, True for ones} of the slicers that the setting
        names (all by default), one transient for each seed asked. The summer outputs and node
        voltages at its first point, the operating point, are kept for later runs."""
        edges = FIRST_EDGE + PERIOD * np.arange(COUNTED[setting["mode"]])
        instants = edges + SAMPLE_DELAY
        slicers = deck_slicers(setting.get("slicers", SLICERS))
        found = {}
        ordered = sorted(set(seeds), key=list(self.bench.instances).index)
        summers = tuple(sorted({SUMMER_OF[slicer] for slicer in slicers}))

        def run(seed):
            solution = self.solutions.get((summers, *operating_key(setting, seed)))
            return self.ngspice(self.bench.deck(self.header, seed, setting, "tran", solution), f"{name}/{seed}")
        folders = self.each(ordered, run)
        for seed, folder in zip(ordered, folders):
            plot = raw.plots(folder / "tran.raw")[-1]
            times = plot.vector("time")
            self._keep_outputs(seed, setting, plot, slicers)
            key = (summers, *operating_key(setting, seed))
            if key not in self.solutions:
                self.solutions[key] = initial_solution((folder / "run.log").read_text(errors="replace"))
            early = bool(times[-1] < instants[-1])
            if times[-1] < edges[-1] + RESOLVED_DELAYS[0]:
                raise SlicerError(f"{name}: the transient ends at {times[-1]:.4g} s, before the last decision")
            for slicer in [slicer for slicer in slicers if slicer in setting.get("slicers", SLICERS)]:
                wave = plot.vector(f"{slicer}_q")
                levels = np.interp(instants, times, wave)
                if np.any(np.abs(levels[:len(levels) - early] - self.bench.vdd / 2) < 0.25 * self.bench.vdd):
                    raise SlicerError(f"{name}: {seed} {slicer} has not resolved at a counted decision: {levels}")
                if early:
                    levels[-1] = wave[-1]
                    if not settled(wave[-1], plot.vector(f"x{slicer}.op")[-1], plot.vector(f"x{slicer}.on")[-1],
                                   self.bench.vdd, times[-1] >= edges[-1] + HELD_DELAY):
                        raise SlicerError(f"{name}: {seed} {slicer} stopped at {times[-1]:.4g} s before its "
                                          "last decision settled")
                found[(seed, slicer)] = levels > self.bench.vdd / 2
        return found

    def summer_outputs(self, setting, name, seeds=None, summers=SUMMERS):
        """{seed: {summer: vsump - vsumn}} at the operating point. A summer output that a transient
        has already started from is not simulated again, and the other summer is left out of an
        operating point that does not need it."""
        ordered = list(seeds or self.bench.seeds)
        missing = {seed: [summer for summer in summers if (summer, *operating_key(setting, seed)) not in self.outputs]
                   for seed in ordered}
        missing = {seed: needed for seed, needed in missing.items() if needed}

        def run(seed):
            needed = {**setting, "slicers": tuple(slicer for slicer in SLICERS if SUMMER_OF[slicer] in missing[seed])}
            return self.ngspice(self.bench.deck(self.header, seed, needed, "op"), f"{name}/{seed}")
        for seed, folder in zip(missing, self.each(list(missing), run)):
            slicers = [slicer for slicer in SLICERS if SUMMER_OF[slicer] in missing[seed]]
            self._keep_outputs(seed, setting, raw.plots(folder / "op.raw")[-1], slicers)
        return {seed: {summer: self.outputs[(summer, *operating_key(setting, seed))] for summer in summers}
                for seed in ordered}

    def _keep_outputs(self, seed, setting, plot, slicers):
        for summer in {SUMMER_OF[slicer] for slicer in slicers}:
            value = float(plot.vector(f"sump_{summer}")[0] - plot.vector(f"sumn_{summer}")[0])
            if not np.isfinite(value):
                raise SlicerError(f"{seed}: summer {summer} has no finite output at the operating point")
            self.outputs[(summer, *operating_key(setting, seed))] = value

    def settling(self, netlist_path):
        """Figures of the threshold settling deck, with the corner header and the cell netlist."""
        deck = (ROOT / "benches" / "slicer_settling.sp").read_text().split("\n")
        body = [line for line in deck[1:] if not re.match(r'(?i)^\.include\s+"?\.\./circuits/', line)
                and line.strip().lower() != ".end" and not re.match(r"(?i)^\.param\s+(vdd|dfe_wire)=", line)]
        text = "\n".join([deck[0], self.header.rstrip(), corners.dfe_wire_param(),
                          f'.include "{Path(netlist_path).resolve()}"', *body, ".end", ""])
        text = text.replace(".endc", "echo slicer_run_finished\n.endc")
        folder = self.ngspice(text, "settling")
        figures = {}
        for line in (folder / "run.log").read_text().split("\n"):
            match = re.match(r"^\s*(dac_settling_ns|threshold_p63_mv|threshold_m63_mv)\s*=\s*(\S+)", line)
            if match:
                figures[match[1]] = float(match[2])
        missing = {"dac_settling_ns", "threshold_p63_mv", "threshold_m63_mv"} - set(figures)
        if missing:
            raise SlicerError(f"the settling deck printed no {sorted(missing)}; see {folder / 'run.log'}")
        return figures


# CALIBRATION AND MISSION

def names(prefix):
    return (f"{prefix}-{number:02d}" for number in itertools.count(1))


def calibrate(bench, runner):
    """Trims as rx_offset_cal finds them: the front end against dp0 with every threshold at
    code 0, then dp0, e0 and the monitor with dn0 at code 0, then dn0 with the others at their
    trims, each search at cal_sign 0 and 1 and the mission h2. Returns the front-end trim and
    crossings, and the slicer trims and crossings."""
    seeds = bench.seeds
    fe = {seed: 0 for seed in seeds}
    fe_found = {seed: [] for seed in seeds}
    if bench.has_gain_trim:
        for sign in (0, 1):
            # the front-end code is searched negated, so that the ones fall as the probe rises
            front_names = names(f"front{sign}")

            def front(requests, sign=sign, front_names=front_names):
                setting = {"mode": "cal", "cal_sign": sign, "h2": H2_FULL, "slicers": (FRONT_SLICER,),
                           "fe": {seed: -probe for seed, probe in requests.items()}}
                found = runner.decisions(setting, next(front_names), requests)
                return {seed: float(np.mean(found[(seed, FRONT_SLICER)])) for seed in requests}
            for seed, pair in run_searches({seed: crossings() for seed in seeds}, front).items():
                fe_found[seed] += list(pair)
        fe = {seed: -trim_code(found) for seed, found in fe_found.items()}

    trims, found = {}, {}
    for name, searched in PASSES.items():
        keys = [(seed, slicer) for seed in seeds for slicer in searched]
        found.update({key: [] for key in keys})
        for sign in (0, 1):
            sign_names = names(f"{name}{sign}")
            parked = {}     # a slicer whose search has ended keeps its last code while the others go on

            def evaluate(requests, sign=sign, searched=searched, sign_names=sign_names, parked=parked):
                parked.update(requests)
                setting = {"mode": "cal", "cal_sign": sign, "h2": H2_FULL, "fe": fe, "slicers": searched,
                           "codes": {**trims, **parked}}
                decided = runner.decisions(setting, next(sign_names), [seed for seed, _ in requests])
                return {key: float(np.mean(decided[key])) for key in requests}
            for key, pair in run_searches({key: crossings() for key in keys}, evaluate).items():
                found[key] += list(pair)
        trims.update({key: trim_code(found[key]) for key in keys})
    return fe, fe_found, trims, found


def mission_offsets(bench, runner, fe, trims):
    """Input-referred offset of every trimmed slicer in mission mode, the mean over both d2 states,
    and the number of searches that ended at an edge of their window."""
    setting = {"mode": "mission", "h2": H2_FULL, "fe": fe, "codes": trims}
    outputs = [runner.summer_outputs({**setting, "d2_first": state}, f"mission-op{state}") for state in (0, 1)]

    # each state's search is centred where a trimmed slicer would flip in it, h2 away from the middle
    centres = {}
    for seed in bench.seeds:
        for slicer in SLICERS:
            summer = SUMMER_OF[slicer]
            middle = (outputs[0][seed][summer] + outputs[1][seed][summer]) / 2
            for state in (0, 1):
                centres[(seed, slicer, state)] = middle - outputs[state][seed][summer]
    mission_names = names("mission")
    last = {}

    def evaluate(requests):
        last.update(requests)
        levels = {(seed, slicer): (last[(seed, slicer, 0)], last[(seed, slicer, 1)])
                  for seed in bench.seeds for slicer in SLICERS if (seed, slicer, 0) in last}
        found = runner.decisions({**setting, "levels": levels}, next(mission_names),
                                 [seed for seed, _, _ in requests])
        # d2 is high at the first counted decision and low at the second
        fractions = {}
        for seed, slicer, state in requests:
            ones = [one for index, one in enumerate(found[(seed, slicer)]) if (index + 1) % 2 == state]
            fractions[(seed, slicer, state)] = float(np.mean(ones))
        return fractions

    levels, hits = residual_levels(centres, evaluate)
    offsets = {(seed, slicer): -(levels[(seed, slicer, 0)] + levels[(seed, slicer, 1)]) / 2
               for seed in bench.seeds for slicer in SLICERS}
    return offsets, hits


def residual_levels(centres, evaluate):
    """Flip level of every mission search, the middle of its 75 % and 25 % points, and the number
    of searches with either point in the last step at an edge of the window."""
    searches = {key: level_bounds(centre, RESIDUAL_WINDOW, RESIDUAL_STEPS) for key, centre in centres.items()}
    points = run_searches(searches, evaluate)
    hits = sum(any(at_window_edge(point, centres[key], RESIDUAL_WINDOW, RESIDUAL_STEPS) for point in pair)
               for key, pair in points.items())
    return {key: sum(pair) / 2 for key, pair in points.items()}, hits


def at_window_edge(point, centre, half_width, steps):
    """True when a bisection's point lies in the last step at either edge of its window, which
    is where a level beyond the window ends too."""
    return abs(point - centre) >= half_width * (1 - 2.0 ** -steps) * (1 - 1e-9)


def summer_offsets(bench, runner, fe):
    """Each summer's output under cal_en at the slicer searches' h2, the mean over both signs,
    with the front end untrimmed and trimmed, and the reach of the front-end DAC from code 0
    towards zero output of the even summer in the same mean."""
    plain = {seed: dict.fromkeys(SUMMERS, 0.0) for seed in bench.seeds}
    trimmed = {seed: dict.fromkeys(SUMMERS, 0.0) for seed in bench.seeds}
    reach, ends = {}, {}
    for sign in (0, 1):
        setting = {"mode": "cal", "cal_sign": sign, "h2": H2_FULL}
        untouched = runner.summer_outputs(setting, f"summer-plain{sign}")
        moved = runner.summer_outputs({**setting, "fe": fe}, f"summer-trimmed{sign}") if bench.has_gain_trim \
            else untouched
        for seed in bench.seeds:
            for summer in SUMMERS:
                plain[seed][summer] += untouched[seed][summer] / 2
                trimmed[seed][summer] += moved[seed][summer] / 2
        if bench.has_gain_trim:
            for code in (CODE_HIGH, CODE_LOW):
                end = runner.summer_outputs({**setting, "fe": {seed: code for seed in bench.seeds}},
                                            f"reach{code:+d}-{sign}", summers=("e",))
                for seed in bench.seeds:
                    ends.setdefault(code, {}).setdefault(seed, 0.0)
                    ends[code][seed] += end[seed]["e"] / 2
    # An offset pushes the summer output into compression and the trim pulls it back out, so
    # the reach that counts is the one towards zero.
    if bench.has_gain_trim:
        reach = {seed: plain[seed]["e"] - ends[CODE_LOW][seed] if plain[seed]["e"] > 0
                 else ends[CODE_HIGH][seed] - plain[seed]["e"] for seed in bench.seeds}
    return plain, trimmed, reach


def dac_step(bench, runner, guess):
    """{slicer: input-referred DAC step} at the corner, from the bench levels at which the slicers of
    the blocks without mismatch flip at codes -STEP_CODE and +STEP_CODE, under cal_en at cal_sign 0.
    The edge slicer's DAC has a coarser step than the others'.
    The DAC's own nodes read a few per cent off, because their common mode follows vdd and the
    summer's does not."""
    setting = {"mode": "cal", "cal_sign": 0, "h2": H2_FULL}
    output = runner.summer_outputs(setting, "step-op", [NOMINAL])[NOMINAL]
    flips = {}
    for code in (-STEP_CODE, STEP_CODE):
        step_names = names(f"step{code:+d}")
        codes = {(NOMINAL, slicer): code for slicer in SLICERS}
        last = {}

        def evaluate(requests, codes=codes, step_names=step_names, last=last):
            last.update(requests)
            levels = {key: (level, level) for key, level in last.items()}
            found = runner.decisions({**setting, "codes": codes, "levels": levels}, next(step_names), [NOMINAL])
            return {key: float(np.mean(found[key])) for key in requests}
        # the slicer flips where its summer's output and the level meet its threshold
        centres = {(NOMINAL, slicer): code * guess * bench.step_ratio(slicer) - output[SUMMER_OF[slicer]]
                   for slicer in SLICERS}
        searches = {key: level_bounds(centre, STEP_WINDOW, STEP_STEPS) for key, centre in centres.items()}
        for key, points in run_searches(searches, evaluate).items():
            if any(at_window_edge(point, centres[key], STEP_WINDOW, STEP_STEPS) for point in points):
                raise SlicerError(f"{key[1]} without mismatch flips beyond the step search window at code {code}")
            flips.setdefault(key, []).append(sum(points) / 2)
    return {slicer: (high - low) / (2 * STEP_CODE) for (_, slicer), (low, high) in flips.items()}


# FIGURES

FRONT_STEP_CODES = 8     # trims at least this far from 0 give the step, rounding then moves it by 6 % at most


def front_end_step(seeds, plain, trimmed, fe):
    """The front-end DAC's step at the summer output, where a trim works: what each seed's trim
    moved the output, over its code, the smallest over the seeds trimmed FRONT_STEP_CODES or more.

    A trim pulls the summer output from the seed's offset to zero, inside the summer's linear
    range, and so does a full-scale trim against an offset as large as the range. The swing from
    code 0 to full scale on a seed near zero would instead read the summer's compression."""
    steps = [(trimmed[seed] - plain[seed]) / fe[seed] for seed in seeds if abs(fe[seed]) >= FRONT_STEP_CODES]
    if len(steps) < 2:
        raise SlicerError(f"{len(steps)} seeds trimmed {FRONT_STEP_CODES} codes or more, too few to read the "
                          "front-end step")
    if min(steps) <= 0:
        raise SlicerError(f"a front-end trim moved the summer output against its code: {steps}")
    return float(min(steps))


# The data and monitor thresholds carry h1 or the scan offset besides the trim, and the edge
# thresholds carry the trim alone, so the edge part takes the whole range. What an edge trim
# cancels includes the replica's offset against the even summer. The bench trims the front end
# against dp0 alone, where the lane takes the mean of dp0 and dp1, so what dp0's trim cancels
# reads low here, and the slicers' own offsets stand for the lane.
RANGE_GROUPS = {"slicer": (("dp0", "dn0", "mon"), H1_LARGEST_MV), "edge": (("e0",), 0)}


def slicer_ranges(own, cancelled, steps):
    """Each group's trim range left after its reserve, in mV, at the mean of its slicers' steps,
    and the spreads over the seeds of its slicers' own offsets and of what their trims cancel;
    with each group's range over the larger spread."""
    found, ratios = {}, []
    for group, (slicers, reserve_mv) in RANGE_GROUPS.items():
        step = float(np.mean([steps[slicer] for slicer in slicers]))
        found[f"{group}_own_sigma_mv"] = 1e3 * spread([value for (_, slicer), value in own.items() if slicer in slicers])
        found[f"{group}_trim_sigma_mv"] = 1e3 * spread([value for (_, slicer), value in cancelled.items()
                                                        if slicer in slicers])
        found[f"{group}_range_mv"] = 1e3 * CODE_HIGH * step - reserve_mv
        ratios.append(found[f"{group}_range_mv"] / max(found[f"{group}_own_sigma_mv"], found[f"{group}_trim_sigma_mv"]))
    return found, ratios


def figures(bench, runner, netlist_path):
    settling = runner.settling(netlist_path)
    guess = (settling["threshold_p63_mv"] - settling["threshold_m63_mv"]) / 126 * 1e-3
    fe, fe_found, trims, found_codes = calibrate(bench, runner)
    plain, trimmed, reach = summer_offsets(bench, runner, fe)

    # A slicer flips where its threshold meets the summer output less its own offset. Its
    # crossings, half a code above that threshold, give what its trim cancels before rounding,
    # and with the summer outputs its own offset and the offset before any trim. Each slicer's
    # own step differs from the nominal with its mismatch, by 10 % between the two of seed
    # alder at tt, so these read in the nominal step of its own DAC.
    steps = dac_step(bench, runner, guess)
    cancelled = {key: (np.mean(codes) - 0.5) * steps[key[1]] for key, codes in found_codes.items()}
    own = {(seed, slicer): trimmed[seed][SUMMER_OF[slicer]] - value for (seed, slicer), value in cancelled.items()}
    untrimmed = {(seed, slicer): plain[seed][SUMMER_OF[slicer]] - value for (seed, slicer), value in own.items()}
    offsets, hits = mission_offsets(bench, runner, fe, trims)

    found = {
        "seeds": len(bench.seeds),
        "slicers": len(offsets),
        "offset_untrimmed_mv": 1e3 * worst_magnitude(list(untrimmed.values())),
        "offset_trimmed_mv": 1e3 * worst_magnitude(list(offsets.values())),
        "dac_settling_ns": settling["dac_settling_ns"],
        "dac_step_mv": 1e3 * float(np.mean([steps[slicer] for slicer in RANGE_GROUPS["slicer"][0]])),
        "edge_dac_step_mv": 1e3 * float(np.mean([steps[slicer] for slicer in RANGE_GROUPS["edge"][0]])),
    }
    parts, ratios = slicer_ranges(own, cancelled, steps)
    found.update(parts)
    found["trims_out_of_reach"] = sum(out_of_reach(codes) for codes in found_codes.values())
    found["residual_window_hits"] = hits
    if bench.has_gain_trim:
        even = {name: {seed: value[seed]["e"] for seed in bench.seeds} for name, value in
                (("plain", plain), ("trimmed", trimmed))}
        found["front_end_offset_sigma_mv"] = 1e3 * spread([even["trimmed"][seed] - even["plain"][seed]
                                                           for seed in bench.seeds])
        found["front_end_step_mv"] = 1e3 * front_end_step(bench.seeds, even["plain"], even["trimmed"], fe)
        found["front_end_range_mv"] = CODE_HIGH * found["front_end_step_mv"]
        # The summer's output swing from code 0 to full scale, which compression caps; printed only.
        found["front_end_swing_mv"] = 1e3 * min(reach.values())
        found["front_end_trims_out_of_reach"] = sum(out_of_reach(codes) for codes in fe_found.values())
        ratios.append(found["front_end_range_mv"] / found["front_end_offset_sigma_mv"])
    found["trim_range_sigma"] = min(ratios)
    return found, {"fe": fe, "trims": trims, "offsets": offsets, "untrimmed": untrimmed, "own": own}


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--minutes", type=float, default=5, help="time limit of each ngspice run")
    parser.add_argument("--seeds", type=int, default=len(mismatch.SLICER_SEEDS), help="use the first N seeds")
    args = parser.parse_args()
    corners.yield_to_lanes()
    seeds = mismatch.SLICER_SEEDS[:args.seeds]
    if len(seeds) < 1:
        raise SlicerError("no seeds")

    header, netlist, folder, vdd = corners.bench_run("slicer", args.corner, cells_netlist)

    started = time.time()
    bench = Bench(netlist, seeds, folder, vdd)
    runner = Runner(bench, header, folder, args.minutes)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found, details = figures(bench, runner, netlist)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_seconds"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    found["ngspice_runs"] = runner.count
    found["ngspice_retries"] = runner.retries
    with open(folder / "trims.txt", "w") as stream:
        for (seed, slicer), trim in sorted(details["trims"].items()):
            stream.write(f"{seed} {slicer} fe {details['fe'][seed]} trim {trim} "
                         f"untrimmed_mv {1e3 * details['untrimmed'][(seed, slicer)]:.2f} "
                         f"own_mv {1e3 * details['own'][(seed, slicer)]:.2f} "
                         f"residual_mv {1e3 * details['offsets'][(seed, slicer)]:.2f}\n")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"slicer: {runner.count} ngspice runs, {time.time() - started:.0f} s, in {folder}", file=sys.stderr)
    if not bench.has_gain_trim:
        print("slicer: rx_gain has no offset DAC here, so the front end is untrimmed", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (SlicerError, mismatch.NetlistError, raw.RawError, KeyError, ValueError) as error:
        print(f"slicer: {error}", file=sys.stderr)
        sys.exit(1)
