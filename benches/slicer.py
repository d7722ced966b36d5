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
# dp0 and the monitor on the even summer. Each slicer's kickback on the summer output moves
# its neighbours' thresholds by about 2 mV with its decision. The third slicer there, dn0, sits
# at code 0 while rx_offset_cal searches the front end, dp0 and the monitor, so its decision
# follows cal_sign, and in mission with h1 at 0 it follows d2, because h2 is far larger than
# its offset. Its kickback then moves the others by equal and opposite amounts at the two
# signs and states, which cancel in every trim and residual, so it is left out and the run
# costs a third less.
SLICERS = ("dp0", "mon")
SEARCHED = SLICERS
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
# The clock is low at the operating point and rises through vdd/2 at the slicers near 15 ps and
# every 125 ps after. The first decision is a lead-in, because one straight from the fully
# precharged operating point reads up to 3 codes away from steady clocking, and so does a
# decision held in the operating point with the clock high. The counted decisions follow from
# near 140 ps. Each is read 80 ps after its edge, when the clock is low again and the SR latch
# holds it: at ss a decision close to its threshold can still be moving q 60 ps after the edge.
# In mission d2 toggles at every mid-period, so the lead-in sees d2 low and the counted pair
# sees d2 high, then low.
PERIOD = 125e-12
FIRST_EDGE = 140e-12
SAMPLE_DELAY = 115e-12             # before the next edge, where rx_dfe_select's hold latch shuts
COUNTED = {"cal": 1, "mission": 2}
MAX_STEP = "2p"                     # 3 ps and more abort with a time step too small
# Every code change moves enough nodes that Newton fails from any stored point, and gmin
# stepping takes 500 iterations there. Source stepping alone takes about 80. At ff the
# trapezoidal rule rang at the CTLE outputs until the time step collapsed in one run of seven,
# and damping it (xmu 0.3) cured all but a few.
FAST_OPTIONS = ".options noopiter gminsteps=0 xmu=0.3"

# MEASUREMENT WINDOWS
RESIDUAL_WINDOW = 8e-3              # half width of the mission search around each state's centre
RESIDUAL_STEPS = 5                  # to 0.5 mV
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
    """Capacitance on q and qb: 0.35 fF of rx_dfe_select's mux and the net's wire, at the view's load
    for a data slicer, whose outputs are nets of the DFE slicer block."""
    return "(0.35f+dfe_wire)" if slicer in DFE_BLOCK else "0.5f"


def cells_netlist(folder):
    """The bench's cells in one netlist file in folder, as sign-off writes them."""
    path = Path(folder) / "cells.spice"
    path.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
    return path


def instance(name, cell, cell_ports, nets):
    missing = [port for port in cell_ports if port not in nets]
    if missing:
        raise SlicerError(f"{cell} has ports {missing} that the bench does not drive")
    return f"{name} " + " ".join(nets[port] for port in cell_ports) + f" {cell}"


