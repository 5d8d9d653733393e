#!/usr/bin/env python3
"""Counts word clocks from idle exit to the first error-free aligned word: both RTL ends in
Verilator on the decision-level model of a LaneParams file, woken together on held codes, with
each receiver's output invalid until the block runs' settling times have passed."""

import argparse
import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parents[1])]
import run  # noqa: E402
from bench import PERIOD_PS, REG, End  # noqa: E402

from model.codes import codes_by_search, drv_z_of  # noqa: E402
from model.decision import load  # noqa: E402

WORD_PS = 2 * PERIOD_PS
WAKE_LIMIT = 128        # word clocks a wake may take before the count fails
TAIL = 32               # error-free source words that must follow the counted one
IDLE_WORDS = 40         # shortest idle; the eight lengths add up to 3 word clocks and a ck200 cycle
SPACINGS = 8            # elastic buffer entries
LOCK_LIMIT = 1024


class WakeError(RuntimeError):
    """A wake that gave no error-free aligned word, or a run that could not be read."""


# COUNTING
def first_clean_word(exit_cycle, received, sent, tail=TAIL, limit=WAKE_LIMIT):
    """Word clocks from exit_cycle to the first received word from which every received word
    to the end of the record equals the sent words in order, with at least `tail` of them.
    received holds (cycle, word) of the aligner's words after the exit, sent the partner's
    source words after its own exit. Raises WakeError when no such word comes within `limit`."""
    cycles = [int(c) for c, _ in received]
    words = [int(w) for _, w in received]
    sent = [int(w) for w in sent]
    if any(b <= a for a, b in zip(cycles, cycles[1:])):
        raise WakeError("the received words' cycles do not rise")
    starts = {}
    for m, word in enumerate(sent):
        starts.setdefault(word, []).append(m)
    for i in range(max(0, len(words) - tail + 1)):
        rest = words[i:]
        if any(sent[m:m + len(rest)] == rest for m in starts.get(rest[0], [])):
            count = cycles[i] - int(exit_cycle)
            if count < 0:
                raise WakeError("a counted word comes before the idle exit")
            if count > limit:
                break
            return count
    raise WakeError(f"no error-free aligned word with {tail} more after it within {limit} word "
                    f"clocks of the idle exit ({len(words)} words received, {len(sent)} sent)")


def worst(counts):
    """The largest count of a list of wakes; raises WakeError for an empty or garbled list."""
    counts = list(counts)
    if not counts or any(not isinstance(c, (int, np.integer)) or c < 0 for c in counts):
        raise WakeError(f"no wake count to take the worst of: {counts}")
    return int(max(counts))


