"""Measurements for the serialiser (ser8) and deserialiser (des28) benches.

Waveforms come from ngspice ``wrdata`` files (columns: time, value, time, value, ...).
Every function raises ValueError on missing, garbled or out-of-range input rather than
returning a guess.
"""

from __future__ import annotations

import math
from pathlib import Path
from typing import Iterable, Sequence

import numpy as np


def load_wrdata(path: str | Path, names: Sequence[str]) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    """Read an ngspice wrdata file holding len(names) vectors (time/value column pairs)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except Exception as exc:  # garbled text
        raise ValueError(f"unreadable waveform file {path}: {exc}") from exc
    if data.shape[0] < 10 or data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: expected {2 * len(names)} columns and data, got shape {data.shape}")
    out = {}
    for i, name in enumerate(names):
        t, v = data[:, 2 * i], data[:, 2 * i + 1]
        _check_wave(t, v, name)
        out[name] = (t, v)
    return out


def _check_wave(t: np.ndarray, v: np.ndarray, name: str = "wave") -> None:
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError(f"{name}: time and value must be 1-D arrays of equal length >= 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError(f"{name}: non-finite samples")
    if np.any(np.diff(t) < 0):
        raise ValueError(f"{name}: time is not monotonic")


def crossings(t, v, vth: float, direction: str = "both") -> np.ndarray:
    """Times where v crosses vth (linear interpolation). direction: 'rise', 'fall' or 'both'."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    _check_wave(t, v)
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"bad direction {direction!r}")
    above = v > vth
    idx = np.nonzero(above[1:] != above[:-1])[0]
    res = []
    for i in idx:
        rising = bool(above[i + 1])
        if direction == "rise" and not rising:
            continue
        if direction == "fall" and rising:
            continue
        dv = v[i + 1] - v[i]
        frac = (vth - v[i]) / dv if dv != 0 else 0.0
        res.append(t[i] + frac * (t[i + 1] - t[i]))
    return np.asarray(res)


def sample(t, v, times: Iterable[float], vth: float) -> list[int]:
    """Logic value (0/1) of v at the given times, threshold vth."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    _check_wave(t, v)
    times = np.asarray(list(times), dtype=float)
    if times.size == 0:
        raise ValueError("no sample times")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("sample time outside the waveform")
    vals = np.interp(times, t, v)
    return [int(x > vth) for x in vals]


def grid_phase(edges: np.ndarray, ui: float) -> float:
    """Mean position of the edges modulo ui (circular mean), in [0, ui)."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError("need at least two edges to find the bit grid")
    ang = 2 * math.pi * (edges % ui) / ui
    ph = math.atan2(np.mean(np.sin(ang)), np.mean(np.cos(ang)))
    return (ph / (2 * math.pi) * ui) % ui


def edge_deviation(edges: np.ndarray, ui: float) -> np.ndarray:
    """Deviation of each edge from the ideal grid of period ui (grid phase = circular mean)."""
    edges = np.asarray(edges, dtype=float)
    ph = grid_phase(edges, ui)
    dev = edges - ph
    dev = dev - ui * np.round(dev / ui)
    if np.max(np.abs(dev)) > ui / 4:
        raise ValueError("edges do not lie on one bit grid (deviation > UI/4)")
    return dev


def jitter_pp(edges: np.ndarray, ui: float) -> float:
    """Peak-to-peak edge deviation from the ideal bit grid (data + duty jitter)."""
    dev = edge_deviation(edges, ui)
    return float(dev.max() - dev.min())


def decode_nrz(t, v, ui: float, vth: float, t_start: float, t_stop: float) -> tuple[list[int], float]:
    """Decode an NRZ waveform: find its bit grid from its own edges, sample mid-UI between
    t_start and t_stop. Returns (bits, time of the start of the first decoded bit)."""
    if t_stop <= t_start + ui:
        raise ValueError("decode window shorter than one UI")
    e = crossings(t, v, vth)
    e = e[(e >= t_start) & (e <= t_stop)]
    ph = grid_phase(e, ui)
    first = ph + ui * math.ceil((t_start - ph) / ui)
    n = int((t_stop - first) // ui)
    if n < 1:
        raise ValueError("no whole bit in the decode window")
    centres = first + ui * (np.arange(n) + 0.5)
    return sample(t, v, centres, vth), first


def bytes_to_bits(words: Iterable[int], lsb_first: bool = True) -> list[int]:
    """Serial bit order of bytes: bit 0 (LSB) first when lsb_first."""
    bits = []
    for w in words:
        if not 0 <= int(w) <= 255:
            raise ValueError(f"not a byte: {w}")
        b = [(int(w) >> i) & 1 for i in range(8)]
        bits.extend(b if lsb_first else b[::-1])
    return bits


def find_sequence(bits: Sequence[int], pattern: Sequence[int]) -> int:
    """Index at which pattern occurs in bits; raises if absent or found more than once."""
    bits = list(bits)
    pattern = list(pattern)
    if not pattern or len(pattern) > len(bits):
        raise ValueError("pattern empty or longer than the bit stream")
    hits = [i for i in range(len(bits) - len(pattern) + 1) if bits[i:i + len(pattern)] == pattern]
    if not hits:
        raise ValueError("pattern not found in the decoded bits")
    if len(hits) > 1:
        raise ValueError(f"pattern found {len(hits)} times: ambiguous")
    return hits[0]


def pair_skew(edges_a: np.ndarray, edges_b: np.ndarray, window: float) -> float:
    """Largest |t_b - t_a| over the edges of a, each paired with the nearest edge of b.
    Every edge of a and of b must have a partner within window."""
    a = np.sort(np.asarray(edges_a, dtype=float))
    b = np.sort(np.asarray(edges_b, dtype=float))
    if a.size == 0 or b.size == 0:
        raise ValueError("no edges to pair")
    worst = 0.0
    for x, y in ((a, b), (b, a)):
        for e in x:
            d = np.min(np.abs(y - e))
            if d > window:
                raise ValueError(f"edge at {e:.4e} s has no partner within {window:.3e} s")
            worst = max(worst, float(d))
    return worst


def setup_hold(sample_edges: np.ndarray, data_edges: np.ndarray) -> tuple[float, float]:
    """Worst setup (sample edge minus the last data edge before it) and worst hold
    (next data edge minus the sample edge) over all sample edges that have data edges
    on both sides. Raises if none has."""
    s = np.sort(np.asarray(sample_edges, dtype=float))
    d = np.sort(np.asarray(data_edges, dtype=float))
    if s.size == 0 or d.size == 0:
        raise ValueError("no sample or data edges")
    setups, holds = [], []
    for e in s:
        before = d[d <= e]
        after = d[d > e]
        if before.size and after.size:
            setups.append(e - before[-1])
            holds.append(after[0] - e)
    if not setups:
        raise ValueError("no sample edge is framed by data edges")
    return float(min(setups)), float(min(holds))


def word_from_bits(bits: Sequence[int]) -> int:
    """Byte value of rxd0..rxd7 (rxd0 = bit 0)."""
    if len(bits) != 8 or any(b not in (0, 1) for b in bits):
        raise ValueError("need eight 0/1 values")
    return sum(b << i for i, b in enumerate(bits))
