"""Front-end offset over the slicer seeds: rx_ctle and rx_gain under cal_en, input shorted, then trimmed by fe_trim."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import corners, mismatch  # noqa: E402

CELLS = ["rx_term", "rx_bias", "rx_ctle", "rx_gain"]
CTLE_CODE = 7          # the lane's code; the boost bank carries no dc current
BIT_RESISTOR = "10k"
FIGURE = re.compile(r"^\s*(offset_\w+)\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$")


class OffsetError(RuntimeError):
    pass


def trim_bits(code):
    """fe_trim as sign-magnitude bits, t6 first."""
    if not -63 <= code <= 63:
        raise OffsetError(f"trim code {code} is beyond the 6-bit magnitude")
    return [int(code < 0)] + [(abs(code) >> bit) & 1 for bit in range(5, -1, -1)]


# DECK

def chain_lines(index, seed_text, seed, code):
    """One chain: its seeded subcircuit copies, instances and trim bits, nets suffixed by the chain index."""
    suffix = f"_{index}"
    ctle_bits = " ".join("hi" if CTLE_CODE >> bit & 1 else "lo" for bit in (2, 1, 0))
    trim = [f"trim{suffix}_{bit}" for bit in range(6, -1, -1)]
    ctle = f"xctle{suffix} padp{suffix} padn{suffix} ctlep{suffix} ctlen{suffix} {ctle_bits} cal vbn vdd 0 rx_ctle"
    gain = f"xgain{suffix} ctlep{suffix} ctlen{suffix} gainp{suffix} gainn{suffix} {' '.join(trim)} vbn vdd 0 rx_gain"
    bits = [f"r{net} {net} {'hi_source' if value else '0'} {BIT_RESISTOR}" for net, value in zip(trim, trim_bits(code))]
    term = f"xterm{suffix} padp{suffix} padn{suffix} vcm 0 rx_term"
    if seed is None:
        return [], [term, ctle, gain, *bits]
    definitions, instances, _ = mismatch.seed_instances(seed_text, [(ctle, "xlane.xctle"), (gain, "xlane.xgain")],
                                                        seed)
    # copies of different seeds must not share a subcircuit name
    rename = lambda text: re.sub(r"__m(\d+)\b", rf"__{index}m\1", text)
    return [rename(definitions)], [term, *[rename(line) for line in instances], *bits]


def deck(seeds, codes, header):
    """A nominal chain and one chain a seed, all from one bias. Each chain's pads sit at vcm through its termination."""
    netlist = "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in CELLS)
    seed_text = "\n".join((ROOT / "circuits" / f"{cell}.sp").read_text() for cell in ("rx_ctle", "rx_gain"))
    if len(codes) != len(seeds) + 1:
        raise OffsetError(f"{len(codes)} codes for {len(seeds) + 1} chains")
    definitions, chains = [], []
    for index, (seed, code) in enumerate(zip([None, *seeds], codes)):
        written, lines = chain_lines(index, seed_text, seed, code)
        definitions += written
        chains += lines
    names = [f"offset_{index}" for index in range(len(codes))]
    return "\n".join([
        "* fe_offset: seeded rx_ctle and rx_gain under cal_en",
        header.rstrip(),
        netlist,
        *definitions,
        "vdd vdd 0 {vdd}",
        "vhi hi_source 0 {vdd}",
        f"rhi hi_source hi {BIT_RESISTOR}",
        f"rlo lo 0 {BIT_RESISTOR}",
        f"rcal hi_source cal {BIT_RESISTOR}",
        "xbias vdd 0 vcm vbn rx_bias",
        *chains,
        ".control",
        "op",
        *[f"let {name} = 1000*(v(gainp_{index}) - v(gainn_{index}))" for index, name in enumerate(names)],
        "print " + " ".join(names),
        ".endc",
        ".end",
        "",
    ])


# RESULT

def offsets(log, count):
    """Output offsets in mV, nominal chain first, from the printed figures. Missing or extra figures fail."""
    found = {}
    for line in log.split("\n"):
        if match := FIGURE.match(line):
            found[match[1]] = float(match[2])
    wanted = [f"offset_{index}" for index in range(count)]
    missing = [name for name in wanted if name not in found]
    if missing or len(found) != count:
        raise OffsetError(f"ngspice printed {len(found)} offsets for {count} chains (missing {missing[:3]})")
    return np.array([found[name] for name in wanted])


