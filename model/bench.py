"""The model bench: block runs at the corner, then the peak-distortion margins at 1e-12, then
the logic's wake from idle on those parameters.

Prints voltage_margin_mv and timing_margin_ui with the figures behind them, wake_words_full and
wake_words_half, and writes the corner's LaneParams to model_params.json in $SIGNOFF_DIR. A failed
simulation exits non-zero with no figure; a wake with no error-free aligned word prints every
figure but the wake counts.
"""

import os
import resource
import sys
from pathlib import Path

from kusk.spice import Sim, SimError

from . import margins, runs
from .codes import codes_by_search
from .params import ParamsError
from .pda import AnalysisError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rtl" / "tb"))
import wake  # noqa: E402
from wake import WakeError  # noqa: E402


def run_model(sim, corner, calibrate=None, wake=True):
    """Block runs through `sim` at `corner`, then the analysis. calibrate(params, phase) returns
    the codes at a relative phase (UI, E's instant after the near end's own edges); without one
    the stand-in search of model.codes is used. Returns (params, figures)."""
    params, cpu = runs.block_runs(sim, corner, wake)
    figures, _, _ = margins.analyse(params, calibrate or codes_by_search)
    figures["codes_from_logic"] = 0 if calibrate is None else 1
    figures["block_runs_cpu_s"] = sum(cpu.values())
    figures.update({f"cpu_{name}_s": value for name, value in cpu.items()})
    figures.update(params.figures)
    return params, figures


def wake_figures(params_path, figures, folder):
    """wake_words_full and wake_words_half: the RTL in Verilator on the corner's parameters, end
    A at the model's worst phase, with the block runs' settling times (rtl/tb/wake.py)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    build = wake.build(folder / "wake_build", folder / "wake_build.log")
    found = wake.wake_run(params_path, figures["fe_settle_ns"], figures["ck_settle_ns"],
                          figures["worst_phase_ui"], build)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    out = wake.check_counts(found)
    out["wake_cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return out


def main():
    sim = Sim.from_env("model")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not corner:
        raise SimError("SIGNOFF_CORNER not set: run this bench through 'signoff sim' or 'signoff run'")
    params, figures = run_model(sim, corner)
    folder = Path(os.environ["SIGNOFF_DIR"])
    params.to_json(folder / "model_params.json", "model/bench.py")
    try:
        figures.update(wake_figures(folder / "model_params.json", figures, folder))
    except WakeError as error:
        # No error-free word after a wake is a result of the design, not a failed simulation: the
        # margins stand and the wake rows, left without a figure, fail.
        print(f"wake: {error}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, ParamsError, AnalysisError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
