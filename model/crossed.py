"""Run each block's shortest bench at the crossed corners and print their figures side by side."""

import argparse
import re
import sys
import time
from pathlib import Path

from model import corners, run

ROOT = corners.ROOT
FOLDER = ROOT / "build" / "crossed"

# (blocks, bench, figures left out of the table)
BENCHES = [
    ("rx_term rx_bias rx_ctle rx_gain", "ctle_ac.sp", None),
    ("rx_term rx_bias rx_ctle rx_gain", "ctle_cal.sp", None),
    ("rx_gain", "gain_dac.sp", None),
    ("rx_summer", "summer_step.sp", None),
    ("rx_slicer", "slicer_clkq.sp", None),
    ("rx_slicer", "slicer_dac.sp", None),
    ("rx_dfe_select", "dfe_select.sp", None),
    ("rx_div", "div_reset.sp", None),
    ("rx_demux", "demux.sp", None),
    ("rx_pi rx_clkbuf", "pi_codes.sp", r"(delay|step|inl|duty)_c\d+"),
]


def selected(blocks=None, benches=None):
    chosen = []
    for owners, bench, hidden in BENCHES:
        if blocks and not set(blocks) & set(owners.split()):
            continue
        if benches and Path(bench).stem not in benches:
            continue
        chosen.append((owners, bench, hidden))
    if not chosen:
        raise SystemExit(f"no bench is left by blocks {blocks} and benches {benches}")
    return chosen


def run_one(bench, corner, minutes):
    """(figures, failure) of one bench at one corner. A failure is a string, never an empty result."""
    try:
        log, _ = run.run(ROOT / "benches" / bench, corner, folder=FOLDER / f"{Path(bench).stem}-{corner}",
                         minutes=minutes)
    except SystemExit as stop:
        return {}, str(stop)
    except Exception as error:  # noqa: BLE001  every crash is a failure of the run
        return {}, f"{type(error).__name__}: {error}"
    figures = run.figures(log)
    if not figures:
        return {}, "printed no figures"
    return figures, None


def table(bench, hidden, names, results):
    """Lines of one bench's table: a row per figure, a column per corner, failures spelled out."""
    shown = sorted({figure for figures, _ in results.values() for figure in figures})
    if hidden:
        shown = [figure for figure in shown if not re.fullmatch(hidden, figure)]
    width = max([len(figure) for figure in shown] + [12])
    lines = [f"== {bench}", f"{'':{width}}  " + "  ".join(f"{name:>12}" for name in names)]
    for figure in shown:
        cells = []
        for name in names:
            figures, failure = results[name]
            if failure:
                cells.append(f"{'FAILED':>12}")
            elif figure not in figures:
                cells.append(f"{'MISSING':>12}")
            else:
                cells.append(f"{figures[figure]:>12.5g}")
        lines.append(f"{figure:{width}}  " + "  ".join(cells))
    for name in names:
        failure = results[name][1]
        if failure:
            lines.append(f"FAILED {bench} at {name}: {failure}")
    return lines


def failed(results):
    """Corners at which a bench failed or left out a figure that another corner printed."""
    everything = {figure for figures, _ in results.values() for figure in figures}
    return [name for name, (figures, failure) in results.items() if failure or set(figures) != everything]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=list(corners.crossed()),
                        help="corners to run, the crossed four unless given")
    parser.add_argument("--block", nargs="+", help="only the benches of these blocks")
    parser.add_argument("--bench", nargs="+", help="only these benches, by name without .sp")
    parser.add_argument("--minutes", type=float, default=30, help="time limit of one ngspice run")
    args = parser.parse_args(argv)
    for name in args.corner:
        corners.find(name)

    report, bad = [], []
    for _, bench, hidden in selected(args.block, args.bench):
        results = {}
        for name in args.corner:
            started = time.time()
            results[name] = run_one(bench, name, args.minutes)
            state = "failed" if results[name][1] else "done"
            print(f"{bench} at {name}: {state} in {time.time() - started:.0f} s", file=sys.stderr, flush=True)
        report += table(bench, hidden, args.corner, results) + [""]
        bad += [f"{bench} at {name}" for name in failed(results)]

    print("\n".join(report))
    if bad:
        print(f"CROSSED FAILED: {', '.join(bad)}")
        return 1
    print("CROSSED: every bench ran at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
