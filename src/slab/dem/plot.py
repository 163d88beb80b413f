"""Error spectra of several selectors on one log-frequency plot, with the fitted slopes."""
from __future__ import annotations

from pathlib import Path

import numpy as np


def smooth(p: np.ndarray, per_decade: int = 40):
    """Log-binned mean power for a readable plot (bins 1..N/2)."""
    n = p.size
    edges = np.unique(np.round(np.logspace(0, np.log10(n - 1), per_decade * int(np.log10(n) + 1))).astype(int))
    f, d = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        m = p[a:b].mean()
        if m > 0:
            f.append((a + b - 1) / 2)
            d.append(10 * np.log10(m))
    return np.array(f), np.array(d)


def plot_errors(res: dict, path, title: str = "") -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    n = res["info"]["n_samples"]
    band = n // (2 * res["osr"])
    fig, ax = plt.subplots(figsize=(9, 5.5))
    for i, (name, m) in enumerate(res["results"].items()):
        if "error" in m:
            continue
        col = f"C{i % 10}"
        f, d = smooth(m["err_psd"])
        ax.semilogx(f / n, d, color=col, lw=1, label=f"{name}: {m['slope_db_dec']:.1f} dB/dec")
        k, b0, cs, _ = m["fit"]
        xs = np.array([cs[0], cs[-1]])
        ax.semilogx(xs / n, b0 + k * np.log10(xs), color=col, ls="--", lw=2)
    ax.axvline(band / n, color="k", ls=":", lw=1)
    ax.text(band / n, ax.get_ylim()[1], " band edge", va="top", fontsize=8)
    ax.set_xlabel("f / fs")
    ax.set_ylabel("mismatch error power per bin (dBFS, Hann)")
    ax.set_title(title or "DAC mismatch-error spectra (dashed: fitted slope over the low band)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


def plot_panels(panels, path, n_samples: int, osr: int) -> Path:
    """One panel per lab-2 part: panels = [(title, {name: metrics with err_psd/fit})]."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    k = len(panels)
    cols = 2 if k > 1 else 1
    rows = (k + cols - 1) // cols
    fig, axs = plt.subplots(rows, cols, figsize=(7 * cols, 4.5 * rows), squeeze=False)
    band = n_samples // (2 * osr)
    for ax, (title, spectra) in zip(axs.flat, panels):
        for i, (name, m) in enumerate(spectra.items()):
            col = f"C{i % 10}"
            f, d = smooth(m["err_psd"])
            ax.semilogx(f / n_samples, d, color=col, lw=1, label=f"{name}: {m['slope_db_dec']:.1f} dB/dec")
            kk, b0, cs, _ = m["fit"]
            xs = np.array([cs[0], cs[-1]])
            ax.semilogx(xs / n_samples, b0 + kk * np.log10(xs), color=col, ls="--", lw=2)
        ax.axvline(band / n_samples, color="k", ls=":", lw=1)
        ax.set_title(title, fontsize=9)
        ax.set_xlabel("f / fs")
        ax.set_ylabel("error power per bin (dBFS)")
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7)
    for ax in list(axs.flat)[k:]:
        ax.set_visible(False)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)
    return path
