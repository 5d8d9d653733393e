"""Figures of the slicer bench from the thresholds that testbenches/slicer.sp wrote to run.log."""

import os
import re
import sys
from pathlib import Path

CARRIES = [(7, 8), (15, 16), (23, 24)]
OS2_CARRIES = [(3, 4), (11, 12), (19, 20), (27, 28)]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
THRESHOLD = re.compile(rf"^threshold (\d+) slicer ([01]) near ([01]) code (\d+) partner (-?1) x_mv ({NUMBER})$")
UNRESOLVED = re.compile(r"^unresolved (\d+) ")
GAIN = re.compile(rf"^fe_gain near0 ({NUMBER}) near1 ({NUMBER})$")
RUN = re.compile(rf"^run searches ({NUMBER}) carries ({NUMBER})$")

# searched thresholds of each run kind, keyed (slicer, near, code), and the searches before the
# trimmed ones
PLAIN_CODES = [0, 7, 8, 15, 16, 23, 24, 31]
CARRY_CODES = sorted({code for carry in CARRIES + OS2_CARRIES for code in carry})
LAYOUTS = {
    0: ({(s, 1, c) for s in (0, 1) for c in PLAIN_CODES} | {(s, 0, 16) for s in (0, 1)}, 8),
    1: ({(s, n, c) for s in (0, 1) for n in (0, 1) for c in [0, *CARRY_CODES, 31]}, 0),
}


class PostError(Exception):
    pass


def parse(text):
    """The run's numbers: its kind (1 for a carry run), transfer thresholds keyed (slicer, near,
    code) and trimmed ones keyed (slicer, near, partner) as (code, value), in mV of pad - rep, and
    the fe gains. Anything missing, unresolved or out of place raises PostError."""
    lines = [raw.strip().strip('"').strip() for raw in text.splitlines()]
    for line in lines:
        if line.startswith("Error"):
            raise PostError(f"the run reported: {line}")
        if UNRESOLVED.match(line):
            raise PostError(f"the search left a threshold unresolved: {line}")

    runs = [RUN.match(line) for line in lines if RUN.match(line)]
    if len(runs) != 1:
        raise PostError(f"{len(runs)} run lines, 1 expected")
    kind = float(runs[0].group(2))
    if kind not in LAYOUTS:
        raise PostError(f"unknown run kind {runs[0].group(2)}")
    kind = int(kind)
    keys, trimmed_count = LAYOUTS[kind]
    searches = len(keys) + trimmed_count
    if float(runs[0].group(1)) != searches:
        raise PostError(f"the run holds {runs[0].group(1)} searches, {searches} expected")

    transfer, trimmed, seen, gain = {}, {}, set(), None
    for line in lines:
        m = THRESHOLD.match(line)
        if m:
            index, slicer, near, code, partner = (int(g) for g in m.groups()[:5])
            if index in seen:
                raise PostError(f"threshold {index} printed twice")
            seen.add(index)
            value = float(m.group(6))
            if index >= len(keys):
                trimmed[(slicer, near, partner)] = (code, value)
            else:
                if partner != 1:
                    raise PostError(f"transfer threshold {index} with the partner deciding 0")
                if (slicer, near, code) in transfer:
                    raise PostError(f"slicer {slicer} near {near} code {code} searched twice")
                transfer[(slicer, near, code)] = value
            continue
        m = GAIN.match(line)
        if m:
            if gain is not None:
                raise PostError("gain printed twice")
            gain = {0: float(m.group(1)), 1: float(m.group(2))}
    if len(seen) != searches or len(trimmed) != trimmed_count:
        raise PostError(f"{len(seen)} thresholds read, {searches} expected")
    if set(transfer) != keys:
        raise PostError(f"transfer thresholds not those of the run: {sorted(set(transfer) ^ keys)}")
    if gain is None:
        raise PostError("no gain line")
    if min(gain.values()) <= 0:
        raise PostError(f"fe gain not positive: {gain}")
    return {"kind": kind, "transfer": transfer, "trimmed": trimmed, "gain": gain}


def figures(run):
    """Figures in mV at the slicer input: the fe gain of each near state times pad - rep."""
    gain = run["gain"]

    def at(slicer, near, code):
        key = (slicer, near, code)
        if key not in run["transfer"]:
            raise PostError(f"no threshold for slicer {slicer} near {near} code {code}")
        return gain[near] * run["transfer"][key]

    if run["kind"] == 1:
        steps = [at(s, near, b) - at(s, near, a)
                 for s in (0, 1) for near in (0, 1) for a, b in CARRIES + OS2_CARRIES]
        return {"trim_step_carries_mv": max(steps), "trim_step_carries_min_mv": min(steps)}

    out = {}
    for slicer, name in ((0, "offset_raw_mv"), (1, "offset_raw_o_mv")):
        out[name] = (at(slicer, 0, 16) + at(slicer, 1, 16)) / 2

    steps, ranges = [], []
    for slicer in (0, 1):
        steps += [at(slicer, 1, b) - at(slicer, 1, a) for a, b in CARRIES]
        ranges += [at(slicer, 1, 16) - at(slicer, 1, 0), at(slicer, 1, 31) - at(slicer, 1, 16)]
    out["trim_range_mv"] = min(ranges)
    out["trim_step_mv"] = max(steps)
    out["trim_step_min_mv"] = min(steps)

    offsets, shifts = [], []
    for slicer in (0, 1):
        for near in (0, 1):
            pair = [run["trimmed"].get((slicer, near, partner)) for partner in (1, -1)]
            if None in pair or pair[0][0] != pair[1][0]:
                raise PostError(f"trimmed thresholds of slicer {slicer} near {near} incomplete")
            one, zero = (gain[near] * value for _, value in pair)
            offsets += [abs(one), abs(zero)]
            shifts.append(abs(one - zero))
    out["offset_trimmed_mv"] = max(offsets)
    out["partner_shift_mv"] = max(shifts)
    return out


def step_table(run):
    """Every carry's step in mV at the slicer input, one line a slicer and near state."""
    rows = []
    for slicer in (0, 1):
        for near in (1, 0):
            cells = [f"{a}/{b} {run['gain'][near] * (run['transfer'][(slicer, near, b)] - run['transfer'][(slicer, near, a)]):.3f}"
                     for a, b in sorted(CARRIES + OS2_CARRIES)]
            rows.append(f"steps slicer {'EO'[slicer]} near {near}: " + ", ".join(cells))
    return rows


def main(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise PostError(f"no run.log in {folder}")
    run = parse(log.read_text(errors="replace"))
    for name, value in figures(run).items():
        print(f"{name} = {value:.4g}")
    if run["kind"] == 1:
        for line in step_table(run):
            print(line, file=sys.stderr)


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except PostError as err:
        print(f"slicer_post: {err}", file=sys.stderr)
        sys.exit(1)