class Bench:
    """Decks of one seed each: the front end, the even summer and its three slicers, every device seeded."""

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
        self.instances = {seed: self._seed(seed) for seed in self.seeds}
        self.instances[NOMINAL] = self._seed(NOMINAL, sigma=0.0)

    def _seed(self, seed, sigma=mismatch.SIGMA):
        """Writes the seeded copies of one seed and returns its instance lines."""
        cell_ports = {cell: ports(self.text, cell) for cell in CELLS}
        pending = [(instance(name, cell, cell_ports[cell], nets) + (" cw={dfe_wire}" if name[1:] in DFE_BLOCK else ""),
                    path) for name, cell, path, nets in self._blocks()]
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
            ("xsum_e", "rx_summer", "xlane.xsum_e",
             {**common, "inp": "gainp", "inn": "gainn", "d2": "d2", "d2b": "d2b",
              **{f"h2c{bit}": f"h2c{bit}" for bit in range(4)}, "cal_en": "cal_en", "cal_sign": "cal_sign",
              "outp": "sump", "outn": "sumn"}),
        ]
        for slicer in SLICERS:
            blocks.append((f"x{slicer}", "rx_slicer", f"xlane.x{slicer}",
                           {**common, "inp": f"{slicer}_inp", "inn": f"{slicer}_inn", "clk": "clk",
                            **{f"t{bit}": f"{slicer}_t{bit}" for bit in range(7)},
                            "q": f"{slicer}_q", "qb": f"{slicer}_qb"}))
        return blocks

    # DECK

    def deck(self, header, seed, setting, analysis):
        """setting: mode, cal_sign, h2, fe {seed: code}, codes {(seed, slicer): code} and, in mission,
        levels {(seed, slicer): (level with d2 low, level with d2 high)} in volts at the slicer input."""
        mission = setting["mode"] == "mission"
        # in an operating point with d2 high, the sources start from their odd-edge state
        order = (lambda a, b: (b, a)) if setting.get("d2_first", 0) else (lambda a, b: (a, b))
        edges = [FIRST_EDGE + index * PERIOD for index in range(COUNTED[setting["mode"]])]
        stop = edges[-1] + SAMPLE_DELAY + 5e-12
        lines = [f"* slicer offsets, seed {seed}", header.rstrip(), corners.dfe_wire_param(),
                 f'.include "{self.netlist_path}"', "",
                 "* SUPPLY AND REGISTER LEVELS",
                 "vsup vdd 0 {vdd}", "vhigh high 0 {vdd}", "",
                 "* CLOCK",
                 "* Low at the operating point, with 10 ps edges. A bench inverter chain here made",
                 "* the operating point fail at ss and the first edge fail at ff.",
                 "vclk clk 0 pulse(0 {vdd} 10p 10p 10p 52.5p 125p)", "",
                 "* TAP-2 DECISION",
                 "* d2 changes at the mid-period before a decision, as the held decision of",
                 "* rx_dfe_select does. In mission it toggles, low at the operating point.",
                 f"vd2 d2 0 {toggle(edges, *order(0.0, 'vdd'), mission)}",
                 f"vd2b d2b 0 {toggle(edges, *order('vdd', 0.0), mission)}", "",
                 "* WIRE",
                 "* The inputs of the other two summers hang on the gain stage as well."]
        for name in ("ctlep", "ctlen", "sump", "sumn"):
            lines.append(f"cw_{name} {name} 0 {{0.15f*cscale}}")
        for name in ("gainp", "gainn"):
            lines.append(f"cw_{name} {name} 0 {{3.15f*cscale}}")

        lines += ["", "* REGISTER BITS"]
        bits = {"cal_en": int(not mission), "cal_sign": setting.get("cal_sign", 0)}
        bits.update({f"ctle{bit}": (CTLE_CODE >> bit) & 1 for bit in range(3)})
        bits.update({f"h2c{bit}": (setting["h2"] >> bit) & 1 for bit in range(4)})
        if self.has_gain_trim:
            bits.update(zip((f"fe_{port}" for port in self.gain_trim), sign_magnitude(setting.get("fe", {}).get(seed, 0))))
        for slicer in SLICERS:
            code = setting.get("codes", {}).get((seed, slicer), 0)
            bits.update(zip((f"{slicer}_t{bit}" for bit in range(6, -1, -1)), sign_magnitude(code)))
        lines += [f"rbit_{name} {name} {'high' if value else '0'} {BIT_RESISTOR}" for name, value in bits.items()]

        lines += ["", "* SLICER INPUTS AND LOADS",
                  "* The bench level splits evenly over the two slicer inputs. It changes 10 ps after d2,",
                  "* with the summer output, so the slicer input carries no spike."]
        for slicer in SLICERS:
            low, high = setting.get("levels", {}).get((seed, slicer), (0.0, 0.0))
            lines += [f"v{slicer}_up {slicer}_inp sump {toggle(edges, low / 2, high / 2, mission, 10e-12)}",
                      f"v{slicer}_un {slicer}_inn sumn {toggle(edges, -low / 2, -high / 2, mission, 10e-12)}",
                      f"N{slicer}_load1 {slicer}_load {slicer}_q vdd vdd pmos_lvt l=20n nfin=2",
                      f"N{slicer}_load2 {slicer}_load {slicer}_q 0 0 nmos_lvt l=20n nfin=2",
                      f"c{slicer}_q {slicer}_q 0 {{{output_load(slicer)}*cscale}}",
                      f"c{slicer}_qb {slicer}_qb 0 {{{output_load(slicer)}*cscale}}"]

        lines += ["", "* LANE BLOCKS", *self.instances[seed], ""]
        lines.append(FAST_OPTIONS)
        if analysis == "op":
            lines += [".control", "set filetype=binary", "op", "write op.raw v(sump) v(sumn)"]
        else:
            saved = " ".join(f"v({slicer}_q)" for slicer in SLICERS)
            lines += [".control", "set filetype=binary", f"tran 1p {stop:.4g} 0 {MAX_STEP}", f"write tran.raw {saved}"]
        lines += ["echo slicer_run_finished", ".endc", ".end", ""]
        return "\n".join(lines)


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

