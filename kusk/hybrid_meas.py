"""Hybrid measurements: the replica's shaping error from isolated edges, and the echo residual.

The main and replica legs hang on the same final pre-driver nets, so one edge drives both with the
same open-circuit waveform. The derivative of each node's edge is that waveform's derivative
convolved with the node's echo transfer; the ratio of their spectra is E_rep(f) / E_pad(f), free of
the edge's own shape. The shaping error is |E_pad - E_rep| / |E_pad| = |1 - E_rep/E_pad|.

Each function refuses input it cannot judge (MeasureError); a refusal is never a pass.
"""

import numpy as np

from kusk.measure import MeasureError, _series


def _window(t, v, t0, t1, dt):
    if not (np.isfinite(t0) and np.isfinite(t1)) or t1 <= t0:
        raise MeasureError("an edge window needs t0 < t1")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError(f"edge window {t0:.4g} .. {t1:.4g} s lies outside the waveform")
    grid = np.arange(t0, t1, dt)
    if len(grid) < 16:
        raise MeasureError("an edge window holds too few samples")
    return np.interp(grid, t, v)


def edge_ratio(t, pad, rep, t0, t1, dt=1e-12, df=5e6):
    """Frequencies and E_rep/E_pad from one isolated edge inside [t0, t1].

    The window must start before the edge and end after both nodes have settled."""
    t, pad = _series(t, pad)
    _, rep = _series(t, rep)
    p = _window(t, pad, t0, t1, dt)
    r = _window(t, rep, t0, t1, dt)
    dp, dr = np.diff(p) / dt, np.diff(r) / dt
    step = p[-1] - p[0]
    if abs(step) < 1e-3:
        raise MeasureError("the pad does not step inside the edge window (no isolated edge)")
    n = 1 << int(np.ceil(np.log2(max(len(dp), 1.0 / (df * dt)))))
    hp, hr = np.fft.rfft(dp, n), np.fft.rfft(dr, n)
    f = np.fft.rfftfreq(n, dt)
    small = np.abs(hp) < 1e-6 * np.abs(hp).max()
    ratio = np.where(small, np.nan, hr / np.where(small, 1, hp))
    return f, ratio


def shaping_error_db(t, pad, rep, windows, fmin=10e6, fmax=1.2e9, dt=1e-12):
    """Worst over the given edge windows and over fmin..fmax of 20 log10 |1 - E_rep/E_pad|.

    windows: list of (t0, t1), each around one isolated edge (rising and falling both count)."""
    if not windows:
        raise MeasureError("no edge windows")
    worst = -np.inf
    for t0, t1 in windows:
        f, ratio = edge_ratio(t, pad, rep, t0, t1, dt=dt)
        band = (f >= fmin) & (f <= fmax)
        if not np.any(band):
            raise MeasureError("no frequency of the band is resolved by the window")
        err = np.abs(1 - ratio[band])
        if np.any(~np.isfinite(err)):
            raise MeasureError("the pad's edge has no content somewhere in the band")
        worst = max(worst, 20 * np.log10(err.max()))
    return float(worst)


def residual_pp(t, pad, rep, t0, t1):
    """Peak-to-peak of pad - rep over [t0, t1] (volts)."""
    t, pad = _series(t, pad)
    _, rep = _series(t, rep)
    if t0 < t[0] or t1 > t[-1] or t1 <= t0:
        raise MeasureError("residual window outside the waveform")
    m = (t >= t0) & (t <= t1)
    if m.sum() < 2:
        raise MeasureError("residual window holds too few samples")
    d = pad[m] - rep[m]
    return float(d.max() - d.min())


def rejection_db(echo_pp, residual):
    """Echo rejection in dB: the echo's peak-to-peak against the residual's."""
    if not (echo_pp > 0 and residual > 0):
        raise MeasureError("echo and residual must be positive")
    return float(20 * np.log10(echo_pp / residual))
