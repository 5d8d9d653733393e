"""Waveform measures and run-folder helpers shared by the hybrid's post scripts (txdrv, replica,
fe and hybrid benches).

Each function refuses input it cannot judge (MeasureError, or SimError for a run's files); a
refusal is never a pass.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from kusk.measure import MeasureError, _series, crossings, mean_power, sample  # noqa: E402,F401
from kusk.spice import SimError  # noqa: E402


def named_file(folder, codes, prefix):
    """The waveform file that a deck names as cal_file in its codes file (folder/codes). A name
    with a folder in it or without the bench's prefix is refused."""
    path = Path(folder) / codes
    if not path.exists():
        raise SimError(f"the deck wrote no {codes}")
    for line in path.read_text().splitlines():
        key, _, value = line.partition("=")
        if key.strip() == "cal_file" and value.strip():
            name = value.strip()
            if "/" in name or not name.startswith(prefix):
                raise SimError(f"unexpected file name {name!r} in {codes}")
            return Path(folder) / name
    raise SimError(f"{codes} names no cal_file")


def run_in_folder(main, argv=None):
    """Calls main(folder) on $SIGNOFF_DIR or the first argument. A refusal or an unreadable run
    prints one error line and exits with status 1."""
    argv = sys.argv if argv is None else argv
    try:
        folder = os.environ.get("SIGNOFF_DIR") or (argv[1] if len(argv) > 1 else None)
        if not folder:
            raise SimError("no run folder: set SIGNOFF_DIR or name it")
        main(Path(folder))
    except (SimError, MeasureError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def window(t, v, start, stop):
    """The samples of v inside [start, stop], with both ends interpolated."""
    t, v = _series(t, v)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:.4g} .. {stop:.4g} s lies outside the waveform")
    keep = (t > start) & (t < stop)
    ends = np.interp([start, stop], t, v)
    return np.concatenate([[ends[0]], v[keep], [ends[1]]])


def span(t, v, start, stop):
    """Peak-to-peak of v over [start, stop]."""
    return float(np.ptp(window(t, v, start, stop)))


def lowest(t, v, start, stop):
    """Minimum of v over [start, stop]."""
    return float(window(t, v, start, stop).min())


def mid_level(t, v, low_at, high_at, least=0.05):
    """Half-way between the settled levels read at two instants; refuses levels closer than
    `least` volts or in the wrong order."""
    low, high = sample(t, v, [low_at, high_at])
    if high - low < least:
        raise MeasureError(f"levels {low:.4g} V and {high:.4g} V: no swing between the two states")
    return float(0.5 * (low + high)), float(high - low)


def edges(t, v, level, order):
    """Crossings of `level` in time order, which must follow `order` (a string of 'r' and 'f');
    returns [(kind, time)]."""
    found = [("r", x) for x in crossings(t, v, level, "rise")] + [("f", x) for x in crossings(t, v, level, "fall")]
    found.sort(key=lambda item: item[1])
    kinds = "".join(kind for kind, _ in found)
    if kinds != order:
        raise MeasureError(f"crossings {kinds or 'none'} where the pattern makes {order}")
    return found


def partner_delays(t, ref_edges, v, level, inverted, reach):
    """For each (kind, time) of ref_edges, the crossing of v at `level` of the same kind (or the
    opposite kind if inverted) nearest in time, as v's time less the reference's. A reference
    edge with no partner within `reach` seconds is refused."""
    rises, falls = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    out = []
    for kind, when in ref_edges:
        same = kind == "r"
        pool = rises if same != inverted else falls
        if pool.size == 0:
            raise MeasureError(f"no partner crossing at all for the edge at {when:.4g} s")
        near = pool[np.argmin(np.abs(pool - when))]
        if abs(near - when) > reach:
            raise MeasureError(f"no partner crossing within {reach:.3g} s of the edge at {when:.4g} s")
        out.append(float(near - when))
    return out


def worst_magnitude(values):
    """The largest magnitude of several figures."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values to take the worst of")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not a number")
    return float(np.abs(values).max())


def edge_2080(t, v, when, half):
    """20-80 % time of the step that v makes from `when - half` to `when + half` (when is its
    mid crossing): the last 20 % crossing before `when` to the first 80 % crossing after it."""
    before, after = sample(t, v, [when - half, when + half])
    step = after - before
    if abs(step) < 1e-3:
        raise MeasureError(f"no step around {when:.4g} s")
    kind = "rise" if step > 0 else "fall"
    low = crossings(t, v, before + 0.2 * step, kind)
    high = crossings(t, v, before + 0.8 * step, kind)
    low = low[(low >= when - half) & (low <= when)]
    high = high[(high >= when) & (high <= when + half)]
    if low.size == 0 or high.size == 0:
        raise MeasureError(f"the step around {when:.4g} s does not pass 20 % before and 80 % after its mid crossing")
    return float(high[0] - low[-1])
