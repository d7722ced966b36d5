"""Run one ngspice deck at one corner, outside signoff, and print its figures.

The deck's own .param lines come first and the corner's after them, so a deck may hold defaults. The
wire load of the DFE slicer block follows the view (RX_WIRE_VIEW) in the same way.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from model import corners

ROOT = corners.ROOT
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|\s)")
FAILED = re.compile(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|measure .* failed|failed!")


def compose(deck, corner):
    """The deck as ngspice will run it: corner header, deck body, corner parameters."""
    text = Path(deck).read_text()
    text = text.replace("$ROOT", str(ROOT))
    lines = text.split("\n")
    title, body = lines[0], [line for line in lines[1:] if line.strip().lower() != ".end"]
    params = [f".param {key}={value}" for key, value in corners.parameters(corner).items() if key != "temp"]
    params.append(corners.dfe_wire_param())
    return "\n".join([title, corners.header(corner), *body, *params, ".end", ""])


def run(deck, corner="tt", folder=None, minutes=30):
    """Run the deck in its own folder. Returns (log text, folder). Raises on any ngspice failure."""
    deck = Path(deck).resolve()
    folder = Path(folder or ROOT / "build" / "run" / f"{deck.stem}-{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    # includes in the deck are relative to its own folder
    text = re.sub(r'(?im)^(\.include\s+)"?(?!/)([^"\s]+)"?', lambda m: f'{m[1]}"{(deck.parent / m[2]).resolve()}"', compose(deck, corner))
    (folder / "run.sp").write_text(text)
    environment = corners.spiceinit(ROOT / "build" / "spice")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SystemExit(f"{deck.name} at {corner}: ngspice ran past {minutes} min") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.split("\n") if FAILED.search(line)]
    if done.returncode != 0 or bad:
        raise SystemExit(f"{deck.name} at {corner} failed (exit {done.returncode}): {bad[:3]}; see {folder / 'run.log'}")
    if not re.search(r"(?i)transient analysis|ac analysis|dc transfer|operating point|No. of Data Rows", log):
        raise SystemExit(f"{deck.name} at {corner}: the log shows no finished analysis; see {folder / 'run.log'}")
    return log, folder


def figures(log):
    found = {}
    for line in log.split("\n"):
        if (match := FIGURE.match(line)) and not line.rstrip().endswith("bytes."):
            found[match[1].lower()] = float(match[2])
    return found


# DECKS OF THE MODEL

class CharacterisationError(RuntimeError):
    pass


def simulate(text, folder, name, minutes=10):
    """Run one deck in folder with ngspice and return its log. Raises on any sign of failure.

    Every deck ends its control block by echoing <name>_finished, so a run that stops early
    is caught even when ngspice exits with 0.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    environment = dict(os.environ) if "SPICE_USERINIT_DIR" in os.environ else corners.spiceinit(folder)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise CharacterisationError(f"{name}: ngspice ran past {minutes} min in {folder}") from None
    except FileNotFoundError:
        raise CharacterisationError("ngspice is not on the path") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if FAILED.search(line)]
    if done.returncode != 0 or bad:
        raise CharacterisationError(f"{name} failed (exit {done.returncode}): {bad[:3]}; see {folder / (name + '.log')}")
    if f"{name}_finished" not in log:
        raise CharacterisationError(f"{name}: the log shows no end of the analysis; see {folder / (name + '.log')}")
    return log


# COMMAND LINE

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--minutes", type=float, default=30)
    args = parser.parse_args()
    log, folder = run(args.deck, args.corner, minutes=args.minutes)
    for name, value in figures(log).items():
        print(f"{name} = {value:.6g}")
    print(f"run folder: {folder}", file=sys.stderr)


if __name__ == "__main__":
    main()
