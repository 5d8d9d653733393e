#!/usr/bin/env python3
"""Runs the RTL's calibration turn in Verilator (or Icarus) around the decision-level model of a
LaneParams file and prints the codes and flags it ends with."""

import argparse
import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

import cocotb

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parents[1])]
import run  # noqa: E402

from model.decision import load  # noqa: E402

SIMULATORS = ("verilator", "icarus")
KEYS = ("drv_z", "trim", "shp", "os_e", "os_o", "done", "echo_timeout", "offset_timeout", "delay",
        "strength", "shape", "residual", "strength_steps", "crossings")


def _phases(phases):
    phases = [float(p) for p in phases]
    if not phases:
        raise ValueError("no phase to calibrate at")
    for phase in phases:
        if not 0.0 <= phase < 1.0:
            raise ValueError(f"phase {phase} is not in [0, 1) UI")
    return phases


def build(build_dir, simulator="verilator", log_file=None):
    """The RTL and its testbench built for the calibration turn; returns the build folder."""
    if simulator not in SIMULATORS:
        raise ValueError(f"no simulator {simulator!r}")
    build_dir = Path(build_dir).resolve()
    if simulator == "icarus":
        run.build(build_dir)
    else:
        run.build_verilator(build_dir, log_file)
    return build_dir


def calibrate_many(params_path, phases, seed=1, rotation=0, keep=False, simulator="verilator",
                   build_dir=None):
    """One simulation that repeats the calibration turn at each phase, with a reset before
    each. Returns a list of code dictionaries in the order of `phases`. build_dir names a build
    made by build() for the same simulator; without it the run builds its own. A missing or
    garbled file raises ParamsError; a run that ends without every turn's codes keeps its folder
    under build/logic/calibrate and raises RuntimeError."""
    params_path = Path(params_path).resolve()
    load(params_path)
    phases = _phases(phases)
    if simulator not in SIMULATORS:
        raise ValueError(f"no simulator {simulator!r}")
    scratch = run.ROOT / "build" / "logic" / "calibrate"
    scratch.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="run-", dir=scratch))
    from cocotb_tools.runner import get_runner
    if build_dir is None:
        build_dir = build(work / "sim_build", simulator, work / "build.log")
    results = work / "codes.json"
    run.passed(get_runner(simulator).test(
        test_module="calibrate", hdl_toplevel="tb_top", hdl_toplevel_lang="verilog",
        testcase=["calibrate_phases"], build_dir=Path(build_dir).resolve(), test_dir=work / "test",
        timescale=("1ps", "1ps"), log_file=work / "sim.log",
        extra_env={"LOGIC_PARAMS": str(params_path), "LOGIC_PHASES": ",".join(repr(p) for p in phases),
                   "LOGIC_SEED": str(int(seed)), "LOGIC_ROTATION": str(int(rotation)),
                   "LOGIC_RESULTS": str(results), **run.QUIET_THREADS}))
    found = json.loads(results.read_text()) if results.exists() else []
    if len(found) != len(phases):
        raise RuntimeError(f"the calibration run wrote codes for {len(found)} of {len(phases)} phases;"
                           f" see {work / 'sim.log'}")
    if not keep:
        shutil.rmtree(work, ignore_errors=True)
    return found


def calibrate(params_path, phase=0.25, seed=1, rotation=0, keep=False, simulator="verilator",
              build_dir=None):
    """Codes and flags of one calibration turn."""
    return calibrate_many(params_path, [phase], seed, rotation, keep, simulator, build_dir)[0]


@cocotb.test()
async def calibrate_phases(dut):
    """The turns of calibrate_many, one after another in one simulation."""
    from test_logic import calibrate_end
    params = load(os.environ["LOGIC_PARAMS"])
    out = []
    for phase in _phases(os.environ["LOGIC_PHASES"].split(",")):
        finished, status, found = await calibrate_end(
            dut, params, phase=phase, seed=int(os.environ["LOGIC_SEED"]),
            rotation=int(os.environ.get("LOGIC_ROTATION", "0")))
        found.update({"phase": phase, "done": int(finished), "echo_timeout": status["echo_timeout"],
                      "offset_timeout": status["offset_timeout"]})
        out.append(found)
    Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(out) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="?", help="LaneParams JSON file")
    parser.add_argument("--phase", type=float, action="append",
                        help="sampling instant after the own bit's edge, UI (repeat for a batch; default 0.25)")
    parser.add_argument("--seed", type=int, default=1, help="noise seed")
    parser.add_argument("--rotation", type=int, default=0, help="own echo's rotation, UI")
    parser.add_argument("--keep", action="store_true", help="keep the run folder")
    parser.add_argument("--json", help="also write the codes of every phase to this file")
    parser.add_argument("--simulator", choices=SIMULATORS, default="verilator")
    parser.add_argument("--build", help="a build folder made by --build-only for the same simulator")
    parser.add_argument("--build-only", metavar="FOLDER", help="only build into this folder")
    args = parser.parse_args()
    if args.build_only:
        folder = Path(args.build_only)
        build(folder, args.simulator, folder.parent / f"{folder.name}.log")
        return 0
    if not args.params:
        parser.error("a LaneParams file is needed")
    found = calibrate_many(args.params, args.phase or [0.25], args.seed, args.rotation, args.keep,
                           args.simulator, args.build)
    if args.json:
        Path(args.json).write_text(json.dumps(found) + "\n")
    for codes in found:
        if len(found) > 1:
            print(f"# phase {codes['phase']:.6g} UI")
        for key in KEYS:
            print(f"{key} = {codes[key]}")
    return 0 if all(codes["done"] for codes in found) else 1


if __name__ == "__main__":
    sys.exit(main())
