"""Analytic side of the supply model, and the impedance plot drawn from the pdn bench."""

import argparse
import math
import re
from pathlib import Path

import numpy as np

from model import corners, run

SUPPLY = corners.ROOT / "benches" / "supply.sp"
DECK = corners.ROOT / "benches" / "pdn.sp"
PLOT = corners.ROOT / "doc" / "plots" / "pdn_impedance.png"

SITES = 8
PEAK_BAND = (10e6, 1e9)                            # where the bench looks for the die-package peak
FA_BAND = (150e6, 300e6)                           # so that the PRBS7 harmonics reach Fa
BASE_NAMES = ("csite", "rsite", "rmesh", "lmesh", "l1", "r1", "ck", "cp", "rp", "rreg", "stagger")
FIGURE_NAMES = ("antiresonance_error_pct", "peak_reduction_pct", "fa_analytic_mhz", "fa_peak_mhz",
                "zpeak_open", "zpeak_tuned")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


class SupplyModelError(Exception):
    pass


# VALUES

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise SupplyModelError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def nominal(path=SUPPLY):
    """The plain-number .param values of the supply model, in SI units and without their pdn_ prefix."""
    path = Path(path)
    if not path.is_file():
        raise SupplyModelError(f"no supply model at {path}")
    values = {}
    for name, value in re.findall(r"(?im)^\.param\s+pdn_(\w+)\s*=\s*([^\s{}$]+)", path.read_text()):
        values[name.lower()] = spice_number(value)
    if missing := [name for name in BASE_NAMES if name not in values]:
        raise SupplyModelError(f"{path.name} lacks pdn_{', pdn_'.join(missing)}")
    return values


def antiresonance(l1, cc):
    return 1 / (2 * math.pi * math.sqrt(l1 * cc))


def tuned_inductance(l1, cc, ck):
    """Mounting inductance that puts the series resonance of Ck on the anti-resonance of L1 and Cc."""
    return l1 * cc / ck


def damping_resistance(lk, ck, zeta=1.0):
    """Series resistance that gives the Ck branch the damping ratio zeta."""
    return 2 * zeta * math.sqrt(lk / ck)


def lumped(corner="tt", path=SUPPLY):
    """The supply model with its eight sites taken together, at a corner. Package and board parts do not scale."""
    base, scale = nominal(path), corners.parameters(corner)
    cc_nominal = SITES * base["csite"]
    lk = tuned_inductance(base["l1"], cc_nominal, base["ck"])
    return {"cc": cc_nominal * scale["cscale"], "rc": base["rsite"] * scale["rscale"] / SITES,
            "l1": base["l1"], "r1": base["r1"], "ck": base["ck"], "lk": lk,
            "esr": damping_resistance(lk, base["ck"]), "cp": base["cp"], "rp": base["rp"], "rreg": base["rreg"]}


def impedance(freq, values, package_decap=True):
    """|Z| of the lumped circuit (die decap, package decap branch, L1 to the board decap and regulator)."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    board = 1 / (1 / (values["rp"] + 1 / (s * values["cp"])) + 1 / values["rreg"])
    admittance = 1 / (values["rc"] + 1 / (s * values["cc"])) + 1 / (values["r1"] + s * values["l1"] + board)
    if package_decap:
        admittance = admittance + 1 / (values["esr"] + s * values["lk"] + 1 / (s * values["ck"]))
    return np.abs(1 / admittance)


def peak(freq, z, band=PEAK_BAND):
    """(frequency, |Z|) of the largest |Z| inside the band."""
    freq, z = np.asarray(freq), np.asarray(z)
    inside = (freq >= band[0]) & (freq <= band[1])
    if not inside.any():
        raise SupplyModelError(f"no point between {band[0]:.3g} and {band[1]:.3g} Hz")
    index = np.flatnonzero(inside)[np.argmax(z[inside])]
    return freq[index], z[index]


# BENCH RESULTS

def read_impedance(path):
    """(frequency, |Z| without Ck, |Z| with Ck) as the pdn bench wrote them."""
    path = Path(path)
    if not path.is_file():
        raise SupplyModelError(f"the pdn bench left no {path.name} in {path.parent}")
    lines = path.read_text().split("\n")
    if lines[0].split() != ["frequency", "z_open", "z_tuned"]:
        raise SupplyModelError(f"{path} does not start with the columns frequency z_open z_tuned")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SupplyModelError(f"{path} holds a value that is not a number: {error}") from None
    if table.ndim != 2 or table.shape[1] != 3 or len(table) < 100:
        raise SupplyModelError(f"{path} holds no sweep of three columns")
    if not np.isfinite(table).all() or (table[:, 1:] <= 0).any():
        raise SupplyModelError(f"{path} holds an impedance that is not finite and positive")
    if (np.diff(table[:, 0]) <= 0).any():
        raise SupplyModelError(f"{path} has frequencies that do not increase")
    return table[:, 0], table[:, 1], table[:, 2]


def figures(log):
    """The bench's figures from its log; every one that the rows and the report need must be there."""
    found = run.figures(log)
    if missing := [name for name in FIGURE_NAMES if name not in found or not math.isfinite(found[name])]:
        raise SupplyModelError(f"the pdn log lacks {', '.join(missing)}")
    return found


def simulate(corner="tt", folder=None):
    log, folder = run.run(DECK, corner, folder)
    return figures(log), read_impedance(Path(folder) / "impedance.txt")


# PLOT

def draw(freq, z_open, z_tuned, fa, corner, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    axes.loglog(freq, z_open, color="tab:red", linewidth=1.2, label="without Ck")
    axes.loglog(freq, z_tuned, color="tab:blue", linewidth=1.2, label="with Ck tuned to Fa")
    axes.axvline(fa, color="grey", linestyle=":", linewidth=1, label=f"Fa = {fa / 1e6:.1f} MHz (analytic)")
    axes.set_xlim(1e6, 1e10)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("|Z| at the victim lane (ohm)")
    axes.set_title(f"Supply impedance, {corner} corner", fontsize=10)
    axes.grid(True, which="major", linewidth=0.4, alpha=0.6)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path


def summary():
    for corner in corners.corners():
        values = lumped(corner)
        fa = antiresonance(values["l1"], values["cc"])
        freq = np.geomspace(*PEAK_BAND, 20001)
        _, open_peak = peak(freq, impedance(freq, values, package_decap=False))
        _, tuned_peak = peak(freq, impedance(freq, values))
        print(f"{corner}: Fa {fa / 1e6:.1f} MHz, Lk {values['lk'] * 1e12:.1f} pH, ESR {values['esr'] * 1e3:.0f} mOhm, "
              f"lumped peak {open_peak:.3f} to {tuned_peak:.3f} ohm ({100 * (1 - tuned_peak / open_peak):.1f} %)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", action="store_true", help="run the pdn bench and draw its impedance")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    if not args.plot:
        summary()
        return
    found, (freq, z_open, z_tuned) = simulate(args.corner)
    path = draw(freq, z_open, z_tuned, found["fa_analytic_mhz"] * 1e6, args.corner)
    print(f"antiresonance_error_pct = {found['antiresonance_error_pct']:.4g}")
    print(f"peak_reduction_pct = {found['peak_reduction_pct']:.4g}")
    print(f"plot: {path.relative_to(corners.ROOT)} ({path.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
