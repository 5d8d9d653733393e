#!/usr/bin/env python3
"""Runs the logic bench (rtl/tb/test_logic.py): the cases in Verilator, the reset test in Icarus."""

import argparse
import json
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TB = ROOT / "rtl" / "tb"
for path in (str(ROOT), str(TB)):
    if path not in sys.path:
        sys.path.insert(0, path)
CASES = ROOT / "tests" / "cases" / "logic" / "cases.toml"
UNMATCHABLE = ("unmatchable_strong", "unmatchable_weak")
BUILD_JOBS = 2
# numpy's BLAS threads spin between calls and would be charged to every simulation
QUIET_THREADS = {"OPENBLAS_NUM_THREADS": "1", "OMP_NUM_THREADS": "1"}


def sources():
    rtl = sorted(p for p in (ROOT / "rtl").glob("*.sv") if p.name != "lane_pkg.sv")
    return [ROOT / "rtl" / "lane_pkg.sv"] + rtl + [TB / "tb_top.sv"]


def build(build_dir):
    from cocotb_tools.runner import get_runner
    runner = get_runner("icarus")
    runner.build(sources=sources(), hdl_toplevel="tb_top", build_dir=build_dir,
                 build_args=["-g2012"], timescale=("1ps", "1ps"), always=True)
    return runner


def build_verilator(build_dir, log_file=None):
    """The two-state build that runs the cases; the reset test needs Icarus's X and Z."""
    import cocotb_tools.runner as runners

    # The runner's make -j follows this module constant, not an argument.
    runners.MAX_PARALLEL_BUILD_JOBS = BUILD_JOBS
    runner = runners.get_runner("verilator")

    # tb_top's clock copies are delayed by variables that are often 0, so a real #0 must be kept.
    # One C++ file at -O1 builds in about 40 CPU-s against 57 for the split -Os default and runs
    # no slower, since most of a case is the testbench's Python model.
    runner.build(sources=sources(), hdl_toplevel="tb_top", build_dir=build_dir,
                 build_args=["--timing", "--sched-zero-delay", "--output-split", "0", "-CFLAGS", "-O1"],
                 timescale=("1ps", "1ps"), always=True, log_file=log_file)
    return runner


def passed(results_xml):
    """Raises RuntimeError unless cocotb's results file lists a test and no failure or error.
    Outside pytest the runner returns without reading that file, so a test that fails after its
    cases wrote their results would otherwise go unseen."""
    from cocotb_tools.runner import get_results
    try:
        tests, failed = get_results(Path(results_xml))
    except Exception as error:   # missing or unreadable file
        raise RuntimeError(f"cocotb's results {results_xml}: {error}") from error
    if tests == 0 or failed:
        raise RuntimeError(f"cocotb: {failed} of {tests} tests failed ({results_xml})")


def simulate(build_dir, test_dir, results, tests, settings, log_file=None, simulator="icarus"):
    """One run of the named cocotb tests of rtl/tb/test_logic.py."""
    from cocotb_tools.runner import get_runner
    runner = get_runner(simulator)
    test_dir.mkdir(parents=True, exist_ok=True)
    results.unlink(missing_ok=True)
    passed(runner.test(test_module="test_logic", hdl_toplevel="tb_top", hdl_toplevel_lang="verilog",
                testcase=tests, build_dir=build_dir, test_dir=test_dir, timescale=("1ps", "1ps"),
                log_file=log_file,
                extra_env=dict(settings, **QUIET_THREADS, LOGIC_RESULTS=str(results))))


def rtl_checks(work):
    """Synthesis by yosys with no latch left, and Verilator's lint, as checks of one case."""
    files = [str(p) for p in sources()[:-1]]
    script = (f"read_slang {' '.join(files)} --top lane_logic; proc; check -assert; "
              "synth -top lane_logic -flatten; select -assert-none t:$dlatch* t:$_DLATCH*")
    commands = {"synthesises with no latch": ["yosys", "-q", "-p", script],
                "lint clean": ["verilator", "--lint-only", "-Wall", "-Wno-UNUSEDPARAM",
                               "--top-module", "lane_logic", *files]}
    checks = []
    for name, command in commands.items():
        try:
            done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=600)
            tail = " ".join((done.stdout + done.stderr).split()[-30:])
            checks.append([name, done.returncode == 0, "" if done.returncode == 0 else tail])
        except (OSError, subprocess.TimeoutExpired) as error:
            checks.append([name, False, f"{command[0]} did not run: {error}"])
    return {"checks": checks}


