"""Cases of the logic bench and the reset test, run by rtl/tb/run.py."""

import json
import os
import time
import tomllib
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from bench import (PERIOD_PS, SEEDS, WAKE_WORDS, DataSource, End, PatternSource, Still, best_trim,
                   corner_params, ideal_os)
from model.codes import BRANCHES, codes_by_search, drv_z_of, node_level, rejection_db
from model.decision import load as load_params
from model.decision import residual_dc

WORD_PS = 2 * PERIOD_PS
CAL_LIMIT = 60000          # word clocks a calibration turn may take
LOCK_LIMIT = 1024          # word clocks to align and lock the checker
LANE_PHASES = 16           # calibration phases a UI in the lane bench
ECHO_BUDGET_DB = 24
STRENGTH_STATE = 4         # cal_sequencer's state_t values
SHAPE_STATE = 6


def load_cases():
    data = tomllib.loads(Path(os.environ["LOGIC_CASES"]).read_text())
    wanted = os.environ.get("LOGIC_ONLY", "")
    cases = data["case"]
    if wanted:
        names = wanted.split(",")
        unknown = set(names) - {c["name"] for c in cases}
        if unknown:
            raise ValueError(f"no such case: {sorted(unknown)}")
        cases = [c for c in cases if c["name"] in names]
    return data["corner"], cases


def figures_of(corners, case, key="figures"):
    figures = dict(corners[case["corner"]])
    figures.update(case.get(key, {}))
    figures["corner"] = case["corner"]
    if "neighbours" in case:
        figures["aggressors"] = max(2, len(case["neighbours"]))
    return figures


class Checks:
    def __init__(self):
        self.items = []

    def add(self, name, ok, detail=""):
        self.items.append([name, bool(ok), str(detail)])
        return ok


# SETUP
async def start(dut, ends, run_b=False):
    for end in ends:
        for task in end.tasks:
            task.cancel()
    dut.run_b.value = int(run_b)
    dut.reset_a.value = 1
    dut.reset_b.value = 1
    for end in ends:
        end.tasks = [cocotb.start_soon(end.transmit()), cocotb.start_soon(end.receive())]
    await Timer(20 * WORD_PS, unit="ps")
    dut.reset_a.value = 0
    dut.reset_b.value = 0
    await Timer(40 * WORD_PS, unit="ps")


def stop(ends):
    for end in ends:
        for task in end.tasks:
            task.cancel()
        end.tasks = []


def two_ends(dut, params_a, params_b):
    """Both RTL ends on one wire, each receiving the other through its own model."""
    a, b = End(dut, "a"), End(dut, "b")
    a.attach(params_a, phase=0.3, seed=11, own_latency=11)
    b.attach(params_b, phase=0.7, seed=12, own_latency=14)
    a.partner, b.partner = b, a
    dut.forward_a.value = 1
    dut.forward_b.value = 1
    return a, b


async def codes_of(end):
    return {name: await end.read(name) for name in ("trim", "shp", "os_e", "os_o")}


def check_trim(checks, prefix, params, found):
    trim, residual = best_trim(params, found["shp"])
    step = abs(residual_dc(params, 16, found["shp"]) - residual_dc(params, 17, found["shp"]))
    checks.add(f"{prefix}trim", residual[found["trim"]] <= 0.6 * step,
               f"trim {found['trim']}, best {trim}, residual {residual[found['trim']] * 1e3:.2f} mV"
               f" against a code step of {step * 1e3:.2f} mV")


def check_offsets(checks, prefix, params, found):
    for slicer in ("e", "o"):
        ideal = ideal_os(params, slicer)
        checks.add(f"{prefix}os_{slicer}", abs(found[f"os_{slicer}"] - ideal) <= 1,
                   f"os_{slicer} {found[f'os_{slicer}']}, ideal {ideal}")


def check_level(checks, prefix, params, found):
    drv_z = drv_z_of(params)
    level = node_level(found["trim"], drv_z)
    checks.add(f"{prefix}node level", found["shp"] >> 2 == level,
               f"shp[2] {found['shp'] >> 2} at trim {found['trim']}, drv_z {drv_z};"
               f" the rule gives {level}")


