"""Kickback, power and q timing of the slicers: testbenches/slicer.sp run at the corner with
timing_run=1, figures from its log and the timing run's waveforms (q_timing.txt)."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from kusk.spice import Sim, SimError  # noqa: E402

DECK = ROOT / "testbenches" / "slicer.sp"
SWITCH = ".param timing_run=0"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
KICK = re.compile(rf"^kickback_max dv_mv ({NUMBER})$")
POWER = re.compile(rf"^supply_power_mw ({NUMBER})$")
PLAN = re.compile(rf"^q_timing_plan t0_ps ({NUMBER}) period_ps ({NUMBER}) pairs (\d+)$")
TRIM = re.compile(rf"^trim slicer ([01]) threshold_code near0 ({NUMBER}) near1 ({NUMBER}) code (\d+)$")
WAVE = "q_timing.txt"
COLUMNS = ["v(vdd)", "v(ck)", "v(ckb)", "v(qe)", "v(qo)", "v(xdes.k4t)", "v(xdes.rdt)"]
VALID_BEFORE = 500e-12


class PostError(Exception):
    pass


def deck_body(text):
    """The bench deck without its title and .end, switched to the timing run."""
    lines = text.splitlines()[1:]
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    body = "\n".join(lines)
    if body.count(SWITCH) != 1:
        raise PostError(f"the deck does not hold exactly one '{SWITCH}'")
    return body.replace(SWITCH, ".param timing_run=1")


def parse(text):
    """Kickback (mV), power (mW), the timing plan (s) and both trimmed codes. Anything missing,
    repeated or reported as an error raises PostError."""
    found = {"kick": [], "power": [], "plan": [], "trim": []}
    for raw in text.splitlines():
        line = raw.strip().strip('"').strip()
        if line.startswith("Error"):
            raise PostError(f"the run reported: {line}")
        for name, pattern in (("kick", KICK), ("power", POWER), ("plan", PLAN), ("trim", TRIM)):
            m = pattern.match(line)
            if m:
                found[name].append(m.groups())
    for name in ("kick", "power", "plan"):
        if len(found[name]) != 1:
            raise PostError(f"{len(found[name])} {name} lines, 1 expected")
    codes = {int(slicer): int(code) for slicer, _, _, code in found["trim"]}
    if len(found["trim"]) != 2 or sorted(codes) != [0, 1]:
        raise PostError(f"trimmed codes not read: {found['trim']}")
    t0, period, pairs = (float(v) for v in found["plan"][0])
    if period <= 0 or pairs < 2 or pairs != int(pairs):
        raise PostError(f"q timing plan out of range: {found['plan'][0]}")
    return {"kick": float(found["kick"][0][0]), "power": float(found["power"][0][0]),
            "plan": (t0 * 1e-12, period * 1e-12, int(pairs)), "codes": codes}


def read_wave(path):
    """Columns of the timing run's wrdata file by name, time first."""
    path = Path(path)
    if not path.is_file():
        raise PostError(f"no {path.name}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise PostError(f"{path.name} is empty")
    names = lines[0].split()
    if names[:1] != ["time"] or any(name not in names for name in COLUMNS):
        raise PostError(f"{path.name} lacks columns: {names}")
    try:
        rows = [[float(v) for v in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as err:
        raise PostError(f"{path.name}: {err}") from None
    if len(rows) < 10 or any(len(row) != len(names) for row in rows):
        raise PostError(f"{path.name}: short or ragged rows")
    return {name: [row[i] for row in rows] for i, name in enumerate(names)}


def crossings(t, y, level, start, stop, direction=0):
    """Times in [start, stop] at which y crosses level (+1 rising, -1 falling, 0 either)."""
    out = []
    for i in range(len(t) - 1):
        if t[i + 1] < start or t[i] > stop:
            continue
        a, b = y[i] - level, y[i + 1] - level
        if (a < 0 <= b and direction >= 0) or (a >= 0 > b and direction <= 0):
            tc = t[i] + (t[i + 1] - t[i]) * a / (a - b)
            if start <= tc <= stop:
                out.append(tc)
    return out


def level_at(t, y, when):
    for i in range(len(t) - 1):
        if t[i] <= when <= t[i + 1]:
            return y[i] + (y[i + 1] - y[i]) * (when - t[i]) / (t[i + 1] - t[i])
    raise PostError(f"no sample at {when:.4g} s")


def q_timing(wave, t0, period, pairs):
    """Settling (slicer instant to q at vdd/2) and margin (des28's capture edge less q at vdd/2
    less 500 ps), worst over pairs 1 .. pairs-1 of both slicers. q_e is captured on the first edge
    of k4t, either way, after ck falls; q_o on the first rising edge of rdt after ck rises. E
    decides 1 at even pairs and O at odd ones; a q that holds the other value at its capture
    edge raises PostError."""
    t = wave["time"]
    half = sum(wave["v(vdd)"]) / len(t) / 2
    slicers = (("e", "v(ck)", "v(qe)", 0.0, -1, "v(xdes.k4t)", 0),
               ("o", "v(ckb)", "v(qo)", 0.5, +1, "v(xdes.rdt)", +1))
    out = {}
    for name, clock, q, shift, after, capture, edge in slicers:
        settle, margin = 0.0, None
        for k in range(1, pairs):
            nominal = t0 + (k + shift) * period
            instant = crossings(t, wave[clock], half, nominal - period / 4, nominal + period / 4, +1)
            if len(instant) != 1:
                raise PostError(f"slicer {name} pair {k}: {len(instant)} instants near {nominal:.4g} s")
            instant = instant[0]
            turn = crossings(t, wave["v(ck)"], half, instant + 1e-12, instant + period, after)
            if not turn:
                raise PostError(f"slicer {name} pair {k}: no ck edge after the instant")
            edges = crossings(t, wave[capture], half, turn[0], turn[0] + period / 2, edge)
            if not edges:
                raise PostError(f"slicer {name} pair {k}: no {capture} edge after ck")
            taken = edges[0]
            moves = crossings(t, wave[q], half, instant, taken)
            if not moves:
                raise PostError(f"slicer {name} pair {k}: {q} did not change before its capture")
            want = (k % 2 == 0) == (name == "e")
            if (level_at(t, wave[q], taken) > half) != want:
                raise PostError(f"slicer {name} pair {k}: {q} holds the wrong decision at its capture")
            settle = max(settle, moves[-1] - instant)
            here = taken - moves[-1] - VALID_BEFORE
            margin = here if margin is None else min(margin, here)
        out[f"q_settle_{name}_ps"] = settle * 1e12
        out[f"q_valid_margin_{name}_ps"] = margin * 1e12
    out["q_settle_ps"] = max(out["q_settle_e_ps"], out["q_settle_o_ps"])
    out["q_valid_margin_ps"] = min(out["q_valid_margin_e_ps"], out["q_valid_margin_o_ps"])
    return out


def figures(run, wave):
    out = {"kickback_mv": abs(run["kick"]), "power_mw": run["power"],
           "trim_code_e": run["codes"][0], "trim_code_o": run["codes"][1]}
    out.update(q_timing(wave, *run["plan"]))
    return out


def main():
    sim = Sim.from_env()
    sim.run("slicer_timing", deck_body(DECK.read_text()))
    run = parse((sim.folder / "slicer_timing.log").read_text(errors="replace"))
    for name, value in figures(run, read_wave(sim.folder / WAVE)).items():
        print(f"{name} = {value:.4g}")
    print(f"slicer_timing: {sum(sim.cpu.values()):.0f} CPU-s in ngspice", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (PostError, SimError) as err:
        print(f"slicer_timing: {err}", file=sys.stderr)
        sys.exit(1)
