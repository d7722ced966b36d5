import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
DERATE = re.compile(r"^set_timing_derate\s+(?P<options>(?:-\w+\s+)+)(?P<factor>[-+0-9.eE]+)\s*(?P<objects>.*)$")
UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3}


class ReportError(ValueError):
    pass


# PARSERS

def one_number(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise ReportError(f"{what}: expected one match of {pattern!r}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"{what}: {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {found[0]!r} is not finite")
    return value


def time_unit_ns(text):
    """Nanoseconds in one time unit of the tool's reports, from report_units."""
    found = re.findall(r"^\s*time\s+(\d*\.?\d*)\s*([fpnu]s)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"report_units: expected one time line, found {len(found)}")
    scale, unit = found[0]
    return float(scale or 1) * UNITS[unit]


def corner_timing(text):
    """(corner, setup slack ns, hold slack ns) of one timing session's output."""
    corners = re.findall(r"^timing corner (\w+): \d+ Liberty files$", text, re.M)
    if len(corners) != 1:
        raise ReportError(f"timing output: expected one corner line, found {len(corners)}")
    unit = time_unit_ns(text)
    number = r"(-?\d+\.?\d*(?:[eE][-+]?\d+)?|\S+)"
    setup = one_number(rf"^worst slack max {number}\s*$", text, "worst setup slack")
    hold = one_number(rf"^worst slack min {number}\s*$", text, "worst hold slack")
    return corners[0], setup * unit, hold * unit


def worst_slacks(sessions):
    """Worst setup and hold slack (ns) and the number of corners over the timing sessions' outputs."""
    timed = [corner_timing(text) for text in sessions]
    names = [corner for corner, _, _ in timed]
    if not timed or len(set(names)) != len(names):
        raise ReportError(f"timing sessions: corners {names} are not distinct")
    return min(setup for _, setup, _ in timed), min(hold for _, _, hold in timed), len(timed)


def derate_pct(sdc_text):
    """Derate in % that the constraints as written back by the tool apply, the least of early and
    late on cells and nets, each of which must be set."""
    factors = {}
    for line in sdc_text.splitlines():
        match = DERATE.match(line.strip())
        if not match:
            continue
        if match["objects"]:
            raise ReportError(f"derate on objects only: {line.strip()!r}")
        options = set(match["options"].split())
        factor = float(match["factor"])
        sides = [side for side in ("early", "late") if f"-{side}" in options]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in options] or ["cell_delay", "net_delay"]
        if len(sides) != 1:
            raise ReportError(f"derate without one side: {line.strip()!r}")
        for kind in kinds:
            key = (sides[0], kind)
            margin = 100 * (1 - factor) if sides[0] == "early" else 100 * (factor - 1)
            factors[key] = min(margin, factors.get(key, margin))
    missing = [key for key in (("early", "cell_delay"), ("early", "net_delay"), ("late", "cell_delay"),
                               ("late", "net_delay")) if key not in factors]
    if missing:
        raise ReportError(f"no derate for {missing}")
    return min(factors.values())


def route_violations(log_text, report_text):
    """Violations after the last detailed-route pass, from its log, checked against its DRC report."""
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log_text, re.M)
    if not counts:
        raise ReportError("detailed-route log: no violation count")
    if not re.search(r"Complete detail routing\.", log_text):
        raise ReportError("detailed-route log: routing did not complete")
    reported = len(re.findall(r"^\s*violation type:", report_text, re.M))
    if reported != int(counts[-1]):
        raise ReportError(f"detailed route: log says {counts[-1]} violations, DRC report lists {reported}")
    return int(counts[-1])


def antenna_violations(text):
    """(net, pin) violations of check_antennas."""
    nets = one_number(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", text, "antenna nets")
    pins = one_number(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.", text, "antenna pins")
    return int(nets), int(pins)


def design_figures(text):
    """Logic cells and core area (um2) printed by the timing script."""
    cells = one_number(r"^logic cells (\d+)$", text, "logic cells")
    area = one_number(r"^core area (\d+\.?\d*) um2$", text, "core area")
    return int(cells), area


# RUNS

def run(command, log, environment):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise RuntimeError(f"{' '.join(map(str, command))} failed with {result.returncode}; see {log}\n{tail}")


def main():
    # --reuse times the routed design of the last run again, outside sign-off
    reuse = "--reuse" in sys.argv[1:] and "SIGNOFF_DIR" not in os.environ
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "run"
    timing = folder / "timing"
    if not reuse:
        shutil.rmtree(work, ignore_errors=True)
    shutil.rmtree(timing, ignore_errors=True)
    timing.mkdir()
    started = time.process_time()
    # The flow's makefile is not safe in parallel, and a parent make (make test runs sign-off under -j2)
    # passes its jobs down through MAKEFLAGS, which made a step start before the file it needs existed.
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment |= {"TMPDIR": "/tmp", "PYTHONPATH": str(ROOT)}
    make = ["make", "--no-print-directory", "-f", "flow/Makefile", f"RUN={work}"]

    try:
        if not reuse:
            run(make + ["all"], folder / "flow.log", environment)
        sessions = []
        for corner in CORNERS:
            log = folder / f"timing_{corner}.log"
            run(make + ["timing", f"RX_CORNER={corner}", f"RX_TIMING_DIR={timing}"], log, environment)
            sessions.append(log.read_text(errors="replace"))

        setup, hold, corners_timed = worst_slacks(sessions)
        derate = min(derate_pct((timing / f"constraints_{corner}.sdc").read_text()) for corner in CORNERS)
        results = work / "results" / "asap7" / "rx_core" / "base"
        logs = work / "logs" / "asap7" / "rx_core" / "base"
        reports = work / "reports" / "asap7" / "rx_core" / "base"
        violations = route_violations((logs / "5_2_route.log").read_text(errors="replace"),
                                      (reports / "5_route_drc.rpt").read_text(errors="replace"))
        antenna_nets, antenna_pins = antenna_violations(sessions[0])
        cells, area = design_figures(sessions[0])
        if not (results / "6_final.gds").stat().st_size:
            raise ReportError("6_final.gds is empty")
    except (RuntimeError, ReportError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"derate_pct = {derate:g}")
    print(f"corners_timed = {corners_timed}")
    print(f"route_violations = {violations}")
    print(f"antenna_violations = {antenna_nets}")
    print(f"antenna_pin_violations = {antenna_pins}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {area:.1f}")
    print(f"cpu_s = {time.process_time() - started + children.ru_utime + children.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