def check_codes(checks, prefix, params, found, figures):
    check_trim(checks, prefix, params, found)
    target = min(max(figures["match_shp"], 0.0), BRANCHES - 1.0)
    branch = found["shp"] & (BRANCHES - 1)
    checks.add(f"{prefix}branch index", abs(branch - target) <= 1.0,
               f"shp {found['shp']}, branch {branch}, echo matches at {figures['match_shp']}")
    check_level(checks, prefix, params, found)
    check_offsets(checks, prefix, params, found)


# CALIBRATION OF ONE END
async def record_strength(dut, readings):
    """Appends (stage, trim, c1 - c0) each time end A's sequencer judges a strength reading."""
    sequencer = dut.end_a.sequencer
    while True:
        await sequencer.state.value_change
        await ReadOnly()
        if int(sequencer.state.value) == STRENGTH_STATE:
            readings.append((int(sequencer.stage.value), int(sequencer.trim.value),
                             sequencer.difference.value.to_signed()))


async def record_codes(dut, trace):
    """Appends (ps since the call, stage, state, trim, shp, OS_E, OS_O) at each word clock where
    end A's codes or sequencer state changed. OS_E and OS_O are the registers, because the pins
    follow the sweep while a threshold is measured."""
    logic, sequencer = dut.end_a, dut.end_a.sequencer
    signals = [sequencer.stage, sequencer.state, dut.trim_a, dut.shp_a, logic.os_e_reg, logic.os_o_reg]
    began = get_sim_time("ps")
    while True:
        await ReadOnly()
        row = [int(s.value) for s in signals]
        if not trace or trace[-1][1:] != row:
            trace.append([get_sim_time("ps") - began] + row)
        await RisingEdge(dut.ckw_a)


async def calibrate_end(dut, params, phase=0.25, seed=1, rotation=0, far=0.5, forward=True,
                        neighbours=(), rx_delay_ps=1875, glitch=None, noise=1.5e-3, trace=False):
    """One calibration turn of end A with its partner parked; returns (finished, status, codes).
    codes["readings"] lists every strength reading as (stage, trim, c1 - c0), stage 0 for the
    first strength run and 1 for the second. With trace, codes["trace"] holds the rows of
    record_codes from the start of the turn."""
    a = End(dut, "a")
    a.attach(params, phase=phase, seed=seed, noise=noise, own_latency=8 + rotation)
    a.far = Still(far)
    a.aggressors = [PatternSource(s) for s in neighbours]
    dut.forward_a.value = int(forward)
    dut.rx_delay_a.value = rx_delay_ps
    await start(dut, [a])

    # The receiver draws noise through reset too, and the first turn of a simulation sees its
    # clock a cycle later than the next ones, so the draws restart here for equal turns.
    a.model.rng = np.random.default_rng(seed)
    await a.write("drv_z", drv_z_of(params))
    readings, codes_trace = [], []
    recorder = cocotb.start_soon(record_strength(dut, readings))
    tracer = cocotb.start_soon(record_codes(dut, codes_trace)) if trace else None
    await a.write("control", 1)
    if glitch is not None:
        await glitch(dut, a)
    finished = await a.wait_for("done", CAL_LIMIT)
    status = await a.status()
    found = await codes_of(a)
    found["drv_z"] = await a.read("drv_z")
    found["delay"] = await a.read("delay")
    for name in ("strength", "shape", "residual"):
        value = await a.read(name)
        found[name] = value - (1 << 16) if value >> 15 else value
    found["strength_steps"] = int(dut.end_a.sequencer.strength_steps.value)
    found["crossings"] = int(dut.end_a.sequencer.crossings.value)
    if hasattr(a, "delay_before_reset"):
        found["delay_before_reset"] = a.delay_before_reset
    recorder.cancel()
    found["readings"] = readings
    if tracer is not None:
        tracer.cancel()
        found["trace"] = codes_trace
    stop([a])
    return finished, status, found