def failures(log):
    """Lines of an ngspice log that void its run. A singular matrix is the start of the operating
    point's gmin or source stepping, and voids the run only when no stepping completed after it."""
    lines = log.split("\n")
    found = []
    for index, line in enumerate(lines):
        if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|aborted", line):
            found.append(line)
        elif re.search(r"(?i)singular", line) and not any(
                re.search(r"(?i)stepping completed", later) for later in lines[index + 1:index + 6]):
            found.append(line)
    return found


class Runner:
    def __init__(self, bench, header, folder, minutes):
        self.bench, self.header = bench, header
        self.folder = Path(folder).resolve()
        self.minutes = minutes
        self.count = 0
        self.retries = 0
        self.lock = threading.Lock()
        # a start-up file of its own, because one shared with other runs may be caught half written
        self.environment = dict(os.environ)
        if "SPICE_USERINIT_DIR" not in self.environment:
            self.environment = corners.spiceinit(self.folder / "spiceinit")

    def ngspice(self, text, name):
        """Runs a deck in its own folder. A run whose operating point or time step fails runs once
        more with ngspice's full operating-point search and a 1 ps largest step."""
        try:
            return self._ngspice(text, name)
        except NumericalTrouble:
            with self.lock:
                self.retries += 1
            careful = text.replace(FAST_OPTIONS, "").replace(f" 0 {MAX_STEP}\n", " 0 1p\n")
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
        """{(seed, slicer): the counted decisions, True for ones}, one transient for each seed asked."""
        edges = FIRST_EDGE + PERIOD * np.arange(COUNTED[setting["mode"]])
        instants = edges + SAMPLE_DELAY
        found = {}
        ordered = sorted(set(seeds), key=list(self.bench.instances).index)
        folders = self.each(ordered, lambda seed: self.ngspice(self.bench.deck(self.header, seed, setting, "tran"),
                                                               f"{name}/{seed}"))
        for seed, folder in zip(ordered, folders):
            plot = raw.plots(folder / "tran.raw")[-1]
            times = plot.vector("time")
            if times[-1] < instants[-1]:
                raise SlicerError(f"{name}: the transient ends at {times[-1]:.4g} s, before the last decision")
            for slicer in SLICERS:
                levels = np.interp(instants, times, plot.vector(f"{slicer}_q"))
                if np.any(np.abs(levels - self.bench.vdd / 2) < 0.25 * self.bench.vdd):
                    raise SlicerError(f"{name}: {seed} {slicer} has not resolved at a counted decision: {levels}")
                found[(seed, slicer)] = levels > self.bench.vdd / 2
        return found

    def summer_outputs(self, setting, name, seeds=None):
        """{seed: vsump - vsumn} at the operating point."""
        found = {}
        ordered = list(seeds or self.bench.seeds)
        folders = self.each(ordered, lambda seed: self.ngspice(self.bench.deck(self.header, seed, setting, "op"),
                                                               f"{name}/{seed}"))
        for seed, folder in zip(ordered, folders):
            plot = raw.plots(folder / "op.raw")[-1]
            found[seed] = float(plot.vector("sump")[0] - plot.vector("sumn")[0])
        return found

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
    code 0, then every slicer, each at cal_sign 0 and 1 and the mission h2. Returns the
    front-end trim and crossings, and the slicer trims and crossings."""
    seeds = bench.seeds
    fe = {seed: 0 for seed in seeds}
    fe_found = {seed: [] for seed in seeds}
    if bench.has_gain_trim:
        for sign in (0, 1):
            # the front-end code is searched negated, so that the ones fall as the probe rises
            front_names = names(f"front{sign}")

            def front(requests, sign=sign, front_names=front_names):
                setting = {"mode": "cal", "cal_sign": sign, "h2": H2_FULL,
                           "fe": {seed: -probe for seed, probe in requests.items()}}
                found = runner.decisions(setting, next(front_names), requests)
                return {seed: float(np.mean(found[(seed, FRONT_SLICER)])) for seed in requests}
            for seed, pair in run_searches({seed: crossings() for seed in seeds}, front).items():
                fe_found[seed] += list(pair)
        fe = {seed: -trim_code(found) for seed, found in fe_found.items()}

    found = {(seed, slicer): [] for seed in seeds for slicer in SEARCHED}
    for sign in (0, 1):
        sign_names = names(f"sign{sign}")
        parked = {}     # a slicer whose search has ended keeps its last code while the others go on

        def evaluate(requests, sign=sign, sign_names=sign_names, parked=parked):
            parked.update(requests)
            setting = {"mode": "cal", "cal_sign": sign, "h2": H2_FULL, "fe": fe, "codes": dict(parked)}
            decided = runner.decisions(setting, next(sign_names), [seed for seed, _ in requests])
            return {key: float(np.mean(decided[key])) for key in requests}
        for key, pair in run_searches({key: crossings() for key in found}, evaluate).items():
            found[key] += list(pair)
    trims = {key: trim_code(codes) for key, codes in found.items()}
    return fe, fe_found, trims, found


def mission_offsets(bench, runner, fe, trims):
    """Input-referred offset of every trimmed slicer in mission mode, the mean over both d2 states,
    and the number of searches that ended at an edge of their window."""
    setting = {"mode": "mission", "h2": H2_FULL, "fe": fe, "codes": trims}
    outputs = [runner.summer_outputs({**setting, "d2_first": state}, f"mission-op{state}") for state in (0, 1)]

    # each state's search is centred where a trimmed slicer would flip in it, h2 away from the middle
    centres = {}
    for seed in bench.seeds:
        middle = (outputs[0][seed] + outputs[1][seed]) / 2
        for slicer in SEARCHED:
            for state in (0, 1):
                centres[(seed, slicer, state)] = middle - outputs[state][seed]
    searches = {key: level_bounds(centre, RESIDUAL_WINDOW, RESIDUAL_STEPS) for key, centre in centres.items()}
    mission_names = names("mission")
    last = {}

    def evaluate(requests):
        last.update(requests)
        levels = {(seed, slicer): (last[(seed, slicer, 0)], last[(seed, slicer, 1)])
                  for seed in bench.seeds for slicer in SEARCHED if (seed, slicer, 0) in last}
        found = runner.decisions({**setting, "levels": levels}, next(mission_names),
                                 [seed for seed, _, _ in requests])
        # d2 is high at the first counted decision and low at the second
        fractions = {}
        for seed, slicer, state in requests:
            ones = [one for index, one in enumerate(found[(seed, slicer)]) if (index + 1) % 2 == state]
            fractions[(seed, slicer, state)] = float(np.mean(ones))
        return fractions

    points = run_searches(searches, evaluate)
    edge = RESIDUAL_WINDOW * (1 - 2.0 ** -RESIDUAL_STEPS)
    offsets, hits = {}, 0
    for seed in bench.seeds:
        for slicer in SEARCHED:
            levels = [sum(points[(seed, slicer, state)]) / 2 for state in (0, 1)]
            hits += sum(abs(level - centres[(seed, slicer, state)]) >= edge * (1 - 1e-9)
                        for state, level in enumerate(levels))
            offsets[(seed, slicer)] = -sum(levels) / 2
    return offsets, hits


def summer_offsets(bench, runner, fe):
    """Summer output under cal_en at the slicer searches' h2, the mean over both signs, with the
    front end untrimmed and trimmed, and the reach of the front-end DAC from code 0 towards
    zero output in the same mean."""
    plain = {seed: 0.0 for seed in bench.seeds}
    trimmed = dict(plain)
    reach, ends = {}, {}
    for sign in (0, 1):
        setting = {"mode": "cal", "cal_sign": sign, "h2": H2_FULL}
        untouched = runner.summer_outputs(setting, f"summer-plain{sign}")
        moved = runner.summer_outputs({**setting, "fe": fe}, f"summer-trimmed{sign}") if bench.has_gain_trim \
            else untouched
        for seed in bench.seeds:
            plain[seed] += untouched[seed] / 2
            trimmed[seed] += moved[seed] / 2
        if bench.has_gain_trim:
            for code in (CODE_HIGH, CODE_LOW):
                end = runner.summer_outputs({**setting, "fe": {seed: code for seed in bench.seeds}},
                                            f"reach{code:+d}-{sign}")
                for seed in bench.seeds:
                    ends.setdefault(code, {}).setdefault(seed, 0.0)
                    ends[code][seed] += end[seed] / 2
    # An offset pushes the summer output into compression and the trim pulls it back out, so
    # the reach that counts is the one towards zero.
    if bench.has_gain_trim:
        reach = {seed: plain[seed] - ends[CODE_LOW][seed] if plain[seed] > 0 else ends[CODE_HIGH][seed] - plain[seed]
                 for seed in bench.seeds}
    return plain, trimmed, reach


def dac_step(bench, runner, guess):
    """Input-referred DAC step at the corner, from the bench levels at which the slicers of the
    blocks without mismatch flip at codes -STEP_CODE and +STEP_CODE, under cal_en at cal_sign 0.
    The DAC's own nodes read a few per cent off, because their common mode follows vdd and the
    summer's does not."""
    setting = {"mode": "cal", "cal_sign": 0, "h2": H2_FULL}
    output = runner.summer_outputs(setting, "step-op", [NOMINAL])[NOMINAL]
    flips = {}
    for code in (-STEP_CODE, STEP_CODE):
        step_names = names(f"step{code:+d}")
        codes = {(NOMINAL, slicer): code for slicer in SEARCHED}
        last = {}

        def evaluate(requests, codes=codes, step_names=step_names, last=last):
            last.update(requests)
            levels = {key: (level, level) for key, level in last.items()}
            found = runner.decisions({**setting, "codes": codes, "levels": levels}, next(step_names), [NOMINAL])
            return {key: float(np.mean(found[key])) for key in requests}
        # the slicer flips where the summer output and the level meet its threshold
        centre = code * guess - output
        searches = {(NOMINAL, slicer): level_bounds(centre, STEP_WINDOW, STEP_STEPS) for slicer in SEARCHED}
        for key, points in run_searches(searches, evaluate).items():
            level = sum(points) / 2
            if abs(level - centre) >= STEP_WINDOW * (1 - 2.0 ** -STEP_STEPS) * (1 - 1e-9):
                raise SlicerError(f"{key[1]} without mismatch flips beyond the step search window at code {code}")
            flips.setdefault(key, []).append(level)
    return float(np.mean([(high - low) / (2 * STEP_CODE) for low, high in flips.values()]))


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


