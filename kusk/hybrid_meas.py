"""Hybrid measurements: the replica's shaping error from isolated edges, and the echo residual.

The main and replica legs hang on the same final pre-driver nets, so one edge drives both with the
same open-circuit waveform. The derivative of each node's edge is that waveform's derivative
convolved with the node's echo transfer; the ratio of their spectra is E_rep(f) / E_pad(f), free of
the edge's own shape. The shaping error is |E_pad - E_rep| / |E_pad| = |1 - E_rep/E_pad|.

Each function refuses input it cannot judge (MeasureError); a refusal is never a pass.
"""

import numpy as np

from kusk.measure import MeasureError, _series, sample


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


def step_pp(t, y, t_edge, ui, phase, cursors=7):
    """Worst-case peak-to-peak of y over every data pattern at one sampling phase, from one step.

    The step starts from the static level one UI before t_edge; y is sampled at
    t_edge + (phase - 1 + k) UI for k = 0 .. cursors, and the pulse response is the difference of
    neighbouring samples. Over every pattern the samples of a linear residual then span the sum
    of the pulse samples' magnitudes (peak distortion)."""
    t, y = _series(t, y)
    if not (ui > 0 and 0 <= phase < 1 and cursors >= 2):
        raise MeasureError("step_pp needs ui > 0, 0 <= phase < 1 and two cursors or more")
    instants = t_edge + (phase - 1 + np.arange(cursors + 1)) * ui
    if instants[0] < t[0] or instants[-1] > t[-1]:
        raise MeasureError("the step's cursors lie outside the waveform")
    s = np.interp(instants, t, y)
    s = s - s[0]
    return float(np.sum(np.abs(np.diff(s))))


def kick_bound(t_held, y_held, t_clocked, y_clocked, instants):
    """How much the slicers' clocking widens y's span at one slicer's sampling instants (volts).

    The change of y at each instant, clocked against the same run with the clocks held, is the
    kick; a kick equal at every instant only shifts that slicer's threshold, so the bound is the
    spread of the kick, max - min. Both runs must cover every instant."""
    t_held, y_held = _series(t_held, y_held)
    t_clocked, y_clocked = _series(t_clocked, y_clocked)
    instants = np.asarray(instants, dtype=float)
    if instants.size < 2:
        raise MeasureError("the kick needs two sampling instants or more")
    lo, hi = max(t_held[0], t_clocked[0]), min(t_held[-1], t_clocked[-1])
    if instants.min() < lo or instants.max() > hi:
        raise MeasureError("a sampling instant lies outside one of the runs")
    kick = np.interp(instants, t_clocked, y_clocked) - np.interp(instants, t_held, y_held)
    return float(kick.max() - kick.min())


def echo_rejection(t_off, y_off, t_cal, y_cal, edges, ui, phases=16, cursors=6, kick=0.0):
    """Echo rejection at the sampling instants, worst over the phase.

    edges: times of the near end's own edges (steps) in both runs. At each of `phases` phases a
    UI, the replica-off and calibrated residuals are the worst-case peak-to-peak over every
    pattern (step_pp), the worse of the edges. The slicers' kick bound (volts, kick_bound) widens
    the calibrated span by its value. Returns (rejection dB, calibrated pp V with the kick,
    replica-off pp V, worst phase in UI)."""
    if not edges:
        raise MeasureError("no own edges to read the residual from")
    if not (np.isfinite(kick) and kick >= 0):
        raise MeasureError("the kick bound must be a magnitude")

    def read(phase):
        off = max(step_pp(t_off, y_off, e, ui, phase, cursors) for e in edges)
        cal = max(step_pp(t_cal, y_cal, e, ui, phase, cursors) for e in edges) + kick
        return cal, off, None

    cal, off, phase, _ = _worst_phase(phases, read)
    return rejection_db(off, cal), cal, off, phase


def _worst_phase(phases, read):
    """(calibrated pp, replica-off pp, phase, note) at the phase of the largest ratio of the two,
    over `phases` phases a UI; read(phase) gives (calibrated, replica-off, note)."""
    worst = None
    for k in range(phases):
        phase = k / phases
        cal, off, note = read(phase)
        if not off > 0:
            raise MeasureError("the replica-off run shows no echo at some phase")
        if worst is None or cal / off > worst[0] / worst[1]:
            worst = (cal, off, phase, note)
    return worst


def shape_swings(t, y, t_fall, t_rise, ui, phase, count=4):
    """The offset-free swings that the shape search reads, at one phase (volts).

    Swing k is y after the rising crossing less y after the falling crossing, both at
    (phase - 1 + k) UI from their crossing, for k = 0 .. count - 1."""
    if not (ui > 0 and 0 <= phase < 1 and count >= 1):
        raise MeasureError("shape_swings needs ui > 0, 0 <= phase < 1 and one swing or more")
    if not (np.isfinite(t_fall) and np.isfinite(t_rise)):
        raise MeasureError("the shape's crossings must be times")
    offsets = (phase - 1 + np.arange(count)) * ui
    rising = sample(t, y, t_rise + offsets)
    falling = sample(t, y, t_fall + offsets)
    return rising - falling


def total_variation(swings):
    """Total variation of the swings with zero before the first and after the last, the static
    levels that the strength search has matched."""
    swings = np.asarray(swings, dtype=float)
    if swings.ndim != 1 or swings.size == 0 or not np.all(np.isfinite(swings)):
        raise MeasureError("the total variation needs one or more finite swings")
    return float(np.sum(np.abs(np.diff(np.concatenate([[0.0], swings, [0.0]])))))


def phase_calibrated_rejection(t_off, y_off, off_edges, probes, ui, phases=16, cursors=6, kick=0.0):
    """Echo rejection worst over the phase, with the branch index chosen at each phase.

    probes: one (t, y, t_fall, t_rise) per branch index, in index order, each with its own pad
    crossings. At each of `phases` phases a UI the index whose shape swings have the least total
    variation is kept, the lower one on a tie. Its calibrated residual is the worst-case
    peak-to-peak (step_pp) of the worse of its two edges, widened by the kick bound (volts). The
    replica-off residual is read at off_edges. Returns (rejection dB, calibrated pp V with the kick,
    replica-off pp V, worst phase in UI, branch index at the worst phase)."""
    if not off_edges:
        raise MeasureError("no own edges to read the echo from")
    if not probes:
        raise MeasureError("no shape probes to choose from")
    if not (np.isfinite(kick) and kick >= 0):
        raise MeasureError("the kick bound must be a magnitude")

    def read(phase):
        variations = [total_variation(shape_swings(t, y, t_fall, t_rise, ui, phase))
                      for t, y, t_fall, t_rise in probes]
        index = int(np.argmin(variations))
        t, y, t_fall, t_rise = probes[index]
        cal = max(step_pp(t, y, edge, ui, phase, cursors) for edge in (t_fall, t_rise)) + kick
        off = max(step_pp(t_off, y_off, edge, ui, phase, cursors) for edge in off_edges)
        return cal, off, index

    cal, off, phase, index = _worst_phase(phases, read)
    return rejection_db(off, cal), cal, off, phase, index
