"""Small PNG plots of the lane run (matplotlib, Agg)."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

UI = 625e-12


def lane_eye(path, t, diff, e, o, bits, instants, t_start, title="slicer input, lane run at tt (schematic)"):
    """The slicer input folded about each sampling instant, with the samples coloured by the far bit."""
    path.parent.mkdir(parents=True, exist_ok=True)
    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=80)
    grid = np.linspace(-UI, UI, 201)
    shown = instants[(instants > t_start + UI) & (instants < t[-1] - UI)]
    for s in shown[:: max(1, len(shown) // 60)]:  # about 60 traces keep the file small
        ax.plot(grid * 1e12, 1e3 * np.interp(s + grid, t, diff), color="0.55", lw=0.4)
    use = (instants > t_start) & (bits >= 0)
    values = np.interp(instants[use], t, diff) * 1e3
    ax.scatter(np.zeros(use.sum()), values, c=np.where(bits[use] == 1, "tab:red", "tab:blue"), s=6, zorder=3)
    ax.axvline(0, color="k", lw=0.6)
    ax.set_xlabel("time from the sampling instant (ps)")
    ax.set_ylabel("vsp - vsn (mV)")
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