def idle_lengths(base=IDLE_WORDS, spacings=SPACINGS):
    """(idle word clocks, extra ck200 cycles before the partner's clock is back) for each wake:
    the stopped ck200_rx cycles step by one, so a free-running write pointer would take every
    position of the buffer once."""
    return [(base + k // 2, k % 2) for k in range(spacings)]


# TESTBENCH
class Watch:
    """One end's word clock: its idle exits, the aligner's words and its own source words."""

    def __init__(self, dut, end):
        self.logic = getattr(dut, f"end_{end.name}")
        self.ckw = end.ckw
        self.cycle = 0
        self.exit_cycle = None
        self.received, self.sent = [], []

    def reset(self):
        self.exit_cycle = None
        self.received, self.sent = [], []

    async def words(self):
        idle_before = 0
        while True:
            await RisingEdge(self.ckw)
            await ReadOnly()
            self.cycle += 1
            idle = int(self.logic.idle.value)
            if idle_before and not idle:
                self.exit_cycle = self.cycle
            idle_before = idle
            if self.exit_cycle is not None and int(self.logic.word_valid.value):
                self.received.append((self.cycle, int(self.logic.word.value)))

    async def sources(self):
        source = self.logic.transmit
        while True:
            await FallingEdge(self.ckw)
            if (self.exit_cycle is not None and int(source.in_data.value) and int(source.slot.value)
                    and not int(source.burst.value)):
                self.sent.append(int(source.next_word.value))


class Settling:
    """Holds an end's receive clock off until ck_settle after ck_en rises (and `extra` ck200
    cycles more), and garbles its bytes until fe_settle after it."""

    def __init__(self, dut, end, fe_ps, ck_ps, seed):
        self.dut, self.end = dut, end
        self.fe_ps, self.ck_ps = int(fe_ps), int(ck_ps)
        self.extra = 0
        self.valid_from = 0
        self.rng = np.random.default_rng(seed)
        self.forward = getattr(dut, f"forward_{end.name}")
        self.ck_en = getattr(dut, f"ck_en_{end.name}")
        self.gaps = []
        end.garble = self.garble

    def garble(self, byte):
        return int(self.rng.integers(256)) if get_sim_time("ps") < self.valid_from else byte

    async def clock(self):
        while True:
            await FallingEdge(self.ck_en)
            self.forward.value = 0
            await RisingEdge(self.ck_en)
            self.valid_from = get_sim_time("ps") + self.fe_ps
            await Timer(self.ck_ps + self.extra * PERIOD_PS, unit="ps")
            if int(self.ck_en.value):
                self.forward.value = 1

    async def stopped(self):
        """Stopped ck200_rx cycles at each restart."""
        last = None
        while True:
            await RisingEdge(self.end.ck200_rx)
            now = get_sim_time("ps")
            if last is not None and now - last > PERIOD_PS + PERIOD_PS // 2:
                self.gaps.append(int(round((now - last) / PERIOD_PS)) - 1)
            last = now


async def write_both(ends, name, values):
    """One register write on both ends in the same word clock."""
    await FallingEdge(ends[0].ckw)
    for end, value in zip(ends, values):
        end.reg_addr.value = REG[name]
        end.reg_wdata.value = value
        end.reg_we.value = 1
    await FallingEdge(ends[0].ckw)
    for end in ends:
        end.reg_we.value = 0


def mode_value(half=False, idle=False, park=0):
    return int(half) | int(idle) << 1 | park << 2


async def setup_two_ends(dut, params_a, params_b, codes_a, codes_b, phases=(0.3, 0.7)):
    """Both ends on one wire, out of reset, with drv_z and the given codes written."""
    from test_logic import start
    a, b = End(dut, "a"), End(dut, "b")
    a.attach(params_a, phase=phases[0], seed=11, own_latency=11)
    b.attach(params_b, phase=phases[1], seed=12, own_latency=14)
    a.partner, b.partner = b, a
    dut.forward_a.value = 1
    dut.forward_b.value = 1
    dut.tx_delay_b.value = 1250
    dut.rx_delay_a.value = 3125
    dut.rx_delay_b.value = 625
    await start(dut, [a, b], run_b=True)
    for end, params, codes in ((a, params_a, codes_a), (b, params_b, codes_b)):
        await end.write("drv_z", drv_z_of(params))
        if codes is not None:
            for name in ("trim", "shp", "os_e", "os_o"):
                await end.write(name, int(codes[name]))
    return a, b


async def link(ends, half=False):
    """Both ends leave park for data together; True once both PRBS7 checkers are locked."""
    await write_both(ends, "mode", [mode_value(half=half)] * 2)
    return all([await end.wait_for("prbs_locked", LOCK_LIMIT) for end in ends])


async def wake_once(ends, watches, idle_words, half, skew=0, tail=TAIL, limit=WAKE_LIMIT):
    """Both ends to idle and back, the second end's exit `skew` word clocks after the first's
    (negative: before). Returns each end's count, or the WakeError text for an end that failed."""
    await write_both(ends, "mode", [mode_value(half=half, idle=True)] * 2)
    await Timer(idle_words * WORD_PS, unit="ps")
    for watch in watches:
        watch.reset()
    order = list(zip(ends, watches))
    if skew < 0:
        order.reverse()
    if skew == 0:
        await write_both(ends, "mode", [mode_value(half=half)] * 2)
    else:
        await order[0][0].mode_word(half=half)
        await Timer(abs(skew) * WORD_PS - 2 * WORD_PS, unit="ps")
        await order[1][0].mode_word(half=half)
    per_word = 2 if half else 1
    await Timer((limit + per_word * tail + 16) * WORD_PS, unit="ps")
    counts = []
    for end, watch in zip(ends, watches):
        partner = watches[1 - ends.index(end)]
        try:
            if watch.exit_cycle is None:
                raise WakeError(f"end {end.name}: no idle exit seen")
            counts.append(first_clean_word(watch.exit_cycle, watch.received, partner.sent, tail, limit))
        except WakeError as error:
            counts.append(f"end {end.name}: {error}")
    return counts


def start_watches(dut, ends):
    watches = [Watch(dut, end) for end in ends]
    for end, watch in zip(ends, watches):
        end.tasks += [cocotb.start_soon(watch.words()), cocotb.start_soon(watch.sources())]
    return watches


@cocotb.test()
async def wake_counts(dut):
    """Both ends woken together at full rate and at half rate on codes trained at full rate,
    once for each idle length of idle_lengths()."""
    params = load(os.environ["WAKE_PARAMS"])
    settle = json.loads(os.environ["WAKE_SETTLE"])
    phase_a = float(os.environ.get("WAKE_PHASE", "0.3"))
    phases = (phase_a, (phase_a + 0.5) % 1.0)
    codes = [codes_by_search(params, phase) for phase in phases]
    a, b = await setup_two_ends(dut, params, params, codes[0], codes[1], phases)
    ends = [a, b]
    settling = [Settling(dut, end, 1e3 * settle["fe_ns"], 1e3 * settle["ck_ns"], seed)
                for end, seed in zip(ends, (41, 42))]
    for end, s in zip(ends, settling):
        end.tasks += [cocotb.start_soon(s.clock()), cocotb.start_soon(s.stopped())]
    watches = start_watches(dut, ends)
    out = {"linked": int(await link(ends)), "codes": codes, "phases": list(phases)}
    for rate, half in (("full", False), ("half", True)):
        out[rate], out[f"{rate}_stopped"] = [], []
        for idle_words, extra in idle_lengths():
            for s in settling:
                s.extra = extra
                s.gaps.clear()
            out[rate] += await wake_once(ends, watches, idle_words, half)
            out[f"{rate}_stopped"] += [s.gaps[-1] if s.gaps else -1 for s in settling]
    Path(os.environ["WAKE_RESULTS"]).write_text(json.dumps(out, default=int) + "\n")


# RUNNING
def check_counts(found):
    """wake_words_full and wake_words_half from a run's results; raises WakeError for a wake
    that failed, a record that misses a rate, or stopped cycles that miss a buffer position."""
    if not found.get("linked"):
        raise WakeError("the two ends did not link before the first wake")
    figures = {}
    for rate in ("full", "half"):
        counts = found.get(rate)
        if not counts or len(counts) != 2 * SPACINGS:
            raise WakeError(f"the run holds {len(counts or [])} {rate}-rate wakes, not {2 * SPACINGS}")
        failed = [c for c in counts if isinstance(c, str)]
        if failed:
            raise WakeError(f"{rate} rate: {failed[0]}")
        stopped = found.get(f"{rate}_stopped", [])
        for k in range(2):
            positions = {s % SPACINGS for s in stopped[k::2] if s >= 0}
            if len(positions) != SPACINGS:
                raise WakeError(f"{rate} rate: the stopped ck200_rx cycles of end {'ab'[k]} take "
                                f"{len(positions)} of the {SPACINGS} buffer positions ({stopped[k::2]})")
        figures[f"wake_words_{rate}"] = worst(counts)
    return figures


def wake_run(params_path, fe_settle_ns, ck_settle_ns, phase=0.3, build_dir=None, keep=False):
    """One Verilator run of wake_counts; returns its results. build_dir names a build made by
    build(); without it the run builds its own."""
    params_path = Path(params_path).resolve()
    load(params_path)
    for name, value in (("fe_settle_ns", fe_settle_ns), ("ck_settle_ns", ck_settle_ns)):
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} = {value} is not a settling time")
    scratch = run.ROOT / "build" / "logic" / "wake"
    scratch.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix="run-", dir=scratch))
    from cocotb_tools.runner import get_runner
    if build_dir is None:
        build_dir = build(work / "sim_build", work / "build.log")
    results = work / "wake.json"
    run.passed(get_runner("verilator").test(
        test_module="wake", hdl_toplevel="tb_top", hdl_toplevel_lang="verilog",
        testcase=["wake_counts"], build_dir=Path(build_dir).resolve(), test_dir=work / "test",
        timescale=("1ps", "1ps"), log_file=work / "sim.log",
        extra_env={"WAKE_PARAMS": str(params_path), "WAKE_PHASE": repr(float(phase)),
                   "WAKE_SETTLE": json.dumps({"fe_ns": float(fe_settle_ns), "ck_ns": float(ck_settle_ns)}),
                   "WAKE_RESULTS": str(results), **run.QUIET_THREADS}))
    if not results.exists():
        raise WakeError(f"the wake run wrote no results; see {work / 'sim.log'}")
    found = json.loads(results.read_text())
    if not keep:
        shutil.rmtree(work, ignore_errors=True)
    return found


def build(build_dir, log_file=None):
    build_dir = Path(build_dir).resolve()
    run.build_verilator(build_dir, log_file)
    return build_dir


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", help="LaneParams JSON file")
    parser.add_argument("--fe-settle-ns", type=float, required=True)
    parser.add_argument("--ck-settle-ns", type=float, required=True)
    parser.add_argument("--phase", type=float, default=0.3, help="end A's phase; end B's is half a UI on")
    parser.add_argument("--build", help="a Verilator build of rtl/tb/run.py's sources")
    parser.add_argument("--keep", action="store_true")
    args = parser.parse_args()
    found = wake_run(args.params, args.fe_settle_ns, args.ck_settle_ns, args.phase, args.build, args.keep)
    print(json.dumps(found))
    for name, value in check_counts(found).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
