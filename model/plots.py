from pathlib import Path

import numpy as np

from model.constants import BER

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"
FLOOR = 1e-16


def quantised(path):
    """Rewrite a PNG with a palette of 32 colours, which keeps a committed plot small."""
    from PIL import Image

    Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)


def bathtub(result, corner, path=None, target=BER, margin=None):
    """Error rate against sampling phase of the chosen setting, from the statistical eye.

    With margin (link.LockMargin) the curve is the one at the trained slicer residuals, and
    the phases where rx_core locked are marked with the margin read left and right of them.
    """
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(path or PLOTS / f"bathtub_{corner}.png")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(figsize=(6, 4))
    phases, ber = (result.phases_ui, result.ber) if margin is None else (margin.phases_ui, margin.ber)
    # the convolution's rounding leaves a floor near 1e-17, so rates below FLOOR are drawn at it
    axes.semilogy(phases, np.clip(ber, FLOOR, 1), color="tab:blue", linewidth=1.2)
    axes.axhline(target, color="black", linewidth=0.8, linestyle="--")
    if margin is None and result.margin_ui > 0:
        left = result.centre_ui - result.margin_ui / 2
        axes.annotate("", (left, target), (left + result.margin_ui, target),
                      arrowprops=dict(arrowstyle="<->", color="tab:red"))
        axes.text(result.centre_ui, target * 1e2, f"{result.margin_ui:.3f} UI at {target:.0e}", ha="center",
                  color="tab:red")
    if margin is not None:
        for index, phase in enumerate(margin.locked_ui):
            axes.axvline(phase, color="tab:green", linewidth=1.0,
                         label="phases where rx_core locked, even and odd half" if index == 0 else None)
        start, stop = margin.locked_ui.min(), margin.locked_ui.max()
        axes.annotate("", (start - margin.left_ui, target), (start, target),
                      arrowprops=dict(arrowstyle="<->", color="tab:red"))
        axes.annotate("", (stop, target), (stop + margin.right_ui, target),
                      arrowprops=dict(arrowstyle="<->", color="tab:red"))
        axes.text((start + stop) / 2, target * 1e2, f"{margin.left_ui:.3f} UI left, {margin.right_ui:.3f} UI right "
                  f"at {target:.0e}", ha="center", color="tab:red")
        axes.legend(loc="lower right", fontsize=8)
    axes.set_xlabel("sampling phase against the pulse peak (UI)")
    axes.set_ylabel("bit error rate")
    axes.set_ylim(FLOOR / 2, 2)
    axes.set_title(f"Bathtub, link model at {corner}: CTLE {result.code}, h1 code {result.h1_code}, "
                   f"h2 code {result.h2_code}", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    quantised(path)
    return path


def _pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def _save(figure, path):
    plt = _pyplot()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    quantised(path)
    return path


def _spans(times, flags):
    """(start, stop) of each run of a true flag, stop at the next sample."""
    flags = np.asarray(flags, dtype=bool)
    edges = np.flatnonzero(np.diff(np.concatenate([[False], flags, [False]]).astype(int)))
    times = np.asarray(times, dtype=float)
    return [(times[start], times[min(stop, times.size - 1)]) for start, stop in zip(edges[::2], edges[1::2])]


def training_trace(result, corner, path=None, after_ready_us=1.0, note=""):
    """Interpolator codes, fe_trim and slicer thresholds of rx_core against time from reset release.

    The run goes on after ready with the error count and any tolerance ladders, so the
    plot stops after_ready_us after ready.
    """
    plt = _pyplot()
    trace = result["trace"]
    if not trace["time_us"]:
        raise ValueError("the training run holds no trace")
    times = np.asarray(trace["time_us"]) - result.get("release_us", 0.0)
    ready = result.get("training_time_us")
    end = ready + after_ready_us if ready is not None else times[-1]
    shown = times <= end

    figure, (codes, trim, thresholds) = plt.subplots(3, 1, figsize=(7.5, 6), sharex=True)
    codes.plot(times[shown], np.asarray(trace["pi_data"])[shown], color="tab:blue", linewidth=0.8, label="pi_data")
    codes.plot(times[shown], np.asarray(trace["pi_edge"])[shown], color="tab:orange", linewidth=0.8, label="pi_edge")
    codes.set_ylabel("interpolator code")
    codes.set_ylim(-2, 65)
    trim.plot(times[shown], np.asarray(trace["fe_trim"])[shown], color="tab:green", linewidth=0.8, label="fe_trim")
    trim.set_ylabel("fe_trim code")
    colours = plt.get_cmap("tab10").colors
    for index, slicer in enumerate(("dp0", "dn0", "dp1", "dn1", "e0", "e1", "mon")):
        thresholds.plot(times[shown], np.asarray(trace[f"thr_{slicer}"])[shown], color=colours[index],
                        linewidth=0.8, label=slicer)
    thresholds.set_ylabel("threshold code")
    thresholds.set_xlabel("time from reset release (us)")

    # calibration and ready
    for axes in (codes, trim, thresholds):
        for start, stop in _spans(times[shown], np.asarray(trace["cal_en"])[shown]):
            axes.axvspan(start, stop, color="0.85", linewidth=0)
        if ready is not None:
            axes.axvline(ready, color="black", linewidth=0.8, linestyle="--")
        axes.grid(alpha=0.3)
    if ready is not None:
        codes.text(ready, 66, f"ready {ready:.2f} us", ha="center", va="bottom", fontsize=8)
    for axes in (codes, trim, thresholds):
        axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    seeds = ", ".join(result[name] for name in ("noise_seed", "jitter_seed") if name in result)
    codes.set_title(f"rx_core training on the link model at {corner}" + (f" (seeds {seeds})" if seeds else "")
                    + (f"\n{note}" if note else "") + "\ngrey: cal_en high, dashed: ready", fontsize=8, pad=14)
    return _save(figure, path or PLOTS / f"training_{corner}.png")


def jitter_tolerance(sweep, corner, path, specification=(), note=""):
    """Tolerated sinusoidal jitter against frequency, with every ladder point and the specification's points.

    sweep holds one entry a frequency: frequency_hz, tolerated_uipp (None when the first
    point failed) and points, each with value and passed. specification holds
    (frequency in Hz, UIpp) pairs.
    """
    plt = _pyplot()
    if not sweep:
        raise ValueError("the sweep holds no frequency")
    figure, axes = plt.subplots(figsize=(6.4, 4.6))
    labels = set()

    def mark(x, y, style, label, **options):
        axes.plot(x, y, style, label=None if label in labels else label, **options)
        labels.add(label)

    entries = sorted(sweep, key=lambda entry: entry["frequency_hz"])
    for entry in entries:
        megahertz = entry["frequency_hz"] / 1e6
        for point in entry["points"]:
            if point["passed"]:
                mark(megahertz, point["value"], "o", "passed", color="tab:green", markersize=4, fillstyle="none")
            else:
                mark(megahertz, point["value"], "x", "failed", color="tab:red", markersize=6)
        if entry["tolerated_uipp"] is not None and entry.get("failed_uipp") is None:
            mark(megahertz, entry["tolerated_uipp"], "^", "ladder top, no failure", color="tab:blue", markersize=7)
    tolerated = [(entry["frequency_hz"] / 1e6, entry["tolerated_uipp"]) for entry in entries
                 if entry["tolerated_uipp"] is not None]
    if tolerated:
        axes.plot(*zip(*tolerated), "-", color="tab:blue", linewidth=1.2, label="tolerated (largest passing)")
    for frequency, amplitude in specification:
        mark(frequency / 1e6, amplitude, "D", "specification minimum", color="black", markersize=6)
        axes.annotate(f"{amplitude:g} UIpp", (frequency / 1e6, amplitude), textcoords="offset points",
                      xytext=(6, -10), fontsize=8)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("sinusoidal jitter frequency (MHz)")
    axes.set_ylabel("sinusoidal jitter amplitude (UIpp)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(loc="upper right", fontsize=7)
    axes.set_title(f"Jitter tolerance, link model at {corner}" + (f"\n{note}" if note else ""), fontsize=8)
    return _save(figure, path)
