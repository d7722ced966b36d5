"""Timing of the DFE slicer block: slicer clock to latch, summer settling, and rx_dfe_select at the slicer's own delay."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import corners  # noqa: E402

CELLS = ["rx_bias", "rx_summer", "rx_slicer", "rx_dfe_select"]
DECKS = ROOT / "benches"
CLOCK_TO_LATCH_DECK = "slicer_clkq.sp"
SUMMER_DECK = "summer_step.sp"
SELECT_DECK = "dfe_select.sp"
UI_PS = 62.5
FINISHED = "dfe_timing_run_finished"

# SLICER DELAY IN THE SELECT DECK
# The deck's stand-in drivers land each decision slicer_ps after the clock, less a fixed
# estimate of their own delay, and the wire load of the view moves that delay by a picosecond
# or two. The deck prints the delay that reached the pins on its 0.5 ps grid, so the request is
# corrected until that delay is the measured clock to latch.
DELAY_TOLERANCE_PS = 0.75
CORRECTIONS = 2

# A deck's edge search returns 1 s where it finds no edge, so a figure beyond this is no figure.
LONGEST_PS = 1000.0

SELECT_FIGURES = ("slicer_delay", "clock_offset", "clockb_offset", "errors", "extra_transitions",
                  "latch_setup_slack", "latch_hold_slack", "decision_to_output", "mon_errors")
SELECT_TIMES = ("slicer_delay", "clock_offset", "clockb_offset", "latch_setup_slack", "latch_hold_slack",
                "decision_to_output")


class TimingError(RuntimeError):
    pass


# DECK COMPOSITION

CIRCUIT_INCLUDE = re.compile(r'(?i)^\s*\.include\s+"?\.\./circuits/')
SUPPLY_PARAM = re.compile(r"(?i)^\s*\.param\s+vdd\s*=")
WIRE_PARAM = re.compile(r"(?i)^\s*\.param\b.*\bdfe_wire\s*=")
WIRE_ALONE = re.compile(r"(?i)^\s*\.param\s+dfe_wire\s*=\s*\S+\s*$")
DELAY_LIST = re.compile(r"(?im)^(\s*foreach\s+delay\s+)(.*?)\s*$")


def compose(deck_text, header, wire_param, netlist):
    """The deck as this bench runs it: its title, the corner header, the view's wire load and the cells,
    then the deck's own lines without its circuit includes, its supply line and its own wire load."""
    if not WIRE_ALONE.match(wire_param):
        raise TimingError(f"{wire_param!r} is not a .param line that sets dfe_wire alone")
    lines = deck_text.rstrip("\n").split("\n")
    title, body = lines[0], lines[1:]
    if title.lstrip().startswith("."):
        raise TimingError(f"the deck begins with {title!r}, not a title line")
    wires = [line for line in body if WIRE_PARAM.match(line)]
    if len(wires) != 1 or not WIRE_ALONE.match(wires[0]):
        raise TimingError(f"the deck must set dfe_wire alone on one .param line, and has {wires}")
    kept = [line for line in body if not (CIRCUIT_INCLUDE.match(line) or SUPPLY_PARAM.match(line)
                                          or WIRE_PARAM.match(line)) and line.strip().lower() != ".end"]
    relative = [line for line in kept if re.match(r'(?i)^\s*\.include\s+"?(?!/)', line)]
    if relative:
        raise TimingError(f"the deck includes {relative}, which the run folder can't reach")
    closes = [index for index, line in enumerate(kept) if line.strip().lower() == ".endc"]
    if len(closes) != 1:
        raise TimingError(f"the deck must have one .endc, and has {len(closes)}")
    kept.insert(closes[0], f"echo {FINISHED}")
    return "\n".join([title, header.rstrip(), wire_param, f'.include "{netlist}"', *kept, ".end", ""])


def deck_delays(text):
    """The slicer delays of the select deck's own runs, as the words of its foreach list."""
    found = DELAY_LIST.findall(text)
    if len(found) != 1 or not found[0][1].split():
        raise TimingError(f"the select deck must have one foreach list of delays, and has {len(found)}")
    return found[0][1].split()


def with_delays(text, labels):
    """The select deck with its foreach list of slicer delays replaced."""
    deck_delays(text)
    if not labels or any(not re.fullmatch(r"\d+(\.\d+)?", label) for label in labels):
        raise TimingError(f"slicer delays must be plain numbers of ps, not {labels!r}")
    return DELAY_LIST.sub(lambda match: match[1] + " ".join(labels), text)


def label(delay_ps):
    return f"{delay_ps:.2f}"


# LOGS AND FIGURES