def buffer_reset_in_shape(rotation_after):
    """Stops ck200_rx for 20 cycles during the shape step and restarts it with the own echo at
    another rotation, as a deserialiser restart would."""
    async def glitch(dut, end):
        for _ in range(CAL_LIMIT // 64):
            await Timer(64 * WORD_PS, unit="ps")
            state = dut.end_a.sequencer.state.value
            if state.is_resolvable and int(state) == SHAPE_STATE:
                break
        await Timer(300 * WORD_PS, unit="ps")

        def restarted(lane_end):
            lane_end.model.own_latency = 8 + rotation_after
            lane_end.on_restart = None

        end.on_restart = restarted
        end.delay_before_reset = await end.read("delay")
        dut.forward_a.value = 0
        await Timer(20 * PERIOD_PS, unit="ps")
        dut.forward_a.value = 1
    return glitch


async def case_calibrate(dut, corners, case, checks):
    figures = figures_of(corners, case)
    params = corner_params(figures)
    glitch = (buffer_reset_in_shape(case["rotation_after"]) if "rotation_after" in case else None)
    finished, status, found = await calibrate_end(
        dut, params, phase=case.get("phase", 0.25), seed=case.get("seed", 1),
        rotation=case.get("rotation", 0), far=0.0 if case.get("far") == "low" else 0.5,
        forward=case.get("forward", True), neighbours=case.get("neighbours", []),
        glitch=glitch, noise=case.get("noise", 1.5e-3))
    checks.add("done", finished, f"within {CAL_LIMIT} word clocks")
    if case.get("zero_kept", False):
        # each strength run read c1 - c0 exactly zero, TRIM ends on the second run's zero, and
        # the shape loop ended at a branch end, so the residual is judged in the runs' steps
        zeros = [[t for stage, t, d in found["readings"] if stage == run and d == 0]
                 for run in (0, 1)]
        runs = [[(t, d) for stage, t, d in found["readings"] if stage == run] for run in (0, 1)]
        checks.add("a zero read in each strength run", all(zeros), f"readings {runs}")
        checks.add("the zero's code kept", found["trim"] in zeros[1],
                   f"trim {found['trim']}, zeros at {zeros}")
        checks.add("shape loop at a branch end", found["shp"] % BRANCHES in (0, BRANCHES - 1),
                   f"shp {found['shp']}")
    if "node_level" in case:
        checks.add("shp[2] as the case says", found["shp"] >> 2 == case["node_level"],
                   f"shp {found['shp']} at trim {found['trim']}, drv_z {found['drv_z']}")

    # a case past or within the echo budget must be so in the model at the codes reached
    if "budget" in case:
        rejection = rejection_db(params, found["trim"], found["shp"], case.get("phase", 0.25))
        detail = (f"{rejection:.2f} dB in the model at trim {found['trim']}, shp {found['shp']},"
                  f" budget {ECHO_BUDGET_DB} dB, residual {found['residual'] / 16:.2f} codes")
        if case["budget"] == "over":
            checks.add("past the echo budget", rejection < ECHO_BUDGET_DB, detail)
        else:
            checks.add("within the echo budget", rejection >= ECHO_BUDGET_DB, detail)

    if case.get("expect", "match") == "match":
        checks.add("no echo_timeout", status["echo_timeout"] == 0)
        checks.add("no offset_timeout", status["offset_timeout"] == 0)
        check_codes(checks, "", params, found, figures)
        if "rotation_after" in case:
            moved = (found["delay"] - found.get("delay_before_reset", 0)) % 8
            checks.add("edges learnt again", moved == (case["rotation_after"] - case["rotation"]) % 8,
                       f"own delay {found.get('delay_before_reset')} before the restart, "
                       f"{found['delay']} after")
    else:
        checks.add("echo_timeout", status["echo_timeout"] == 1, f"codes {found}")
        offsets = case.get("offsets")
        if offsets == "trimmed":
            checks.add("no offset_timeout", status["offset_timeout"] == 0)
            check_offsets(checks, "", params, found)
        elif offsets == "held":
            checks.add("offset_timeout", status["offset_timeout"] == 1)
            checks.add("offset codes held", found["os_e"] == found["os_o"] == 16,
                       f"os_e {found['os_e']}, os_o {found['os_o']}")
    return found


# CALIBRATION ON BLOCK-RUN PARAMETERS
def lane_worst_phase(params):
    """The lane's calibration phase (j / 16 UI) where the model's own search leaves the lowest
    echo rejection."""
    rejection = []
    for j in range(LANE_PHASES):
        codes = codes_by_search(params, j / LANE_PHASES)
        rejection.append(rejection_db(params, codes["trim"], codes["shp"], j / LANE_PHASES))
    return int(np.argmin(rejection)) / LANE_PHASES


async def case_block_params(dut, corners, case, checks):
    params = load_params(Path(os.environ["LOGIC_CASES"]).parent / case["params"])
    worst = lane_worst_phase(params)
    found = {}
    for shift in case["phase_shifts"]:
        phase = (worst + shift) % 1.0
        label = f"phase {phase:.4g}" + (" (worst)" if shift == 0 else "")
        finished, status, codes = await calibrate_end(dut, params, phase=phase, seed=case.get("seed", 1),
                                                      trace=True)
        rejection = rejection_db(params, codes["trim"], codes["shp"], phase)
        checks.add(f"{label}: done", finished, f"within {CAL_LIMIT} word clocks")
        over = rejection < ECHO_BUDGET_DB
        checks.add(f"{label}: " + ("echo_timeout" if over else "no echo_timeout"),
                   status["echo_timeout"] == int(over),
                   f"flag {status['echo_timeout']} at trim {codes['trim']}, shp {codes['shp']},"
                   f" residual {codes['residual'] / 16:.2f} codes, {rejection:.2f} dB in the model")
        checks.add(f"{label}: echo rejection", rejection >= ECHO_BUDGET_DB,
                   f"{rejection:.2f} dB in the model at trim {codes['trim']}, shp {codes['shp']},"
                   f" budget {ECHO_BUDGET_DB} dB")
        check_trim(checks, f"{label}: ", params, codes)
        check_level(checks, f"{label}: ", params, codes)
        if case.get("shape_as_search", False):
            search = codes_by_search(params, phase)
            checks.add(f"{label}: branch index as the model's search",
                       codes["shp"] % BRANCHES == search["shp"] % BRANCHES,
                       f"shp {codes['shp']}, the search's {search['shp']} at trim {search['trim']}")
        checks.add(f"{label}: no offset_timeout", status["offset_timeout"] == 0)
        check_offsets(checks, f"{label}: ", params, codes)
        codes.update({"rejection_db": round(rejection, 2), "echo_timeout": status["echo_timeout"],
                      "offset_timeout": status["offset_timeout"]})
        found[f"{phase:.4g}"] = codes
    return found


# SEEDS
async def case_seeds(dut, corners, case, checks):
    params = corner_params(figures_of(corners, case))
    a, b = two_ends(dut, params, params)
    await start(dut, [a, b], run_b=True)

    found = {}
    for end in (a, b):
        found[end.name] = await end.read("seed")
        checks.add(f"{end.name}: seed from its strap after reset", found[end.name] == SEEDS[end.name],
                   f"seed 0x{found[end.name]:02X}, strap 0x{SEEDS[end.name]:02X}")
    checks.add("the two lanes' seeds differ", found["a"] != found["b"])

    # Each end's calibration pattern where its edge search starts. Every seed runs the same
    # PRBS7 from another point, so a pattern is told by where it starts, not by its bytes.
    def pattern_bytes(seed, count=48):
        source = PatternSource(seed)
        return [sum(int(v) << i for i, v in enumerate(source.next_byte())) for _ in range(count)]

    for active, other in ((a, b), (b, a)):
        learning = []

        def record(end):
            if end.mode == 0 and not end.codes.rep_en:
                learning.append(sum(int(v) << i for i, v in enumerate(end.levels)))
        active.watch = record
        await other.write("control", 0b11)
        await active.write("control", 0b01)
        for _ in range(CAL_LIMIT // 64):
            await Timer(64 * WORD_PS, unit="ps")
            if len(learning) >= 128:
                break
        active.watch = None
        for end in (a, b):
            await end.write("control", 0b100)
        own = pattern_bytes(SEEDS[active.name])
        theirs = pattern_bytes(SEEDS[other.name])
        beginning = learning[:len(own) + 8]
        checks.add(f"{active.name}: pattern from its own seed", contains(beginning, own),
                   f"{len(learning)} bytes sent with the replica off")
        checks.add(f"{active.name}: not the other lane's pattern", not contains(beginning, theirs))

    # a host's seed holds until reset, which brings the strap back
    await a.write("seed", 0x33)
    written = await a.read("seed")
    dut.reset_a.value = 1
    await Timer(20 * WORD_PS, unit="ps")
    dut.reset_a.value = 0
    await Timer(40 * WORD_PS, unit="ps")
    after = await a.read("seed")
    checks.add("a: host seed taken, strap back after reset", written == 0x33 and after == SEEDS["a"],
               f"0x{written:02X} after the write, 0x{after:02X} after reset")
    stop([a, b])
    return found


# TWO ENDS
async def host_words(end, words):
    """Drives the host's transmit handshake and returns the words received meanwhile."""
    dut = end.dut
    tx_data = getattr(dut, f"tx_data_{end.name}")
    tx_valid = getattr(dut, f"tx_valid_{end.name}")
    tx_ready = getattr(dut, f"tx_ready_{end.name}")
    rx_data = getattr(dut, f"rx_data_{end.name}")
    rx_valid = getattr(dut, f"rx_valid_{end.name}")
    queue = list(words)
    received = []
    for _ in range(6 * len(words) + 200):
        await FallingEdge(end.ckw)
        if int(rx_valid.value):
            received.append(int(rx_data.value))
        if queue and int(tx_ready.value):
            tx_data.value = queue.pop(0)
            tx_valid.value = 1
        else:
            tx_valid.value = 0
    return received


def contains(stream, words):
    n = len(words)
    return any(stream[i:i + n] == words for i in range(len(stream) - n + 1))


async def case_two_ends(dut, corners, case, checks):
    params_a = corner_params(figures_of(corners, case))
    figures_b = figures_of(corners, case, "figures_b")
    params_b = corner_params(figures_b)
    a, b = two_ends(dut, params_a, params_b)
    dut.tx_delay_b.value = 1250
    dut.rx_delay_a.value = 3125
    dut.rx_delay_b.value = 625
    await start(dut, [a, b], run_b=True)

    # each role's turn with the other end parked mid throughout
    for active, other, params, figures in ((a, b, params_a, figures_of(corners, case)),
                                            (b, a, params_b, figures_b)):
        moves = []
        other.watch = lambda end: moves.append(end.mode) if end.mode != 2 else None
        await other.write("control", 0b11)
        await Timer(4 * WORD_PS, unit="ps")
        moves.clear()
        await active.write("control", 0b01)
        finished = await active.wait_for("done", CAL_LIMIT)
        other.watch = None
        status = await active.status()
        checks.add(f"{active.name}: done", finished)
        checks.add(f"{active.name}: no flag",
                   status["echo_timeout"] == 0 and status["offset_timeout"] == 0)
        checks.add(f"{other.name}: parked mid through the turn", not moves,
                   f"{len(moves)} cycles in another driver mode")
        check_codes(checks, f"{active.name}: ", params, await codes_of(active), figures)

    # data both ways: marker, PRBS7 lock, no errors
    for end in (a, b):
        await end.write("control", 0b100)
        await end.mode_word()
    for end in (a, b):
        locked = await end.wait_for("prbs_locked", LOCK_LIMIT)
        checks.add(f"{end.name}: aligned and locked", locked)
    for end in (a, b):
        await end.write("control", 0b1000)
    await Timer(300 * WORD_PS, unit="ps")
    for end in (a, b):
        status = await end.status()
        errors = await end.read("errors")
        checks.add(f"{end.name}: PRBS7 error-free", errors == 0 and status["prbs_lost"] == 0,
                   f"{errors} errors over 300 words")
        checks.add(f"{end.name}: no buffer flag", status["buffer_flag"] == 0)

    # host words both ways, full speed then half speed
    for half in (False, True):
        for end in (a, b):
            await end.mode_word(half=half, host=True)
        locked = [await end.wait_for("aligned", LOCK_LIMIT) for end in (a, b)]
        words_a = [(0x1000 * (1 + half) + 37 * k) & 0xFFFF | 1 for k in range(48)]
        words_b = [(0x5000 * (1 + half) + 91 * k) & 0xFFFF | 1 for k in range(48)]
        got = await cocotb.triggers.gather(host_words(a, words_a), host_words(b, words_b))
        rate = "half" if half else "full"
        checks.add(f"host words a to b, {rate} speed", all(locked) and contains(got[1], words_a))
        checks.add(f"host words b to a, {rate} speed", all(locked) and contains(got[0], words_b))
    stop([a, b])


# DATA PATH
async def link_up(a, half, limit=LOCK_LIMIT):
    """Both ends leave park together, so the partner's marker burst starts with ours."""
    await a.mode_word(half=half)
    a.far.restart(half)
    return await a.wait_for("prbs_locked", limit)


async def case_data(dut, corners, case, checks):
    figures = figures_of(corners, case)
    params = corner_params(figures)
    half = case.get("half", False)
    for phase_step in case["rx_phases"]:
        a = End(dut, "a")
        a.attach(params, phase=0.25, seed=20 + phase_step, far_latency=32 + 5 * phase_step % 16)
        a.far = DataSource(half=half)
        dut.forward_a.value = 1
        dut.rx_delay_a.value = 625 * phase_step
        await start(dut, [a])
        await set_codes(a, params, figures)
        label = f"rx phase {phase_step}/8"
        if not checks.add(f"{label}: locked", await link_up(a, half)):
            stop([a])
            continue
        await a.write("control", 0b1000)
        injected = 0
        if case.get("errors"):
            first = a.rx_index + 40
            for k in range(case["errors"]):
                a.flips[first + 24 * k] = 1 << (k % 8)
            injected = case["errors"]
        if case.get("slip_ps"):
            await Timer(20 * WORD_PS, unit="ps")
            dut.rx_delay_a.value = 625 * phase_step + case["slip_ps"]
        source_words = case["words"] * (2 if half else 1)
        await Timer((source_words + 8) * WORD_PS, unit="ps")
        status = await a.status()
        errors = await a.read("errors")
        if case.get("slip_ps"):
            checks.add(f"{label}: flag after the slip", status["buffer_flag"] == 1)
            checks.add(f"{label}: errors after the slip", errors > 0, f"{errors} counted")
            stop([a])
            continue
        checks.add(f"{label}: errors", errors == injected,
                   f"{errors} counted, {injected} injected, {case['words']} words")
        checks.add(f"{label}: no buffer flag", status["buffer_flag"] == 0)
        checks.add(f"{label}: stayed aligned", status["aligned"] == 1 and status["prbs_lost"] == 0)
        stop([a])


async def set_codes(end, params, figures):
    branch = int(round(min(max(figures["match_shp"], 0), BRANCHES - 1)))
    trim = best_trim(params, branch)[0]
    await end.write("trim", trim)
    await end.write("shp", 4 * node_level(trim, drv_z_of(params)) + branch)
    await end.write("os_e", ideal_os(params, "e"))
    await end.write("os_o", ideal_os(params, "o"))


async def case_wake(dut, corners, case, checks):
    figures = figures_of(corners, case)
    params = corner_params(figures)
    half = case.get("half", False)
    rotations = case.get("rotations", [0])
    late = case.get("clock_late", [0] * (len(rotations) - 1))
    wakes = max(len(late), len(rotations) - 1)
    rotations = rotations + [rotations[-1]] * (wakes + 1 - len(rotations))
    a = End(dut, "a")
    a.attach(params, phase=0.4, seed=31, far_latency=32 + rotations[0])
    a.far = DataSource(half=half)
    dut.forward_a.value = 1
    dut.rx_delay_a.value = 2500
    await start(dut, [a])
    await set_codes(a, params, figures)
    checks.add("first lock", await link_up(a, half))
    held = await codes_of(a)

    for k in range(wakes):
        label = f"wake {k + 1} (rotation {rotations[k]} -> {rotations[k + 1]}, clock {late[k] if k < len(late) else 0} late)"
        await a.mode_word(half=half, idle=True)
        a.far = Still(0.0)
        dut.forward_a.value = 0
        await Timer(case["idle_words"] * WORD_PS, unit="ps")
        analog = int(dut.analog_a.value)
        idle_state = {"mode": (analog >> 8) & 3, "fe_en": analog >> 29 & 1,
                      "ck_en": int(dut.ck_en_a.value)}
        checks.add(f"{label}: idle parks low with receiver off",
                   idle_state == {"mode": 1, "fe_en": 0, "ck_en": 0}, str(idle_state))

        # the partner left idle with this end, so its marker follows its own wait
        def restarted(end, rotation=rotations[k + 1]):
            end.model.far_latency = 32 + rotation
            end.far = DataSource(half=half, state=0x11 + k, lead=WAKE_WORDS)
            end.on_restart = None

        a.on_restart = restarted
        await a.mode_word(half=half)
        await Timer((late[k] if k < len(late) else 0) * PERIOD_PS + 1, unit="ps")
        dut.forward_a.value = 1
        locked = await a.wait_for("prbs_locked", LOCK_LIMIT)
        if not checks.add(f"{label}: locked", locked):
            continue
        await a.write("control", 0b1000)
        await Timer(100 * WORD_PS * (2 if half else 1), unit="ps")
        status = await a.status()
        errors = await a.read("errors")
        checks.add(f"{label}: error-free", errors == 0 and status["prbs_lost"] == 0,
                   f"{errors} errors over 100 words")
        checks.add(f"{label}: no buffer flag", status["buffer_flag"] == 0)
        codes = await codes_of(a)
        checks.add(f"{label}: codes held", codes == held, f"{codes} after, {held} before")
    stop([a])


# WAKE OF TWO ENDS
WAKE_ROW = 64              # word clocks from idle exit to the first error-free word


async def take_turns(checks, ends):
    """Each end's calibration turn at full rate with the other parked mid, then both leave."""
    for active, other in (ends, ends[::-1]):
        await other.write("control", 0b11)
        await active.write("control", 0b01)
        finished = await active.wait_for("done", CAL_LIMIT)
        status = await active.status()
        checks.add(f"{active.name}: turn done without a flag", finished and status["echo_timeout"] == 0
                   and status["offset_timeout"] == 0, str(status))
    for end in ends:
        await end.write("control", 0b100)


async def case_wake_ends(dut, corners, case, checks):
    import wake
    params = corner_params(figures_of(corners, case))
    held = None
    if case.get("train", "held") == "held":
        branch = int(round(min(max(case.get("figures", {}).get("match_shp", corners[case["corner"]]["match_shp"]), 0),
                               BRANCHES - 1)))
        trim = best_trim(params, branch)[0]
        held = {"trim": trim, "shp": 4 * node_level(trim, drv_z_of(params)) + branch,
                "os_e": ideal_os(params, "e"), "os_o": ideal_os(params, "o")}
    a, b = await wake.setup_two_ends(dut, params, params, held, held)
    ends = [a, b]
    if held is None:
        await take_turns(checks, ends)
    settling = [wake.Settling(dut, end, 1e3 * case["fe_settle_ns"], 1e3 * case["ck_settle_ns"], seed)
                for end, seed in zip(ends, (41, 42))]
    for end, s in zip(ends, settling):
        end.tasks += [cocotb.start_soon(s.clock()), cocotb.start_soon(s.stopped())]
    watches = wake.start_watches(dut, ends)
    if not checks.add("linked at full rate", await wake.link(ends)):
        stop(ends)
        return None
    before = [await codes_of(end) for end in ends]
    half = case.get("half", False)
    found = {}

    if case.get("partner", "wakes") == "stays":
        # only end A goes idle; B stays in data and sends no marker
        await a.mode_word(idle=True)
        await Timer(wake.IDLE_WORDS * WORD_PS, unit="ps")
        watches[0].reset()
        await a.mode_word(half=half)
        waking = (await a.status())["waking"]
        aligned = []
        for _ in range(case["watch_words"] // 64):
            await Timer(64 * WORD_PS, unit="ps")
            aligned.append((await a.status())["aligned"])
        status = await a.status()
        checks.add("a: waking during the wait", waking == 1)
        checks.add("a: aligned stays low", not any(aligned), f"aligned {aligned}")
        checks.add("a: no word after the wake", not watches[0].received,
                   f"{len(watches[0].received)} words over {case['watch_words']} word clocks")
        checks.add("a: PRBS7 checker not locked", status["prbs_locked"] == 0 and status["waking"] == 0,
                   str(status))
        stop(ends)
        return {"aligned": aligned}

    lengths = wake.idle_lengths()[:case.get("spacings", 1)]
    for skew in case.get("skews", [0]):
        for idle_words, extra in lengths:
            for s in settling:
                s.extra = extra
            label = f"idle {idle_words} words +{extra} ck200, skew {skew}"
            counts = await wake.wake_once(ends, watches, idle_words, half, skew)
            for end, count in zip(ends, counts):
                ok = not isinstance(count, str) and count <= WAKE_ROW
                checks.add(f"{label}: {end.name} error-free within {WAKE_ROW} word clocks", ok,
                           f"{count}")
            found[label] = counts
    for end in ends:
        status = await end.status()
        checks.add(f"{end.name}: no buffer flag, waking done", status["buffer_flag"] == 0
                   and status["waking"] == 0, str(status))
    after = [await codes_of(end) for end in ends]
    checks.add("codes held over every wake", after == before, f"{before} before, {after} after")
    stop(ends)
    return found


# RESET TEST
OUTPUTS = ["reg_rdata", "tx_ready", "rx_data", "rx_valid", "txd", "mode1", "mode0", "drv_z",
           "rep_en", "trim", "shp", "os_e", "os_o", "fe_en", "ck_en", "dly", "ser_en"]


def unknown_bits(dut):
    count = 0
    for name in OUTPUTS:
        text = str(getattr(dut, f"{name}_a").value).lower()
        count += sum(text.count(ch) for ch in "xzuw-")
    return count


@cocotb.test()
async def reset_unknowns(dut):
    """Counts output bits of end A still X or Z after reset, with every input known."""
    dut.run_b.value = 0
    dut.forward_a.value = 1
    dut.reset_a.value = 1
    before = unknown_bits(dut)
    await Timer(20 * WORD_PS, unit="ps")
    dut.reset_a.value = 0
    await Timer(40 * WORD_PS, unit="ps")
    unknown = 0
    for address in range(16):
        dut.reg_addr_a.value = address
        await Timer(WORD_PS, unit="ps")
        unknown += unknown_bits(dut)

    # again with the partner's clock stopped
    dut.forward_a.value = 0
    dut.reset_a.value = 1
    await Timer(20 * WORD_PS, unit="ps")
    dut.reset_a.value = 0
    await Timer(40 * WORD_PS, unit="ps")
    unknown += unknown_bits(dut)
    dut.forward_a.value = 1
    write_results({"reset_unknown_bits": unknown, "reset_unknown_bits_before": before})


KINDS = {"calibrate": case_calibrate, "block_params": case_block_params, "two_ends": case_two_ends,
         "data": case_data, "wake": case_wake, "seeds": case_seeds, "wake_ends": case_wake_ends}


def write_results(update):
    path = Path(os.environ["LOGIC_RESULTS"])
    data = json.loads(path.read_text()) if path.exists() else {"cases": {}}
    data["cases"].update(update.get("cases", {}))
    for key, value in update.items():
        if key != "cases":
            data[key] = value
    path.write_text(json.dumps(data, indent=1) + "\n")


@cocotb.test()
async def logic_cases(dut):
    corners, cases = load_cases()
    for case in cases:
        checks = Checks()
        began = time.process_time()
        try:
            result = await KINDS[case["kind"]](dut, corners, case, checks)
        except Exception as error:   # a crash is a failed check of its case, never a skip
            checks.add("ran", False, f"{type(error).__name__}: {error}")
            result = None
        dut._log.info("%s: %s", case["name"],
                      "; ".join(f"{n} {'ok' if ok else 'FAILED'} {d}" for n, ok, d in checks.items))
        write_results({"cases": {case["name"]: {
            "checks": checks.items, "cpu_s": round(time.process_time() - began, 2),
            "found": result if isinstance(result, dict) else None}}})