def figures(bench, runner, netlist_path):
    settling = runner.settling(netlist_path)
    guess = (settling["threshold_p63_mv"] - settling["threshold_m63_mv"]) / 126 * 1e-3
    fe, fe_found, trims, found_codes = calibrate(bench, runner)
    plain, trimmed, reach = summer_offsets(bench, runner, fe)

    # A slicer flips where its threshold meets the summer output less its own offset. Its
    # crossings, half a code above that threshold, give what its trim cancels before rounding,
    # and with the summer outputs its own offset and the offset before any trim. Each slicer's
    # own step differs from the nominal with its mismatch, by 10 % between the two of seed
    # alder at tt, so these read in nominal steps.
    step = dac_step(bench, runner, guess)
    cancelled = {key: (np.mean(codes) - 0.5) * step for key, codes in found_codes.items()}
    own = {(seed, slicer): trimmed[seed] - value for (seed, slicer), value in cancelled.items()}
    untrimmed = {(seed, slicer): plain[seed] - value for (seed, slicer), value in own.items()}
    offsets, hits = mission_offsets(bench, runner, fe, trims)

    found = {
        "seeds": len(bench.seeds),
        "slicers": len(offsets),
        "offset_untrimmed_mv": 1e3 * worst_magnitude(list(untrimmed.values())),
        "offset_trimmed_mv": 1e3 * worst_magnitude(list(offsets.values())),
        "dac_settling_ns": settling["dac_settling_ns"],
        "dac_step_mv": 1e3 * step,
        "slicer_own_sigma_mv": 1e3 * spread(list(own.values())),
        "slicer_trim_sigma_mv": 1e3 * spread(list(cancelled.values())),
        "slicer_range_mv": 1e3 * CODE_HIGH * step - H1_LARGEST_MV,
        "trims_out_of_reach": sum(out_of_reach(codes) for codes in found_codes.values()),
        "residual_window_hits": hits,
    }
    # The bench trims the front end against dp0 alone, where the lane takes the mean of dp0 and
    # dp1, so what dp0's trim cancels reads low here. The slicers' own offsets stand for the lane.
    slicer_sigma = max(found["slicer_own_sigma_mv"], found["slicer_trim_sigma_mv"])
    ratios = [found["slicer_range_mv"] / slicer_sigma]
    if bench.has_gain_trim:
        found["front_end_offset_sigma_mv"] = 1e3 * spread([trimmed[seed] - plain[seed] for seed in bench.seeds])
        found["front_end_step_mv"] = 1e3 * front_end_step(bench.seeds, plain, trimmed, fe)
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