FAILURE = re.compile(r"(?i)^\s*(error|fatal)\b|failed!|timestep too small|aborted")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def check_log(log, analyses, where):
    """Fails on any ngspice error, on fewer finished analyses than the deck runs, or on a deck that
    stopped before the end of its control block."""
    lines = log.split("\n")
    failed = [line.strip() for line in lines if FAILURE.search(line)]
    for index, line in enumerate(lines):
        # a singular matrix opens gmin or source stepping, and is a failure only when no stepping completed
        if re.search(r"(?i)singular", line) and not any(
                re.search(r"(?i)stepping completed", later) for later in lines[index + 1:index + 6]):
            failed.append(line.strip())
    if failed:
        raise TimingError(f"{where}: ngspice reported {failed[:3]}")
    finished = log.count("No. of Data Rows")
    if finished < analyses:
        raise TimingError(f"{where}: {finished} of {analyses} analyses finished")
    if not any(line.strip() == FINISHED for line in lines):
        raise TimingError(f"{where}: the deck stopped before the end of its control block")


def pick(log, names, where):
    """{name: value} of the named figures; each must be printed exactly once as a finite number."""
    printed = {}
    for line in log.split("\n"):
        if match := FIGURE.match(line):
            printed.setdefault(match[1].lower(), []).append(match[2])
    found = {}
    for name in names:
        values = printed.get(name.lower(), [])
        if len(values) != 1:
            raise TimingError(f"{where}: {name} printed {len(values)} times, not once")
        try:
            value = float(values[0])
        except ValueError:
            raise TimingError(f"{where}: {name} = {values[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise TimingError(f"{where}: {name} = {values[0]}")
        found[name] = value
    return found


def select_run(log, delay_label, where):
    """Figures of one slicer delay of the select deck, under names without the delay."""
    found = pick(log, [f"{name}_{delay_label}" for name in SELECT_FIGURES], where)
    found = {name: found[f"{name}_{delay_label}"] for name in SELECT_FIGURES}
    for name in SELECT_TIMES:
        if abs(found[name]) > LONGEST_PS:
            raise TimingError(f"{where}: {name} at {delay_label} ps is {found[name]:.4g} ps, so the deck found no edge")
    return found


# MARGINS

def clock_to_latch(rise_ps, fall_ps):
    return max(rise_ps, fall_ps)


def first_request(target_ps, swept):
    """Request for the first run at the measured delay: the target less the drivers' excess over the
    request, interpolated between the deck's own runs ({requested ps: delay at the pins})."""
    requested = sorted(swept)
    excess = [swept[delay] - delay for delay in requested]
    return target_ps - float(np.interp(target_ps, requested, excess))


def corrected_request(request_ps, seen_ps, target_ps):
    return request_ps + target_ps - seen_ps


def decision_to_output(run):
    """Time from the decision's clock edge at the pins to the latest change of d_even, d_odd or a complement.

    The deck counts it from the nominal edge, so the offset of the edge at the pins is taken off. Even
    and odd outputs are not told apart there, so the smaller offset of clk and clkb is taken.
    """
    return run["decision_to_output"] - min(run["clock_offset"], run["clockb_offset"])


# TAP-2 MARGIN
# The held d_even of bit k steers the even summer's tap 2 for bit k + 2, which the even slicers
# sample 2 UI after bit k's clock edge; d_odd likewise. Within those 2 UI the decision must reach
# d_even and its complement (slicer, mux, hold latch and driver, all in the select deck's decision
# to output at the slicer's own delay), and then the summer output must settle to 90 % of the tap
# step, which the summer deck counts from the crossing of d2 through vdd/2, the same crossing
# that ends the decision to output.
def tap2_margin(decision_to_output_ps, tap_settling_ps):
    return 2 * UI_PS - decision_to_output_ps - tap_settling_ps


# RUNS

class Runner:
    def __init__(self, header, netlist, folder, minutes):
        self.header, self.netlist = header, Path(netlist).resolve()
        self.folder = Path(folder).resolve()
        self.minutes = minutes
        self.count = 0
        self.environment = dict(os.environ)
        if "SPICE_USERINIT_DIR" not in self.environment:
            self.environment = corners.spiceinit(self.folder / "spiceinit")

    def deck(self, name):
        return compose((DECKS / name).read_text(), self.header, corners.dfe_wire_param(), self.netlist)

    def ngspice(self, text, name, analyses):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(text)
        where = f"{name} (see {folder / 'run.log'})"
        try:
            with open(folder / "run.log", "w") as stream:
                done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=self.environment, stdout=stream,
                                      stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, timeout=self.minutes * 60)
        except subprocess.TimeoutExpired:
            raise TimingError(f"{where}: ngspice ran past {self.minutes} minutes") from None
        except FileNotFoundError:
            raise TimingError("ngspice is not on the path") from None
        self.count += 1
        log = (folder / "run.log").read_text(errors="replace")
        if done.returncode != 0:
            raise TimingError(f"{where}: ngspice exited with {done.returncode}")
        check_log(log, analyses, where)
        return log, where


