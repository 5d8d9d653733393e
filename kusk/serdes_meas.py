"""Timing measurements of the serialiser (ser8) and deserialiser (des28)."""

from __future__ import annotations

import math
from pathlib import Path
from typing import Iterable, Sequence

import numpy as np


# ---------------------------------------------------------------- reading

def read_columns(path: str | Path, names: Sequence[str]) -> dict[str, np.ndarray]:
    """Columns of an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no waveform file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 11:
        raise ValueError(f"{path} holds fewer than ten rows")
    head = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path} has an unreadable line: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(head):
        raise ValueError(f"{path}: {len(head)} names but rows of another width")
    out = {"time": data[:, 0]}
    for name in names:
        if name not in head:
            raise ValueError(f"{path} has no vector {name}")
        out[name] = data[:, head.index(name)]
    _check_wave(out["time"], out["time"], "time")
    return out


def read_plan(path: str | Path, key: str) -> tuple[int, list[int]]:
    """The count line and the numbered values ('KEY INDEX VALUE') that a bench deck wrote."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no plan file {path}")
    count, values = None, {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] in ("nprobe", "nword") and len(words) == 2:
                count = int(float(words[1]))
            elif words[0] == key and len(words) == 3:
                values[int(float(words[1]))] = int(float(words[2]))
            else:
                raise ValueError
        except ValueError:
            raise ValueError(f"{path}: unreadable line {line!r}") from None
    if count is None or not values or sorted(values) != list(range(len(values))):
        raise ValueError(f"{path}: no count, or its {key} lines are not numbered 0, 1, 2, ...")
    if any(not 0 <= v <= 255 for v in values.values()):
        raise ValueError(f"{path}: a {key} is not a byte")
    return count, [values[i] for i in range(len(values))]


def read_probes(path: str | Path) -> list[tuple[int, int, int, int, float]]:
    """Probe lines 'read BYTE BIT SEARCH OFFSET GOT LEVEL' as (byte, bit, search, got, level);
    LEVEL is the first stage's node over the supply."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no probe file {path}")
    probes = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            if words[0] != "read" or len(words) != 7:
                raise ValueError
            byte, bit, search, got = (int(float(words[i])) for i in (1, 2, 3, 5))
            float(words[4])
            level = float(words[6])
        except ValueError:
            raise ValueError(f"{path}: unreadable line {line!r}") from None
        if not (0 <= bit < 8 and 0 <= search < 8 and got in (0, 1) and -0.5 <= level <= 1.5):
            raise ValueError(f"{path}: out of range in {line!r}")
        if got != int(level > 0.5):
            raise ValueError(f"{path}: the level does not give the bit read in {line!r}")
        probes.append((byte, bit, search, got, level))
    if not probes:
        raise ValueError(f"{path} holds no probe")
    return probes


# ---------------------------------------------------------------- waveforms

def _check_wave(t, v, name="wave"):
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
    """Deviation of each edge from a clock fitted to the edges themselves (least squares on
    phase and period, starting from the period ui), so that a small error in ui does not show
    as a drift."""
    edges = np.sort(np.asarray(edges, dtype=float))
    if edges.size < 3:
        raise ValueError("need at least three edges to fit a bit clock")
    index = np.round((edges - edges[0]) / ui)
    if np.unique(index).size != index.size:
        raise ValueError("two edges fall in one bit")
    slope, offset = np.polyfit(index, edges, 1)
    if abs(slope / ui - 1) > 0.01:
        raise ValueError(f"the edges' period {slope:.4e} s is not the bit time {ui:.4e} s")
    dev = edges - (offset + slope * index)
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


def word_from_bits(bits: Sequence[int]) -> int:
    """Byte value of rxd0..rxd7 (rxd0 = bit 0)."""
    if len(bits) != 8 or any(b not in (0, 1) for b in bits):
        raise ValueError("need eight 0/1 values")
    return sum(b << i for i, b in enumerate(bits))


# ---------------------------------------------------------------- windows and searches

def window(sample_edges: np.ndarray, data_edges: Sequence[np.ndarray]) -> tuple[float, float]:
    """Setup and hold that a flop clocked on sample_edges sees on several data lines: the
    shortest time from a data edge to the sample edge after it, and from a sample edge to the
    next data edge. Every sample edge needs a later edge on every line."""
    s = np.sort(np.asarray(sample_edges, dtype=float))
    if s.size == 0 or not data_edges:
        raise ValueError("no sample edges or no data lines")
    setups, holds = [], []
    for line, edges in enumerate(data_edges):
        d = np.sort(np.asarray(edges, dtype=float))
        for e in s:
            before, after = d[d <= e], d[d > e]
            if not after.size:
                raise ValueError(f"line {line}: no data edge after the sample edge at {e:.4e} s")
            if before.size:
                setups.append(e - before[-1])
            holds.append(after[0] - e)
    if not setups:
        raise ValueError("no data edge before any sample edge")
    return float(min(setups)), float(min(holds))


def search_margin(offsets: Sequence[float], passed: Sequence[bool]) -> tuple[float, float]:
    """A search for the offset where a bit turns wrong: the largest passing offset below the
    smallest failing one, and the gap between the two. Both kinds of probe must be present."""
    o = np.asarray(offsets, dtype=float)
    p = np.asarray(passed, dtype=bool)
    if o.size == 0 or o.shape != p.shape or not np.all(np.isfinite(o)):
        raise ValueError("no probes, or offsets and outcomes of unequal length")
    if p.all() or not p.any():
        raise ValueError("the probes did not bracket the boundary (all passed or all failed)")
    worst = o[~p].min()
    below = o[p & (o < worst)]
    if not below.size:
        raise ValueError("no passing probe below the first failing one")
    return float(below.max()), float(worst - below.max())


# ---------------------------------------------------------------- the two blocks

# A first-stage latch that closes right on its input's edge keeps a level near mid-supply (it has
# no keeper to resolve it), and the stages after it decide the bit. Within this distance of
# mid-supply, as a share of the supply, d_tx's bit counts and the read need not agree with it.
UNDECIDED = 0.25

SER8_NAMES = ["v(vdd)", "v(ck200_tx)", "v(d_tx)", "v(d_tx_b)"] + [f"v(txd{k})" for k in range(8)]
DES28_NAMES = ["v(vdd)", "v(ck200_rx)"] + [f"v(rxd{k})" for k in range(8)]


def _bit(value, k):
    return (value >> k) & 1


def search_of(bit: int, hold: bool, falling: bool) -> int:
    """The deck's numbering of the eight searches: 4*flop input + 2*hold + falling."""
    return 4 * (bit >= 4) + 2 * int(hold) + int(falling)


