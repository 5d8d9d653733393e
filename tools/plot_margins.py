#!/usr/bin/env python3
"""Bathtub of both slicers from the model's parameters at one corner."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view
from scipy.special import log_ndtr, logsumexp

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kusk import plots  # noqa: E402
from model import margins, pda  # noqa: E402
from model.codes import codes_by_search  # noqa: E402
from model.params import UI, LaneParams, ParamsError  # noqa: E402

OFFSETS = np.arange(-768, 769) / 1024    # sampling offsets from each slicer's instant (UI)
TARGET = -12                             # log10 of the error ratio the walls are read at
FLOOR = -20                              # lowest log10 plotted


class ScanError(ValueError):
    pass


# ---- SCAN ------------------------------------------------------------------------------------

def openings(params, rows, dly, offsets=OFFSETS):
    """Per slicer, half the worst-case eye less the trimmed offset (V) at each sampling offset,
    worst over the calibrated phases. The terms are those of margins.evaluate, without noise."""
    if not np.any(offsets == 0):
        raise ScanError("the offsets must hold the instant itself (0)")
    spread = margins.next_spread(params)
    echoes = margins.echo_scan(params, rows, dly, offsets)
    out = {}
    for name, x in margins.instants(params, dly).items():
        far = margins.far_eye(params, x, offsets)
        trimmed = np.array([abs(row["offset"][name]) for row in rows])
        eye = far[None, :] - echoes[name] - spread
        out[name] = (eye / 2 - trimmed[:, None]).min(axis=0)
    return out


def log10_error(opening, offsets, noise=pda.NOISE_RMS, jitter=pda.JITTER_RMS / UI):
    """log10 of the worst-case pattern's error probability at each offset: Gaussian noise of rms
    `noise` (V) on the opening, and the instant spread by Gaussian jitter of rms `jitter` (UI).
    Beyond the scan's ends the opening is taken as at the end."""
    opening = np.asarray(opening, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if opening.shape != offsets.shape or opening.ndim != 1 or len(offsets) < 3:
        raise ScanError("one opening is needed at each offset")
    if not np.all(np.isfinite(opening)):
        raise ScanError("an opening is not a number")
    step = np.diff(offsets)
    if not np.all(step > 0) or not np.allclose(step, step[0]):
        raise ScanError("the offsets must rise in equal steps")
    if noise <= 0 or jitter < 0:
        raise ScanError("the noise must be positive and the jitter not negative")

    log_p = log_ndtr(-opening / noise)
    if jitter == 0:
        return log_p / math.log(10)
    reach = int(np.ceil(8 * jitter / step[0]))
    taps = np.arange(-reach, reach + 1) * step[0]
    weights = np.exp(-0.5 * (taps / jitter) ** 2)
    windows = sliding_window_view(np.pad(log_p, reach, mode="edge"), 2 * reach + 1)
    return logsumexp(windows + np.log(weights / weights.sum()), axis=1) / math.log(10)


def walls(log_error, offsets, target=TARGET):
    """(early, late): distance (UI) from the instant to where log_error first rises to target on
    each side, interpolated; 0 when the instant itself is above it, the scan's end when no wall."""
    log_error = np.asarray(log_error, dtype=float)
    i0 = int(np.flatnonzero(offsets == 0)[0])
    if log_error[i0] >= target:
        return 0.0, 0.0
    out = []
    for order in (np.arange(i0, -1, -1), np.arange(i0, len(offsets))):
        distance = abs(offsets[order[-1]])
        for a, b in zip(order[:-1], order[1:]):
            if log_error[b] >= target:
                frac = (target - log_error[a]) / (log_error[b] - log_error[a])
                distance = abs(offsets[a] + frac * (offsets[b] - offsets[a]))
                break
        out.append(float(distance))
    return out[0], out[1]


def scan(params, offsets=OFFSETS, noise=pda.NOISE_RMS, jitter=pda.JITTER_RMS / UI):
    """The model's calibration at every phase, its delay code, then each slicer's bathtub."""
    rows = margins.per_phase(params, codes_by_search)
    dly, result = margins.choose_dly(params, rows)
    curves = {}
    for name, opening in openings(params, rows, dly, offsets).items():
        curve = log10_error(opening, offsets, noise, jitter)
        curves[name] = {"opening": opening, "log10": curve, "walls": walls(curve, offsets)}
    figures = {"dly_code": dly,
               "voltage_margin_mv": 1e3 * margins.worst_voltage(result),
               "timing_margin_ui": margins.worst_timing(result)}
    return curves, figures


# ---- PLOT ------------------------------------------------------------------------------------

def plot(curves, offsets, caption, path):
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7.5, 4.2), dpi=90)
    for name, colour, style in (("e", "C0", "-"), ("o", "C1", "--")):
        early, late = curves[name]["walls"]
        ax.plot(offsets, np.maximum(curves[name]["log10"], FLOOR - 1), color=colour, ls=style,
                label=f"slicer {name.upper()}: {early + late:.3f} UI open at 1e-12 "
                      f"(-{early:.3f}, +{late:.3f})")
    ax.axhline(TARGET, color="k", lw=0.6, ls="--")
    ax.set_ylim(FLOOR, 0.5)
    ax.set_xlim(-0.6, 0.6)
    plots.finish(fig, ax, caption, path, "sampling offset from the slicer's instant (UI)",
                 "log10 error ratio, worst-case pattern", loc="lower center")


def main(argv=None):
    parser = argparse.ArgumentParser(description="bathtub of both slicers from model_params.json")
    parser.add_argument("params", help="model_params.json of a model bench run")
    parser.add_argument("--run", required=True, help="the run that made the file, for the caption")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "margin_tt.png"))
    args = parser.parse_args(argv)

    try:
        params = LaneParams.from_json(args.params)
        curves, figures = scan(params)
    except (ParamsError, ScanError, pda.AnalysisError, ValueError) as error:
        print(f"plot_margins: {error}", file=sys.stderr)
        return 1

    caption = (f"Model estimate at {params.corner}: {1e3 * pda.NOISE_RMS:g} mV rms noise, "
               f"{1e12 * pda.JITTER_RMS:g} ps rms jitter, dly {figures['dly_code']}, worst of "
               f"{margins.PHASES} phases\nparameters from {params.source} block runs, {args.run}")
    plot(curves, OFFSETS, caption, Path(args.out))
    for name, curve in curves.items():
        early, late = curve["walls"]
        i0 = int(np.flatnonzero(OFFSETS == 0)[0])
        print(f"{name}_log10_error_at_instant = {curve['log10'][i0]:.4g}")
        print(f"{name}_open_early_ui = {early:.4f}")
        print(f"{name}_open_late_ui = {late:.4f}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
