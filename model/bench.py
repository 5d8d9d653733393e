"""The model bench: block runs at the corner, then the peak-distortion margins at 1e-12.

Prints voltage_margin_mv and timing_margin_ui with the figures behind them, and writes the
corner's LaneParams to model_params.json in $SIGNOFF_DIR. A failed simulation exits non-zero.
"""

import os
import sys
from pathlib import Path

from kusk.spice import Sim, SimError

from . import margins, runs
from .codes import codes_by_search
from .params import ParamsError
from .pda import AnalysisError


def run_model(sim, corner, calibrate=None):
    """Block runs through `sim` at `corner`, then the analysis. calibrate(params, phase) returns
    the codes at a relative phase (UI, E's instant after the near end's own edges); without one
    the stand-in search of model.codes is used. Returns (params, figures)."""
    params, cpu = runs.block_runs(sim, corner)
    figures, _, _ = margins.analyse(params, calibrate or codes_by_search)
    figures["codes_from_logic"] = 0 if calibrate is None else 1
    figures["block_runs_cpu_s"] = sum(cpu.values())
    figures.update({f"cpu_{name}_s": value for name, value in cpu.items()})
    figures.update(params.figures)
    return params, figures


def main():
    sim = Sim.from_env("model")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not corner:
        raise SimError("SIGNOFF_CORNER not set: run this bench through 'signoff sim' or 'signoff run'")
    params, figures = run_model(sim, corner)
    params.to_json(Path(os.environ["SIGNOFF_DIR"]) / "model_params.json", "model/bench.py")
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, ParamsError, AnalysisError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
