#!/usr/bin/env python3
"""Codes against word clocks through one calibration turn of the logic bench."""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from kusk import plots  # noqa: E402

WORD_PS = 10000                 # ckw period, 100 MHz
ROW = ("ps", "stage", "state", "trim", "shp", "os_e", "os_o")

# cal_sequencer's stage_t and state_t
STAGES = ("first strength", "second strength", "offsets")
STATES = ("OFF", "PARTNER", "ONES", "ZEROS", "STRENGTH", "LEARN", "SHAPE", "SHAPE_STEP", "PEAK",
          "ECHO_FLAG", "OFFSET", "FINISHED")
STEP_OF_STATE = {"LEARN": "edges", "SHAPE": "shape", "SHAPE_STEP": "shape", "PEAK": "residual",
                 "ECHO_FLAG": "flag", "OFFSET": "offsets", "FINISHED": "finished"}


class TraceError(ValueError):
    pass


# ---- TRACE -----------------------------------------------------------------------------------

def load_turn(path, case, phase=None):
    """(phase key, turn) of a block-params case in a logic bench results file; the first turn
    the case ran (its worst phase) unless phase names another."""
    try:
        data = json.loads(Path(path).read_text())
        entry = data["cases"][case]
    except (OSError, ValueError) as error:
        raise TraceError(f"can't read {path}: {error}") from None
    except (KeyError, TypeError):
        raise TraceError(f"{path} holds no case {case}") from None
    failed = [name for name, ok, _ in entry.get("checks", []) if not ok]
    if not entry.get("checks") or failed:
        raise TraceError(f"case {case} has failed or no checks: {failed}")
    turns = entry.get("found")
    if not isinstance(turns, dict) or not turns:
        raise TraceError(f"case {case} recorded no turns")
    key = next(iter(turns)) if phase is None else phase
    if key not in turns:
        raise TraceError(f"case {case} has no turn at phase {key} (only {', '.join(turns)})")
    turn = turns[key]
    if not isinstance(turn, dict) or "trace" not in turn:
        raise TraceError(f"case {case}, phase {key}: no trace recorded")
    return key, turn


def series(trace):
    """{field: array} of the trace, time in word clocks from the first row."""
    rows = np.asarray(trace, dtype=float) if trace else np.empty((0, len(ROW)))
    if rows.ndim != 2 or rows.shape[1] != len(ROW) or len(rows) < 2:
        raise TraceError(f"a trace needs at least two rows of {len(ROW)} fields")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) < 0):
        raise TraceError("the trace's times are not numbers in rising order")
    if np.any(rows[:, 2] >= len(STATES)) or np.any(rows[:, 1] >= len(STAGES)) or np.any(rows < 0):
        raise TraceError("the trace holds a stage or state the sequencer has not")
    out = {name: rows[:, k].astype(int) for k, name in enumerate(ROW)}
    out["word"] = (rows[:, 0] - rows[0, 0]) / WORD_PS
    return out


def step_of(stage, state):
    name = STATES[state]
    if name in ("ONES", "ZEROS", "STRENGTH"):
        return STAGES[stage]
    return STEP_OF_STATE.get(name, "idle")


def spans(data):
    """[(step, first word, last word)]: the turn's steps in the order they ran."""
    out = []
    for k, word in enumerate(data["word"]):
        step = step_of(data["stage"][k], data["state"][k])
        if out and out[-1][0] == step:
            continue
        if out:
            out[-1][2] = word
        out.append([step, word, word])
    out[-1][2] = data["word"][-1]
    return [tuple(span) for span in out]


# ---- PLOT ------------------------------------------------------------------------------------

def plot(data, caption, path):
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(9, 4.2), dpi=90)
    shades = {"first strength": "C0", "second strength": "C0", "shape": "C2", "edges": "C7",
              "residual": "C2", "offsets": "C4", "flag": "C3"}
    end = data["word"][-1]
    for step, first, last in spans(data):
        if step in shades:
            ax.axvspan(first, last, color=shades[step], alpha=0.08, lw=0)
            if last - first > 0.04 * end:
                ax.text((first + last) / 2, 33, step, ha="center", fontsize=7)
    # the codes are held past the turn's end, so the offsets written last stay visible
    words = np.append(data["word"], 1.04 * end)
    for name, colour in (("trim", "C0"), ("shp", "C2"), ("os_e", "C4"), ("os_o", "C1")):
        style = "--" if name == "os_o" else "-"
        ax.step(words, np.append(data[name], data[name][-1]), where="post", color=colour, ls=style,
                label=f"{name} (ends at {data[name][-1]})")
    ax.set_xlim(0, 1.04 * end)
    ax.set_ylim(-1, 35)
    plots.finish(fig, ax, caption, path, "word clocks (10 ns) from the start of the turn", "code",
                 loc="center", bbox_to_anchor=(0.45, 0.6))


def main(argv=None):
    parser = argparse.ArgumentParser(description="training trace from the logic bench's results")
    parser.add_argument("results", help="a part*.json of rtl/tb/run.py")
    parser.add_argument("--case", default="block_tt")
    parser.add_argument("--phase", help="the turn's phase as the results name it (default: the first)")
    parser.add_argument("--run", required=True, help="the run that made the file, for the caption")
    parser.add_argument("--out", default=str(ROOT / "doc" / "img" / "training.png"))
    args = parser.parse_args(argv)

    try:
        key, turn = load_turn(args.results, args.case, args.phase)
        data = series(turn["trace"])
    except TraceError as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1

    caption = (f"RTL calibration turn, logic bench case {args.case} at phase {key} UI, {args.run}\n"
               f"Verilator around the decision-level model")
    plot(data, caption, Path(args.out))
    print(f"turn_words = {data['word'][-1]:.0f}")
    for step, first, last in spans(data):
        print(f"# {step}: words {first:.0f} to {last:.0f}")
    for name in ("trim", "shp", "os_e", "os_o"):
        print(f"{name} = {data[name][-1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
