"""Figures of the slicer bench from the thresholds that testbenches/slicer.sp wrote to run.log."""

import os
import re
import sys
from pathlib import Path

CARRIES = [(7, 8), (15, 16), (23, 24)]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
THRESHOLD = re.compile(rf"^threshold (\d+) slicer ([01]) near ([01]) code (\d+) partner (-?1) x_mv ({NUMBER})$")
UNRESOLVED = re.compile(r"^unresolved (\d+) ")
GAIN = re.compile(rf"^fe_gain near0 ({NUMBER}) near1 ({NUMBER})$")
SEARCHES = 26
TRIMMED = 18


class PostError(Exception):
    pass


def parse(text):
    """The run's numbers: transfer thresholds keyed (slicer, near, code) and trimmed ones keyed
    (slicer, near, partner) as (code, value), in mV of pad - rep, and the fe gains. Anything
    missing, unresolved or out of place raises PostError."""
    transfer, trimmed, seen, gain = {}, {}, set(), None
    for raw in text.splitlines():
        line = raw.strip().strip('"').strip()
        if line.startswith("Error"):
            raise PostError(f"the run reported: {line}")
        if UNRESOLVED.match(line):
            raise PostError(f"the search left a threshold unresolved: {line}")
        m = THRESHOLD.match(line)
        if m:
            index, slicer, near, code, partner = (int(g) for g in m.groups()[:5])
            if index in seen:
                raise PostError(f"threshold {index} printed twice")
            seen.add(index)
            value = float(m.group(6))
            if index >= TRIMMED:
                trimmed[(slicer, near, partner)] = (code, value)
            else:
                if partner != 1:
                    raise PostError(f"transfer threshold {index} with the partner deciding 0")
                transfer[(slicer, near, code)] = value
            continue
        m = GAIN.match(line)
        if m:
            if gain is not None:
                raise PostError("gain printed twice")
            gain = {0: float(m.group(1)), 1: float(m.group(2))}
    if len(seen) != SEARCHES or len(trimmed) != 8:
        raise PostError(f"{len(seen)} thresholds read, {SEARCHES} expected")
    if gain is None:
        raise PostError("no gain line")
    if min(gain.values()) <= 0:
        raise PostError(f"fe gain not positive: {gain}")
    return {"transfer": transfer, "trimmed": trimmed, "gain": gain}


def figures(run):
    """Figures in mV at the slicer input: the fe gain of each near state times pad - rep."""
    gain = run["gain"]

    def at(slicer, near, code):
        key = (slicer, near, code)
        if key not in run["transfer"]:
            raise PostError(f"no threshold for slicer {slicer} near {near} code {code}")
        return gain[near] * run["transfer"][key]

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


def main(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise PostError(f"no run.log in {folder}")
    for name, value in figures(parse(log.read_text(errors="replace"))).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except PostError as err:
        print(f"slicer_post: {err}", file=sys.stderr)
        sys.exit(1)