def part_of(names, parts):
    """Cases dealt out in turn, so each part gets a share of every kind."""
    return [names[k::parts] for k in range(parts)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--only", default="", help="comma-separated case names")
    parser.add_argument("--parts", type=int, default=2, help="simulations run side by side")
    parser.add_argument("--worker", default=None, help=argparse.SUPPRESS)
    parser.add_argument("--build", default=str(ROOT / "build" / "logic"))
    args = parser.parse_args()
    base = Path(args.build).resolve()
    settings = {"LOGIC_CASES": str(CASES), "LOGIC_ONLY": args.only}

    if args.worker == "reset":
        simulate(base / "sim_build", base / "reset", base / "reset.json", ["reset_unknowns"],
                 settings)
        return 0
    if args.worker is not None:
        part = f"part{args.worker}"
        simulate(base / "verilator_build", base / part, base / f"{part}.json", ["logic_cases"],
                 settings, simulator="verilator")
        return 0

    names = [c["name"] for c in tomllib.loads(CASES.read_text())["case"]]
    if args.only:
        names = args.only.split(",")
    base.mkdir(parents=True, exist_ok=True)
    for stale in [*base.glob("part*.json"), base / "reset.json"]:
        stale.unlink(missing_ok=True)

    # BUILDS AND THE RESET TEST
    def worker(name, log, only=""):
        return subprocess.Popen([sys.executable, __file__, "--worker", name, "--build", str(base),
                                 "--only", only],
                                stdout=open(base / log, "w"), stderr=subprocess.STDOUT)

    build(base / "sim_build")
    codes = [worker("reset", "reset.log").wait()]
    log = base / "verilator_build.log"
    try:
        build_verilator(base / "verilator_build", log)
    except RuntimeError as error:
        tail = " ".join(log.read_text().split()[-40:]) if log.exists() else ""
        print(f"# the Verilator build failed ({error}): {tail}")
        return 1

    # CASES
    parts = [p for p in part_of(names, max(1, args.parts)) if p]
    workers = [worker(str(k), f"part{k}.log", ",".join(p)) for k, p in enumerate(parts)]
    results = {"cases": {"rtl_synthesis": rtl_checks(base)}}
    codes += [w.wait() for w in workers]

    for path in [base / "reset.json"] + [base / f"part{k}.json" for k in range(len(parts))]:
        if path.exists():
            data = json.loads(path.read_text())
            results["cases"].update(data["cases"])
            results.update({key: v for key, v in data.items() if key != "cases"})
    return report(results, ["rtl_synthesis"] + names, codes, base)


def report(results, names, codes, base=None):
    failures = 0
    complete = True
    for name in names:
        case = results["cases"].get(name)
        if case is None:
            print(f"# case {name} did not run")
            failures += 1
            complete = False
            continue
        for check, ok, detail in case["checks"]:
            if not ok:
                failures += 1
                print(f"# FAILED {name}: {check}: {detail}")
    unknown = results.get("reset_unknown_bits")
    if unknown is None or not results.get("reset_unknown_bits_before"):
        print("# the reset test did not run, or saw no unknown bit before reset")
        complete = False

    flagged = all(name in results["cases"] and all(ok for _, ok, _ in results["cases"][name]["checks"])
                  for name in UNMATCHABLE)
    print(f"failures = {failures}")
    print(f"reset_unknown_bits = {unknown if unknown is not None else -1}")
    print(f"unmatchable_replica_flagged = {int(flagged)}")
    for name in names:
        case = results["cases"].get(name)
        ok = case is not None and all(ok for _, ok, _ in case["checks"])
        print(f"case_{name} = {int(ok)}")
    for name in names:
        case = results["cases"].get(name) or {}
        if "cpu_s" in case:
            print(f"# {name}: {case['cpu_s']:.1f} CPU-s")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    if any(codes) or not complete:
        print(f"# a simulation failed (exit codes {codes}); see the logs in "
              f"{base or 'the build folder'}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