def ser8_figures(wave: dict, nprobe: int, values: Sequence[int], probes) -> dict[str, float]:
    """Setup and hold margins (ps) of ser8's input against the logic changing txd on
    ck200_tx rising, the sent bits checked, and d_tx's jitter.

    Bytes 1, 2 and the last one are labels sent at normal timing; bytes 3 .. nprobe+2 carry
    one probe on each bit. Bits 0, 1, 4, 5 probe setup: their change into the byte comes late,
    and the offset is that change less the byte's own ck200_tx rise. Bits 2, 3, 6, 7 probe hold:
    their change out of the byte comes early, and the offset is the next ck200_tx rise less that
    change. A probe passes when d_tx sends the byte's own bit in its slot."""
    nbyte = nprobe + 4
    if len(values) != nbyte or nprobe < 1:
        raise ValueError(f"the plan has {len(values)} bytes for {nprobe} probe bytes")
    t = wave["time"]
    vh = float(np.median(wave["v(vdd)"])) / 2
    rises = crossings(t, wave["v(ck200_tx)"], vh, "rise")
    if rises.size < nbyte:
        raise ValueError(f"ck200_tx rose {rises.size} times, fewer than the {nbyte} bytes")
    period = float(np.median(np.diff(rises)))
    ui = period / 8

    # sent bits: the labels place every byte's slot
    bits, start = decode_nrz(t, wave["v(d_tx)"], ui, vh, rises[0], t[-1])
    at = find_sequence(bits, bytes_to_bits(values[1:3]))
    if at + 8 * nbyte - 8 > len(bits):
        raise ValueError("d_tx ends before the last label was sent")
    slot = lambda j, k: bits[at + 8 * (j - 1) + k]
    last = [slot(nbyte - 1, k) for k in range(8)]
    if word_from_bits(last) != values[nbyte - 1]:
        raise ValueError(f"the last label was sent as {word_from_bits(last):#04x}, not {values[-1]:#04x}")

    found = {}
    for byte, k, search, got, level in probes:
        if not 3 <= byte <= nprobe + 2:
            raise ValueError(f"a probe on byte {byte}, outside the probe bytes")
        hold = k % 4 >= 2
        new = _bit(values[byte], k)
        other = _bit(values[byte + 1 if hold else byte - 1], k)
        if other == new:
            raise ValueError(f"byte {byte} bit {k}: the probed change does not change the bit")
        falling = bool(new) if hold else not new
        if search_of(k, hold, falling) != search:
            raise ValueError(f"byte {byte} bit {k}: the deck named search {search}")
        r0, r1 = rises[byte - 1], rises[byte]
        edges = crossings(t, wave[f"v(txd{k})"], vh, "fall" if falling else "rise")
        edges = edges[(edges > r0 + 0.2 * period) & (edges < r0 + 0.8 * period)]
        if edges.size != 1:
            raise ValueError(f"byte {byte} bit {k}: {edges.size} probe edges on txd{k}")
        offset = r1 - edges[0] if hold else edges[0] - r0
        sent = slot(byte, k)
        if sent != got and abs(level - 0.5) >= UNDECIDED:
            raise ValueError(f"byte {byte} bit {k}: the first stage held {got}, d_tx sent {sent}")
        found.setdefault(search, []).append((offset, sent == new))
    if sorted(found) != list(range(8)):
        raise ValueError(f"probes found for searches {sorted(found)}, not all eight")

    margin, gap = {}, {}
    for search, runs in found.items():
        margin[search], gap[search] = search_margin([o for o, _ in runs], [p for _, p in runs])

    end = start + ui * (at + 8 * nbyte - 8)
    begin = start + ui * at
    edges = {}
    for name in ("v(d_tx)", "v(d_tx_b)"):
        e = crossings(t, wave[name], vh)
        edges[name] = e[(e > begin - ui / 2) & (e < end + ui / 2)]
    return {
        "ser8_setup_ps": 1e12 * min(margin[s] for s in range(8) if s % 4 < 2),
        "ser8_hold_ps": 1e12 * min(margin[s] for s in range(8) if s % 4 >= 2),
        "ser8_search_gap_ps": 1e12 * max(gap.values()),
        "ser8_jitter_pp_ps": 1e12 * jitter_pp(edges["v(d_tx)"], ui),
        "ser8_jitter_b_pp_ps": 1e12 * jitter_pp(edges["v(d_tx_b)"], ui),
        "ser8_skew_ps": 1e12 * pair_skew(edges["v(d_tx)"], edges["v(d_tx_b)"], ui / 4),
        "ser8_bits_sent": float(8 * (nbyte - 1)),
    }


