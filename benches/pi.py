"""Interpolator sweep: every code up across the wrap and back down, from a register on an unrelated clock."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import corners, phase, raw  # noqa: E402

CELLS = ["rx_pi", "rx_clkbuf", "rx_slicer", "rx_dfe_select", "rx_div"]
PERIOD = 125e-12
BIT_RESISTOR = "10k"     # register bits reach rx_pi through this
REGISTER_EDGE = 20e-12
LEAD = 2.0e-9            # the clocks start, and the first code reaches the output and settles
# The register clock is unrelated to rx_pi's 4 GHz divided clock. A code lasts
# 550 ps, two divided cycles and 50 ps more, so even a code caught one cycle
# late by the first flop shows for two cycles. At 505 ps a code caught late
# showed for one cycle only, and its dwell held no settled edge.
UPDATE_HZ = 1.82e9
TAIL = 1.25e-9           # the last code reaches the output and settles
# At ff a 5 ps step read the largest code step 0.3 ps high and the INL 0.5 degrees
# high against a run at 2 ps, and 3 ps reads both within 0.05 of it.
MAX_STEP = {"ff": "3p"}
MAX_STEP_OTHER = "5p"
START_CODE = 8           # mid-quadrant, where the steps on either side are the largest

# Least breakpoint spacing. With the default, the eight corners a period of
# the four clock sources held the step near 1 ps and cost 40 % more
# iterations. Code-to-code phase holds within 0.1 ps of a run at 1 ps steps,
# and the absolute delay reads 0.5 to 0.9 ps late.
MERGE_BREAKPOINTS = "6p"

# A code change passes two flops on the divided clock, so no edge shows it
# within one divided cycle of the change.
LATENCY = 250e-12

# The load deck is short, and at ff it stopped with a step too small at 2p.
PATHS_STOP = 1.0e-9
PATHS_FROM = 0.5e-9
PATHS_STEP = "1p"


class BenchError(RuntimeError):
    pass


# CODE REGISTER

def end_time(least):
    """A stop time 12.5 ps past a clock corner.

    A stop time within the least breakpoint spacing of a clock corner ended the run with a
    step too small.
    """
    return np.ceil(least / PERIOD) * PERIOD + 12.5e-12


def update_times(count):
    return LEAD + np.arange(count) / UPDATE_HZ


def register_sources(codes, times):
    """PWL sources for the six Gray bits, each switching only where its bit changes."""
    lines = []
    for bit in range(5, -1, -1):
        levels = [(phase.gray(code) >> bit) & 1 for code in codes]
        points = [(0.0, levels[0])]
        for moment, before, after in zip(times, levels[:-1], levels[1:]):
            if before != after:
                points += [(moment - REGISTER_EDGE / 2, before), (moment + REGISTER_EDGE / 2, after)]
        text = " ".join(f"{moment:.8g} {{{level}*vdd}}" for moment, level in points)
        wrapped = re.sub(r"((?:\S+ \S+ ){6})", "\\1\n+ ", text).rstrip("+ \n")
        lines.append(f"vgray{bit} gray{bit} 0 pwl({wrapped})")
        lines.append(f"rgray{bit} gray{bit} c{bit} {BIT_RESISTOR}")
    return lines


# DECKS

def sweep_deck(header, netlist, codes, max_step=MAX_STEP_OTHER):
    times = update_times(len(codes) - 1)
    stop = end_time(times[-1] + TAIL)
    lines = [
        "* rx_pi code sweep",
        header.rstrip(),
        f'.include "{netlist}"',
        f'.include "{ROOT}/benches/clock_source.sp"',
        "",
        "* SUPPLIES",
        "vdd vdd 0 {vdd}",
        "vbench bench_hi 0 {vdd}",
        "",
        "* CLOCKS",
        "* cother stands for the phase-select inputs of the edge and monitor copies.",
        f"xclock cki ckib ckq ckqb bench_hi 0 clock_source start=0 period={PERIOD:.6g}",
        "cother_i cki 0 {1f*cscale}",
        "cother_ib ckib 0 {1f*cscale}",
        "cother_q ckq 0 {1f*cscale}",
        "cother_qb ckqb 0 {1f*cscale}",
        "",
        "* CODE REGISTER",
        *register_sources(codes, times),
        "",
        "* DEVICE UNDER TEST",
        "xpi cki ckib ckq ckqb c5 c4 c3 c2 c1 c0 out vdd 0 rx_pi",
        "xbuf out clk clkb vdd 0 rx_clkbuf",
        "",
        "* DATA-COPY LOAD",
        "* Per phase: two slicer clock inputs (14 fins each, 1 fF), rx_div (1 fF),",
        "* rx_dfe_select (1.5 fF) and 3.5 fF of wire. The load deck measures the",
        "* lane's own loads against this one.",
        "cload clk 0 {8f*cscale}",
        "cloadb clkb 0 {8f*cscale}",
        "",
        f".option minbreak={MERGE_BREAKPOINTS}",
        ".options klu",
        f".tran 1p {stop:.6g} 0 {max_step}",
        ".control",
        "set filetype=binary",
        "save v(cki) v(clk) v(clkb)",
        "run",
        "write sweep.raw v(cki) v(clk) v(clkb)",
        "rusage traniter tranpoints trantime",
        "echo sweep_finished",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), times


def paths_deck(header, netlist):
    """Three rx_clkbuf copies driven alike: the sweep's capacitor load and the lane's data and edge loads.

    Each buffer has its own driver, an inverter pair sized as the rx_pi output stage,
    so the difference of delay between the copies is that of the loads alone.
    """
    slicer = "sump sumn {clock} thr thr thr thr thr thr thr {q} {q}b vbn vdd 0 rx_slicer"
    driver = ["Nd{copy}1p mid_{copy} cki vdd vdd pmos_lvt l=20n nfin=2",
              "Nd{copy}1n mid_{copy} cki 0 0 nmos_lvt l=20n nfin=2",
              "Nd{copy}2p pi_{copy} mid_{copy} vdd vdd pmos_lvt l=20n nfin=4",
              "Nd{copy}2n pi_{copy} mid_{copy} 0 0 nmos_lvt l=20n nfin=4"]
    lines = [
        "* rx_clkbuf into the lane's clock loads",
        header.rstrip(),
        f'.include "{netlist}"',
        f'.include "{ROOT}/benches/clock_source.sp"',
        "",
        "* SUPPLIES AND BENCH LEVELS",
        "* The slicers see 20 mV, so they resolve on every clock.",
        "vdd vdd 0 {vdd}",
        "vbench bench_hi 0 {vdd}",
        "vsump sump 0 {vdd-0.14}",
        "vsumn sumn 0 {vdd-0.16}",
        "vbn vbn 0 0.417",
        f"rthr thr 0 {BIT_RESISTOR}",
        f"rlow low 0 {BIT_RESISTOR}",
        f"rreset rst_n bench_hi {BIT_RESISTOR}",
        f"xclock cki ckib ckq ckqb bench_hi 0 clock_source start=0 period={PERIOD:.6g}",
        "",
        "* DRIVERS",
        *[line.format(copy=copy) for copy in ("c", "d", "e") for line in driver],
        "",
        "* CAPACITOR LOAD, AS IN THE SWEEP",
        "xbuf_c pi_c clk_c clkb_c vdd 0 rx_clkbuf",
        "cload clk_c 0 {8f*cscale}",
        "cloadb clkb_c 0 {8f*cscale}",
        "",
        "* DATA LOAD",
        "* The data slicers and rx_dfe_select are the DFE slicer block, at its view's wire load.",
        corners.dfe_wire_param(),
        "xbuf_d pi_d clk_d clkb_d vdd 0 rx_clkbuf",
        "xdp0 " + slicer.format(clock="clk_d", q="dp0") + " cw={dfe_wire}",
        "xdn0 " + slicer.format(clock="clk_d", q="dn0") + " cw={dfe_wire}",
        "xdp1 " + slicer.format(clock="clkb_d", q="dp1") + " cw={dfe_wire}",
        "xdn1 " + slicer.format(clock="clkb_d", q="dn1") + " cw={dfe_wire}",
        "xsel dp0 dn0 dp1 dn1 clk_d clkb_d low low low low d_even d_evenb d_odd d_oddb mon_rt vdd 0 rx_dfe_select"
        " cw={dfe_wire}",
        "xdiv clk_d clkb_d rst_n ck4i ck4ib ck4q ck4qb clk2g clk2gb vdd 0 rx_div",
        "",
        "* EDGE LOAD",
        "xbuf_e pi_e clk_e clkb_e vdd 0 rx_clkbuf",
        "xe0 " + slicer.format(clock="clk_e", q="e0"),
        "xe1 " + slicer.format(clock="clkb_e", q="e1"),
        "",
        "* WIRE, AS IN rx_lane",
        *[f"cw_{net} {net} 0 {{0.15f*cscale}}" for net in
          ("pi_c", "pi_d", "clk_d", "clkb_d", "pi_e", "clk_e", "clkb_e", "mid_c", "mid_d", "mid_e", "d_even",
           "d_evenb", "d_odd", "d_oddb", "mon_rt", "ck4i", "ck4ib", "ck4q", "ck4qb", "clk2g", "clk2gb")],
        *[f"cw_{net} {net} 0 {{dfe_wire*cscale}}" for net in
          ("dp0", "dp0b", "dn0", "dn0b", "dp1", "dp1b", "dn1", "dn1b")],
        "",
        f".tran 0.5p {end_time(PATHS_STOP):.6g} 0 {PATHS_STEP}",
        ".control",
        "set filetype=binary",
        "save v(cki) v(clk_c) v(clk_d) v(clk_e)",
        "run",
        "write paths.raw v(cki) v(clk_c) v(clk_d) v(clk_e)",
        "rusage traniter tranpoints trantime",
        "echo paths_finished",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# RUN

def run_ngspice(folder, name, text, marker, minutes):
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        environment = corners.spiceinit(ROOT / "build" / "spice")
    try:
        with open(folder / f"{name}.log", "w") as stream:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, stdout=stream,
                                  stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {minutes} minutes on {name}; see {folder / (name + '.log')}") from None
    log = (folder / f"{name}.log").read_text(errors="replace")
    failed = [line for line in log.split("\n")
              if re.search(r"(?i)^\s*(error|fatal)\b|timestep too small|aborted", line)]
    if done.returncode != 0 or failed or marker not in log:
        raise BenchError(f"ngspice failed on {name} (exit {done.returncode}): {failed[:3]}; "
                         f"see {folder / (name + '.log')}")


# MEASUREMENT

def clock_edges(times, vectors, name, vdd):
    return phase.edges(times, vectors[f"v({name})"], vdd)


def furthest_from_period(counts):
    return max(counts, key=lambda count: abs(count - phase.CODES))


# Each row figure is taken on rising clk and on rising clkb, and the row reads the worse.
# The code step of each clock covers its falling edges as well.
ROW_FIGURES = {
    "codes_per_period": ("codes_per_period_{edge}", furthest_from_period),
    "nonmonotonic_steps": ("nonmonotonic_steps_{edge}", max),
    "inl_deg": ("inl_{edge}_deg", max),
    "max_step_jump_ps": ("max_step_jump_{edge}_ps", max),
}
EDGES = ("clk", "clkb")


def edge_sweep(times, vectors, edge, codes, updates, vdd):
    """Sweep, code delays and largest jump of one clock."""
    name = f"v({edge})"
    if name not in vectors:
        raise BenchError(f"the sweep holds no {name}")
    try:
        sweep, delays = phase.sweep_from_waves(times, vectors[name], vectors["v(cki)"], vdd, codes, updates,
                                               PERIOD, LATENCY, LEAD / 2)
        jump = phase.largest_jump(times, [vectors[name]], vdd, PERIOD, updates[0] - 4 * PERIOD)
        figures = {"codes_per_period": sweep.codes_per_period(),
                   "nonmonotonic_steps": sweep.nonmonotonic_steps(),
                   "inl_deg": phase.inl_degrees(sweep.inl(), PERIOD),
                   "max_step_jump_ps": 1e12 * jump}
    except phase.PhaseError as problem:
        raise BenchError(f"on {edge}: {problem}") from None
    return sweep, delays, figures


def sweep_figures(times, vectors, codes, updates, vdd):
    """Figures of both clocks, the code delay table of clk and the odd skew of every code."""
    if "v(cki)" not in vectors:
        raise BenchError("the sweep holds no v(cki)")
    sweeps, delays, own = {}, {}, {}
    for edge in EDGES:
        sweeps[edge], delays[edge], own[edge] = edge_sweep(times, vectors, edge, codes, updates, vdd)

    figures = {}
    for name, (pattern, worst) in ROW_FIGURES.items():
        figures[name] = worst([own[edge][name] for edge in EDGES])
        figures.update({pattern.format(edge=edge): own[edge][name] for edge in EDGES})

    steps = np.concatenate([sweeps[edge].steps() for edge in EDGES])
    code_delays = np.concatenate([delays[edge] for edge in EDGES])
    table = sweeps["clk"].table()
    # A dwell ends about four periods after its change shows, before the complement's skew has
    # settled (five periods at tt), so this skew is a printed guide; the model reads its own.
    try:
        skew = phase.odd_skew(table, sweeps["clkb"].table(), PERIOD)
    except phase.PhaseError as problem:
        raise BenchError(f"clkb against clk: {problem}") from None
    figures.update({
        "step_min_ps": 1e12 * float(steps.min()),
        "step_max_ps": 1e12 * float(steps.max()),
        "direction_mismatch_ps": 1e12 * max(sweeps[edge].direction_mismatch() for edge in EDGES),
        "code_delay_min_ps": 1e12 * float(code_delays.min()),
        "code_delay_max_ps": 1e12 * float(code_delays.max()),
        "delay_code0_ps": 1e12 * table[0],
        "odd_skew_min_ps": 1e12 * float(skew.min()),
        "odd_skew_max_ps": 1e12 * float(skew.max()),
    })
    return figures, table, skew


def measure_sweep(folder, codes, updates, vdd):
    times, vectors = raw.read(folder / "sweep.raw", ["v(cki)", "v(clk)", "v(clkb)"])
    figures, table, skew = sweep_figures(times, vectors, codes, updates, vdd)
    with open(folder / "pi_table.txt", "w") as stream:
        stream.write("# code delay_s\n")
        for code, delay in enumerate(table):
            stream.write(f"{code} {delay:.6e}\n")
    with open(folder / "pi_odd_skew.txt", "w") as stream:
        stream.write("# code odd_skew_s\n")
        for code, value in enumerate(skew):
            stream.write(f"{code} {value:.6e}\n")
    return figures


def measure_paths(folder, vdd, table_code0):
    """Delay of the data and edge paths at code 0: the sweep's code 0 plus the change of load."""
    times, vectors = raw.read(folder / "paths.raw", ["v(cki)", "v(clk_c)", "v(clk_d)", "v(clk_e)"])
    reference = clock_edges(times, vectors, "cki", vdd).rising
    delays = {}
    for copy in ("c", "d", "e"):
        rising = clock_edges(times, vectors, f"clk_{copy}", vdd).rising
        rising = rising[rising > PATHS_FROM]
        phases = phase.edge_phases(rising, reference, PERIOD)
        if rising.size < 3 or np.ptp(phases) > 0.3e-12:
            raise BenchError(f"the {copy} load did not settle: its edges spread {1e12 * np.ptp(phases):.2f} ps")
        delays[copy] = float(np.mean(phases))
    change = {"data": delays["d"] - delays["c"], "edge": delays["e"] - delays["c"]}
    with open(folder / "pi_paths.txt", "w") as stream:
        stream.write("# path code0_delay_s load_change_s\n")
        for name, value in change.items():
            stream.write(f"{name} {table_code0 + value:.6e} {value:.6e}\n")
    return {"data_path_delay_ps": 1e12 * (table_code0 + change["data"]),
            "edge_path_delay_ps": 1e12 * (table_code0 + change["edge"]),
            "data_load_change_ps": 1e12 * change["data"],
            "edge_load_change_ps": 1e12 * change["edge"]}


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--minutes", type=float, default=35, help="time limit of each ngspice run")
    parser.add_argument("--measure-only", action="store_true", help="measure the raw files of the last run again")
    parser.add_argument("--no-paths", action="store_true", help="leave out the clock paths into their real loads")
    args = parser.parse_args()
    corners.yield_to_lanes()

    if "SIGNOFF_HEADER" in os.environ:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        process = os.environ["SIGNOFF_PROCESS"]
    else:
        header = corners.header(args.corner)
        folder = ROOT / "build" / "pi" / args.corner
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))
        vdd = corners.parameters(args.corner)["vdd"]
        process = corners.find(args.corner)["process"]

    codes = phase.sweep_codes(START_CODE)
    text, updates = sweep_deck(header, netlist, codes, MAX_STEP.get(process.lower(), MAX_STEP_OTHER))
    if not args.measure_only:
        run_ngspice(folder, "sweep", text, "sweep_finished", args.minutes)
        if not args.no_paths:
            run_ngspice(folder, "paths", paths_deck(header, netlist), "paths_finished", args.minutes)
    figures = measure_sweep(folder, codes, updates, vdd)
    if not args.no_paths:
        figures.update(measure_paths(folder, vdd, figures["delay_code0_ps"] * 1e-12))
    if not args.measure_only:
        resources = os.times()
        figures["cpu_seconds"] = resources.children_user + resources.children_system
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, phase.PhaseError, raw.RawError) as problem:
        print(f"pi: {problem}", file=sys.stderr)
        sys.exit(1)
