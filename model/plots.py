from pathlib import Path

import numpy as np

from model import link

ROOT = Path(__file__).resolve().parent.parent
PLOTS = ROOT / "doc" / "plots"
FLOOR = 1e-16


def quantised(path):
    """Rewrite a PNG with a palette of 32 colours, which keeps a committed plot small."""
    from PIL import Image

    Image.open(path).convert("RGB").quantize(colors=32).save(path, optimize=True)


def bathtub(result, corner, path=None, target=link.BER):
    """Error rate against sampling phase of the chosen setting, from the statistical eye."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(path or PLOTS / f"bathtub_{corner}.png")
    path.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(figsize=(6, 4))
    # the convolution's rounding leaves a floor near 1e-17, so rates below FLOOR are drawn at it
    axes.semilogy(result.phases_ui, np.clip(result.ber, FLOOR, 1), color="tab:blue", linewidth=1.2)
    axes.axhline(target, color="black", linewidth=0.8, linestyle="--")
    if result.margin_ui > 0:
        left = result.centre_ui - result.margin_ui / 2
        axes.annotate("", (left, target), (left + result.margin_ui, target),
                      arrowprops=dict(arrowstyle="<->", color="tab:red"))
        axes.text(result.centre_ui, target * 1e2, f"{result.margin_ui:.3f} UI at {target:.0e}", ha="center",
                  color="tab:red")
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