def summary(seeds, values):
    """sigma is the RMS about zero, because the offset of nominal devices is zero."""
    values = np.asarray(values, dtype=float)
    if len(seeds) != len(values) or len(values) < 2:
        raise OffsetError("one offset per seed is needed, at least two seeds")
    worst = int(np.argmax(np.abs(values)))
    return {"sigma": float(np.sqrt(np.mean(values ** 2))), "mean": float(np.mean(values)),
            "worst": float(values[worst]), "worst_seed": seeds[worst]}


class Search:
    """Bisection of each chain's trim code for the sign change of its offset, as a trim loop would do.

    lo and hi start one past full scale (-64, +64) and stand for an offset below and above zero.
    After seven steps they are neighbours and the one of the two codes with the smaller offset is kept.
    """

    def __init__(self, count):
        self.lo, self.hi = [-64] * count, [64] * count
        self.seen = [{} for _ in range(count)]

    def codes(self):
        return [(lo + hi) // 2 for lo, hi in zip(self.lo, self.hi)]

    def update(self, codes, values):
        if len(codes) != len(values) or len(codes) != len(self.lo):
            raise OffsetError("one offset per chain is needed")
        for index, (code, value) in enumerate(zip(codes, values)):
            self.seen[index][code] = value
            if value > 0:
                self.hi[index] = code
            else:
                self.lo[index] = code

    def done(self):
        return all(hi - lo <= 1 for lo, hi in zip(self.lo, self.hi))

    def result(self):
        """(code, offset) of each chain. A trim that leaves more offset than code 0 has the wrong sign and fails."""
        chosen = []
        for lo, hi, seen in zip(self.lo, self.hi, self.seen):
            tried = {code: seen[code] for code in (lo, hi) if code in seen}
            if not tried or 0 not in seen:
                raise OffsetError("a chain was never simulated at code 0")
            code = min(tried, key=lambda key: abs(tried[key]))
            if abs(tried[code]) > abs(seen[0]):
                raise OffsetError(f"code {code} leaves {tried[code]:.2f} mV against {seen[0]:.2f} mV at code 0")
            chosen.append((code, tried[code]))
        return chosen


def simulate(seeds, codes, corner, folder, minutes):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(seeds, codes, corners.header(corner)))
    environment = corners.spiceinit(ROOT / "build" / "spice")
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise OffsetError(f"ngspice ran past {minutes} min in {folder}") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", log):
        raise OffsetError(f"ngspice failed (exit {done.returncode}); see {folder / 'run.log'}")
    return offsets(log, len(codes))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--minutes", type=float, default=5, help="time limit of each ngspice run")
    args = parser.parse_args()
    folder = ROOT / "build" / "run" / f"fe_offset-{args.corner}"
    seeds = list(mismatch.SLICER_SEEDS)
    start = resource.getrusage(resource.RUSAGE_CHILDREN)

    # SEARCH
    # The first step is code 0, so it gives the untrimmed offsets.
    search = Search(len(seeds) + 1)
    untrimmed = None
    for step in range(7):
        codes = search.codes()
        values = simulate(seeds, codes, args.corner, folder / f"step{step}", args.minutes)
        untrimmed = values if untrimmed is None else untrimmed
        search.update(codes, values)
    if not search.done():
        raise OffsetError("the trim search did not close in seven steps")
    codes, trimmed = zip(*search.result())
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    print(f"threshold mismatch {1000 * mismatch.SIGMA:.0f} mV a device, seeds {seeds[0]} to {seeds[-1]}, "
          f"paths xlane.xctle and xlane.xgain, {args.corner}")
    print(f"{'seed':10s} {'offset':>9s} {'code':>5s} {'trimmed':>9s}")
    for seed, offset, code, residual in zip(seeds, untrimmed[1:], codes[1:], trimmed[1:]):
        print(f"{seed:10s} {offset:9.2f} {code:5d} {residual:9.2f}")
    result = summary(seeds, untrimmed[1:])
    print(f"fe_offset_nominal_mv = {untrimmed[0]:.4f}")
    print(f"fe_offset_sigma_mv = {result['sigma']:.3f}")
    print(f"fe_offset_mean_mv = {result['mean']:.3f}")
    print(f"fe_offset_worst_mv = {result['worst']:.3f}")
    print(f"fe_trimmed_worst_mv = {np.max(np.abs(trimmed[1:])):.3f}")
    print(f"fe_trim_code_worst = {np.max(np.abs(codes[1:]))}")
    print(f"worst seed: {result['worst_seed']}")
    print(f"cpu_s = {used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime:.1f}")


if __name__ == "__main__":
    main()