def slicer_figures(runner):
    log, where = runner.ngspice(runner.deck(CLOCK_TO_LATCH_DECK), "slicer_clkq", 1)
    found = pick(log, ["clk_q_rise_ps", "clk_q_fall_ps"], where)
    if not all(0 < value < LONGEST_PS for value in found.values()):
        raise TimingError(f"{where}: clock to latch {found} is out of range")
    return {"clock_to_latch_ps": clock_to_latch(found["clk_q_rise_ps"], found["clk_q_fall_ps"]),
            "clock_to_latch_rise_ps": found["clk_q_rise_ps"],
            "clock_to_latch_fall_ps": found["clk_q_fall_ps"]}


def summer_figures(runner):
    # one ac analysis, then six transients over the h2 codes and calibration settings
    log, where = runner.ngspice(runner.deck(SUMMER_DECK), "summer_step", 7)
    found = pick(log, ["settle_90_ps", "h2_settle_90_ps", "h2_c15_mv"], where)
    # The deck measures the tap settling only where the tap step passes 2 mV and leaves 0 otherwise.
    if found["h2_c15_mv"] <= 1.0 or not 0 < found["h2_settle_90_ps"] < LONGEST_PS:
        raise TimingError(f"{where}: no tap settling at full-scale h2 ({found})")
    if not 0 < found["settle_90_ps"] < LONGEST_PS:
        raise TimingError(f"{where}: input-step settling {found['settle_90_ps']} ps is out of range")
    return {"summer_tap_settling_ps": found["h2_settle_90_ps"],
            "summer_step_settling_ps": found["settle_90_ps"],
            "summer_h2_full_scale_mv": found["h2_c15_mv"]}


def select_figures(runner, target_ps, tap_settling_ps):
    """The select deck's own runs, then runs at the measured slicer delay until it reaches the pins."""
    text = runner.deck(SELECT_DECK)
    own = deck_delays(text)
    log, where = runner.ngspice(text, "dfe_select/own", len(own))
    swept = {word: select_run(log, word, where) for word in own}
    extra = pick(log, ["force_errors", "mux_delay"], where)

    request = first_request(target_ps, {float(word): run["slicer_delay"] for word, run in swept.items()})
    for attempt in range(CORRECTIONS + 1):
        word = label(request)
        log, where = runner.ngspice(with_delays(text, [word]), f"dfe_select/at-{word}", 1)
        run = select_run(log, word, where)
        if abs(run["slicer_delay"] - target_ps) <= DELAY_TOLERANCE_PS:
            break
        request = corrected_request(request, run["slicer_delay"], target_ps)
    else:
        raise TimingError(f"{where}: the slicer delay at the pins is {run['slicer_delay']} ps after "
                          f"{CORRECTIONS} corrections, against {target_ps:.2f} ps")

    delay = decision_to_output(run)
    return {
        "slicer_delay_ps": run["slicer_delay"],
        "unrolled_margin_ps": run["latch_setup_slack"],
        "hold_slack_ps": run["latch_hold_slack"],
        "decision_to_output_ps": delay,
        "tap2_margin_ps": tap2_margin(delay, tap_settling_ps),
        "select_errors": run["errors"],
        "select_extra_transitions": run["extra_transitions"],
        "monitor_errors": run["mon_errors"] + sum(each["mon_errors"] for each in swept.values()),
        "select_errors_own_delays": sum(each["errors"] for each in swept.values()),
        "select_extra_transitions_own_delays": sum(each["extra_transitions"] for each in swept.values()),
        "unrolled_margin_own_delays_ps": min(each["latch_setup_slack"] for each in swept.values()),
        "hold_slack_own_delays_ps": min(each["latch_hold_slack"] for each in swept.values()),
        "force_errors": extra["force_errors"],
        "mux_delay_ps": extra["mux_delay"],
    }


# MAIN

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--minutes", type=float, default=20, help="time limit of each ngspice run")
    args = parser.parse_args()
    corners.yield_to_lanes()

    if "SIGNOFF_HEADER" in os.environ:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        header = corners.header(args.corner)
        folder = ROOT / "build" / "dfe_timing" / f"{args.corner}-{corners.wire_view()}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "cells.spice"
        netlist.write_text("\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS))

    runner = Runner(header, netlist, folder, args.minutes)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    found = slicer_figures(runner)
    found.update(summer_figures(runner))
    found.update(select_figures(runner, found["clock_to_latch_ps"], found["summer_tap_settling_ps"]))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_seconds"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    found["ngspice_runs"] = runner.count
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"dfe_timing: {corners.wire_view()} view, {runner.count} ngspice runs in {folder}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (TimingError, OSError, KeyError) as error:
        print(f"dfe_timing: {error}", file=sys.stderr)
        sys.exit(1)
