from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .measure import eye_height  # noqa: E402

UI = 625e-12


def lane_eye(path, t, diff, slicers, title):
    """The slicer input folded about each sampling instant, the samples marked by the far bit
    they decide, and the worse slicer's inner eye (its lowest 1 and highest 0) with its height.
    slicers maps a name to (instants, far bits), -1 where no bit was sent."""
    if not slicers:
        raise ValueError("an eye plot needs at least one slicer's instants")
    samples, eyes = {}, {}
    for name, (instants, bits) in slicers.items():
        instants, bits = np.asarray(instants, dtype=float), np.asarray(bits)
        if instants.shape != bits.shape:
            raise ValueError(f"slicer {name}: {instants.size} instants against {bits.size} bits")
        use = bits >= 0
        values = np.interp(instants[use], t, diff)
        eyes[name] = eye_height(values, bits[use])
        samples[name] = (instants[use], values, bits[use])
    worse = min(eyes, key=eyes.get)

    path.parent.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(6, 4), dpi=80)
    grid = np.linspace(-UI, UI, 201)
    shown = np.sort(np.concatenate([s[0] for s in samples.values()]))
    shown = shown[(shown - UI > t[0]) & (shown + UI < t[-1])]
    for s in shown[:: max(1, len(shown) // 60)]:  # about 60 traces keep the file small
        ax.plot(grid * 1e12, 1e3 * np.interp(s + grid, t, diff), color="0.6", lw=0.4)

    # samples and the worse slicer's inner eye
    values = np.concatenate([s[1] for s in samples.values()]) * 1e3
    bits = np.concatenate([s[2] for s in samples.values()])
    ax.scatter(np.zeros((bits == 1).sum()), values[bits == 1], color="tab:red", s=7, zorder=3,
               label="far end sent 1")
    ax.scatter(np.zeros((bits == 0).sum()), values[bits == 0], color="tab:blue", s=7, zorder=3,
               label="far end sent 0")
    _, worse_values, worse_bits = samples[worse]
    low, high = 1e3 * worse_values[worse_bits == 1].min(), 1e3 * worse_values[worse_bits == 0].max()
    for level in (low, high):
        ax.axhline(level, color="k", lw=0.7, ls="--")
    x = 0.35 * UI * 1e12
    ax.annotate("", xy=(x, low), xytext=(x, high), arrowprops={"arrowstyle": "<->", "color": "k", "lw": 0.8})
    ax.text(x + 10, 0.5 * (low + high), f"eye height {1e3 * eyes[worse]:.0f} mV\n(slicer {worse.upper()})",
            fontsize=8, va="center")
    ax.axvline(0, color="k", lw=0.6)
    ax.set_xlabel("time from the sampling instant (ps)")
    ax.set_ylabel("vsp - vsn (mV)")
    ax.set_title(title, fontsize=9)
    ax.legend(loc="upper left", fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return eyes


def finish(fig, ax, caption, path, xlabel, ylabel, **legend):
    """Labels, grid, legend and caption of a datasheet plot, then the PNG at path."""
    import matplotlib.pyplot as plt

    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8, **legend)
    ax.set_title(caption, fontsize=8)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