def des28_figures(wave: dict, words: Sequence[int]) -> dict[str, float]:
    """Setup and hold (ps) that a flop on ck200_rx rising sees on rxd, and the words checked.

    words[1] .. words[-2] must appear, in order, at consecutive ck200_rx rises; words[-1] only
    frames the last hold. Every rxd line must move both ways around the checked rises."""
    if len(words) < 4:
        raise ValueError("too few words in the plan")
    t = wave["time"]
    vh = float(np.median(wave["v(vdd)"])) / 2
    rises = crossings(t, wave["v(ck200_rx)"], vh, "rise")
    lines = [wave[f"v(rxd{k})"] for k in range(8)]
    got = [word_from_bits([sample(t, v, [r], vh)[0] for v in lines]) for r in rises]
    checked = list(words[1:-1])
    at = find_sequence(got, checked)
    sample_edges = rises[at:at + len(checked)]
    data_edges = []
    for k, v in enumerate(lines):
        e_rise = crossings(t, v, vh, "rise")
        e_fall = crossings(t, v, vh, "fall")
        near = lambda e: e[(e > sample_edges[0] - 1.5 * (sample_edges[1] - sample_edges[0])) & (e < t[-1])]
        if not near(e_rise).size or not near(e_fall).size:
            raise ValueError(f"rxd{k} does not move both ways around the checked words")
        data_edges.append(np.sort(np.concatenate([e_rise, e_fall])))
    setup, hold = window(sample_edges, data_edges)
    return {"des28_setup_ps": 1e12 * setup, "des28_hold_ps": 1e12 * hold,
            "des28_words": float(len(checked))}
