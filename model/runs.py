"""Block runs at one corner, and the LaneParams made from them.

The decks in model/decks/ run through kusk.spice.Sim with the corner's header and the cells'
netlist in front of them. At most two ngspice processes run at once; a run starts as soon as
the runs whose results it needs have finished.
"""

import os
import time

import numpy as np

from kusk.spice import ROOT, SimError, read_wrdata

from .params import DLY_CODES, OS_CODES, SHP_CODES, STEPS, TRIM_CODES, UI, LaneParams

DECKS = ROOT / "model" / "decks"
RECORD_UI = 10          # pulse record before the lumped tail
T0 = 0.25e-9            # first step of a pulse run: the circuit rests at its operating point until then
GAP = 6.75e-9           # steps of a pulse run this far apart (the record and a margin)
EDGE = 60e-12           # bench sources' 0-100 % edge
CLOCK_START = 5e-9      # the clock run's first code change, after the receiver's bias has settled
CLOCK_WINDOW = 7.5e-9   # the clock run's first and longest window: the read edge and its way through the line
CLOCK_CODES = 17        # windows of the clock run: codes 0, 8, ..., 120 and 127
CLOCK_LINE = ("v(xdut.n4)", "v(xdut.n8)", "v(xdut.n12)", "v(xdut.n16)")   # hops of the first window
HOP_LIMIT = 0.75        # periods: a hop must be well short of one to be followed without doubt
SHP_START = 4           # shaping code of every run that holds one
PARALLEL = 2
SHP_RUNS = ((0, 1, 4), (4, 1, 4))    # (first code, step, count) for each run of own.sp: node level 0, then 1
DC_AGREE = 0.2e-3       # V: the static steps of two own runs at different shp codes must agree
THRESHOLD_CODES = (16, 17, 18, 20, 24, 0, 15)
NEXT_ENDS = ("nb1", "nb3", "fb1", "fb3")
WAKE_ENABLE = {"fe": 1e-9, "ck": 2e-9}     # fe_en's and ck_en's rise in the wake runs
WAKE_STOP = {"fe": 60e-9, "ck": 26e-9}
WAKE_DPAD = 0.1         # V added at the pad in the fe_wake run, for a clear final output
SETTLE_FRACTION = 0.02  # settled: within this share of the move from the disabled output
CLOCK_TOLERANCE = 5e-12     # settled clock: every later edge within this of the final phase
CLOCK_AFTER = 8             # settled clock edges that must follow in the record
CLOCK_PERIOD = 2 * UI


class Job:
    def __init__(self, name, deck, after=(), params=None):
        self.name, self.deck, self.after = name, deck, tuple(after)
        self.params = params or (lambda done: {})


def body(deck, params):
    """The deck's text with its .param lines in front."""
    head = "".join(f".param {k}={v:.9g}\n" for k, v in params.items())
    return head + (DECKS / f"{deck}.sp").read_text()


def run_jobs(sim, jobs, parallel=PARALLEL):
    """Runs the jobs, each once every job it names in `after` is done; returns their printed
    values by name. A failed run stops the others and raises SimError."""
    waiting, running, done = list(jobs), {}, {}
    try:
        while waiting or running:
            for job in [j for j in waiting if all(a in done for a in j.after)]:
                if len(running) >= parallel:
                    break
                waiting.remove(job)
                running[job.name] = sim.start(job.name, body(job.deck, job.params(done)))
            if not running:
                raise SimError(f"runs {', '.join(j.name for j in waiting)} wait for runs that never ran")
            finished = [name for name, proc in running.items() if _reaped(proc)]
            for name in finished:
                proc = running.pop(name)
                done[name] = sim.finish(proc)
                done[name]["cpu_s"] = proc.kusk_cpu
            if not finished:
                time.sleep(0.1)
    finally:
        for proc in running.values():
            proc.kill()
            proc.wait()
            proc.kusk_log.close()
    return done


def _reaped(proc):
    """True once the run has ended; its CPU seconds go to proc.kusk_cpu."""
    pid, status, usage = os.wait4(proc.pid, os.WNOHANG)
    if pid == 0:
        return False
    proc.returncode = os.waitstatus_to_exitcode(status)
    proc.kusk_cpu = usage.ru_utime + usage.ru_stime
    return True


def need(values, name):
    if name not in values or not np.isfinite(values[name]):
        raise SimError(f"a block run printed no {name}")
    return values[name]


# ---- waveforms to pulses -------------------------------------------------------

def step_at(t, v, t_event, record_ui=RECORD_UI):
    """Step response from a source edge starting at t_event: v at ages 0 .. record_ui UI after
    the edge's midpoint, less v just before the edge, sampled STEPS a UI."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    start, stop = t_event + EDGE / 2, t_event + EDGE / 2 + record_ui * UI
    if t_event - 20e-12 < t[0] or stop > t[-1]:
        raise SimError(f"the run does not cover {record_ui} UI after the step at {t_event:.4g} s")
    ages = start + np.arange(record_ui * STEPS) * UI / STEPS
    return np.interp(ages, t, v) - np.interp(t_event - 20e-12, t, v)


def pulse_from_step(step, final):
    """One-UI difference of a step response whose last UI is lumped: the step is taken to reach
    its final (DC) value at the record's end, so the pulse's last UI holds the rest of the tail
    and the cursors of a static source add up to the DC step exactly."""
    step = np.asarray(step, dtype=float)
    if len(step) % STEPS or not np.all(np.isfinite(step)) or not np.isfinite(final):
        raise SimError("a step response of whole UIs and a finite final value is needed")
    full = np.concatenate([step, np.full(STEPS, float(final))])
    return full - np.concatenate([np.zeros(STEPS), full[:-STEPS]])


def rise_fall_pulse(t, v, t_rise, t_fall, final):
    """Pulse of a source that rises at t_rise and falls at t_fall, the two steps averaged."""
    step = 0.5 * (step_at(t, v, t_rise) - step_at(t, v, t_fall))
    return pulse_from_step(step, final)


# ---- clock edges -------------------------------------------------------------

def crossings(t, v, level, rising=True):
    above = np.asarray(v) > level
    idx = np.flatnonzero(above[1:] != above[:-1])
    idx = idx[above[idx + 1]] if rising else idx[~above[idx + 1]]
    return t[idx] + (level - v[idx]) / (v[idx + 1] - v[idx]) * (t[idx + 1] - t[idx])


def clock_table(t, source, pad, ck, ckb, line, vdd, windows=None, settle=1.4e-9):
    """Delay and duty error per measured code, and the clock's flight from its source to the pad.

    `windows` holds the start of each window and the end of the last (the clock run prints them;
    by default windows of CLOCK_WINDOW from CLOCK_START). In window w the first pad edge at least
    `settle` after the code change is read. The receiver
    swallows edges while its AC coupling settles, so pad and ck_rx edges can't be paired by
    count. In the first window the edge is followed through the line instead: `line` holds the
    waveforms of line nodes in order (each rising with the pad), and every hop is taken to the
    first rising edge after the last, each shorter than HOP_LIMIT periods. After the first window
    each read edge is followed from the last code's delay: its ck_rx edge is the first one after
    the pad edge plus that delay less 0.4 periods. The first ck_rx_b edge half a UI after the
    ck_rx edge gives the duty error. The flight is taken from the steady pad edges of the first
    window, each after the source edge just before it. Returns (codes, delays, duty errors,
    flight)."""
    period = 2 * UI
    if windows is None:
        windows = CLOCK_START + CLOCK_WINDOW * np.arange(CLOCK_CODES + 1)
    windows = np.asarray(windows, dtype=float)
    if windows.shape != (CLOCK_CODES + 1,) or not np.all(np.isfinite(windows)) or np.any(np.diff(windows) < 2 * period):
        raise SimError(f"the clock run needs {CLOCK_CODES} windows of two periods or more")
    start = windows[0]
    if t[-1] < windows[-1] - 0.1e-9:
        raise SimError("the clock run ends before its last window")
    mid_pad = 0.5 * (np.percentile(pad, 5) + np.percentile(pad, 95))
    src = crossings(t, source, vdd / 2)
    rise = crossings(t, pad, mid_pad)
    out, outb = crossings(t, ck, vdd / 2), crossings(t, ckb, vdd / 2)
    nodes = [crossings(t, v, vdd / 2) for v in line]
    if min(len(src), len(rise), len(out), len(outb)) < 4:
        raise SimError("the clock run shows too few clock edges")
    steady = rise[(rise > start + settle) & (rise < windows[1])]
    if steady.size == 0 or not np.any(src < steady[0]):
        raise SimError("no steady pad edge in the clock run's first window")
    flight = float(np.median([r - src[src < r][-1] for r in steady]))
    codes = [8 * w for w in range(16)] + [DLY_CODES - 1]
    delays, duty, last = [], [], None
    for w in range(len(codes)):
        begin, end = windows[w], windows[w + 1]
        k = int(np.flatnonzero(rise >= begin + settle)[0])
        if last is None:
            edge = rise[k]
            for hop in nodes + [out]:
                later = hop[hop > edge]
                if later.size == 0 or later[0] - edge > HOP_LIMIT * period:
                    raise SimError("the first window's edge can't be followed through the line "
                                   f"(a hop of more than {HOP_LIMIT} periods)")
                edge = later[0]
            j = int(np.flatnonzero(out == edge)[0])
        else:
            later = np.flatnonzero(out > rise[k] + last - 0.4 * period)
            if later.size == 0:
                raise SimError(f"no ck_rx edge follows the pad edge of window {w}")
            j = int(later[0])
        jb = np.flatnonzero(outb > out[j] + 0.5 * UI)
        if jb.size == 0:
            raise SimError(f"no ck_rx_b edge follows the pad edge of window {w}")
        delay = out[j] - rise[k]
        if outb[jb[0]] > end or not 0 < delay < 4 * period:
            raise SimError(f"the ck_rx edge of window {w} falls outside its window")
        if last is not None and abs(delay - last) > 0.4 * period:
            raise SimError(f"the delay jumps by {delay - last:.3g} s at window {w}: an edge was lost or added")
        delays.append(delay)
        duty.append(outb[jb[0]] - out[j] - UI)
        last = delay
    return np.array(codes), np.array(delays), np.array(duty), flight


def by_code(pulses):
    """The pulses of every shp code, in code order. The codes are no geometric series (shp2 is the
    node level, shp1 and shp0 the branch index), so every code must be measured."""
    missing = sorted(set(range(SHP_CODES)) - set(pulses))
    if missing:
        raise SimError(f"no own run measured shp codes {', '.join(map(str, missing))}")
    return np.array([np.asarray(pulses[code], dtype=float) for code in range(SHP_CODES)])


def delay_table(codes, values):
    """A value (delay or duty error) at every code, straight between the measured codes."""
    codes, values = np.asarray(codes, dtype=float), np.asarray(values, dtype=float)
    if codes.size < 2 or codes.shape != values.shape or not np.all(np.isfinite(values)):
        raise SimError("a clock table needs a finite value at two measured codes or more")
    if codes[0] != 0 or codes[-1] != DLY_CODES - 1 or np.any(np.diff(codes) <= 0):
        raise SimError("the measured delay codes must rise from 0 to the last code")
    return np.interp(np.arange(DLY_CODES), codes, values)


# ---- settling after an enable ------------------------------------------------

def settle_time(t, v, t_event, final, fraction=SETTLE_FRACTION):
    """Time from t_event until v stays within `fraction` of its move (from v at t_event to
    `final`) of `final`. The record must go on inside the band for at least as long again, and
    2 ns at the least, so that a slow creep is not taken for the end."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2 or not np.all(np.isfinite(v)) or not np.isfinite(final):
        raise SimError("a settling time needs a finite waveform and final value")
    if not t[0] <= t_event < t[-1]:
        raise SimError(f"the record does not hold the enable at {t_event:.4g} s")
    move = final - np.interp(t_event, t, v)
    if abs(move) < 1e-6:
        raise SimError("the waveform does not move after the enable")
    outside = np.flatnonzero((np.abs(v - final) > fraction * abs(move)) & (t >= t_event))
    if outside.size == 0:
        return 0.0
    k = int(outside[-1])
    if k + 1 >= t.size:
        raise SimError("the waveform has not settled by the record's end")
    # where the last step into the band crosses its edge
    edge = final + np.sign(v[k] - final) * fraction * abs(move)
    cross = t[k] + (edge - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    settle = cross - t_event
    if t[-1] - cross < max(settle, 2e-9):
        raise SimError(f"the record ends {1e9 * (t[-1] - cross):.3g} ns after settling at "
                       f"{1e9 * settle:.3g} ns: too short to show it stays")
    return float(settle)


def clock_settle(t, ck, slow, t_event, period, level, tolerance=CLOCK_TOLERANCE, after=CLOCK_AFTER):
    """Time from t_event to the first rising edge of the divided clock `slow` that follows a
    settled ck: the first edge of ck from which every later rising edge lies within `tolerance`
    of the last edge's phase, one period after the one before. At least `after` settled ck
    edges must follow, so that the final phase is seen."""
    t = np.asarray(t, dtype=float)
    edges = crossings(t, np.asarray(ck, dtype=float), level)
    edges = edges[edges > t_event]
    if edges.size < after + 1:
        raise SimError(f"{edges.size} clock edges after the enable, {after + 1} at least are needed")
    age = edges - edges[-1]
    phase = age - np.round(age / period) * period
    gap = np.diff(edges)
    good = (np.abs(phase) <= tolerance) & np.concatenate([np.abs(gap - period) <= tolerance, [True]])
    bad = np.flatnonzero(~good)
    first = int(bad[-1]) + 1 if bad.size else 0
    if edges.size - first < after + 1:
        raise SimError(f"the clock has not settled {after} edges before the record's end")
    divided = crossings(t, np.asarray(slow, dtype=float), level)
    divided = divided[divided >= edges[first]]
    if divided.size == 0:
        raise SimError("the divided clock has no edge after the clock settled")
    return float(divided[0] - t_event)


# ---- thresholds ---------------------------------------------------------------

def threshold_table(measured):
    """All 32 thresholds from code 16 and each bit toggled from it (the DAC's bits superpose);
    returns (table, misfit at the check code 15)."""
    base = measured[16]
    weights = [measured[16 + (1 << b)] - base for b in range(4)] + [base - measured[0]]
    table = np.array([base + sum(((c >> b) & 1) * weights[b] for b in range(4))
                      + (((c >> 4) & 1) - 1) * weights[4] for c in range(OS_CODES)])
    misfit = abs(table[15] - measured[15])
    table[15] = measured[15]
    return table, misfit


# ---- the runs ---------------------------------------------------------------

def jobs(wake=True):
    def code(done):
        return {"drvz": need(done["drvz"], "drv_z_code"), "cpm": need(done["drvz"], "c_pad_metal")}

    def levels(done):
        return {"lpad": need(done["levels"], "level_pad_0"), "lrep": need(done["levels"], "level_rep_0"),
                "lref": need(done["levels"], "level_tx_ref_0"), "shp": SHP_START}

    def far(near, nnext):
        return lambda done: {**code(done), "near": near, "shp": SHP_START, "trim": 16, "t0": T0,
                             "tgap": GAP, "edge": EDGE, "nnext": nnext}

    def own(first, step, count):
        return lambda done: {**code(done), "trimref": match_trim(done), "t0": T0, "tgap": GAP, "edge": EDGE,
                             "first": first, "step": step, "count": count}

    out = [Job("drvz", "drvz"),
           Job("rep_gain", "rep_gain", params=lambda done: {"shp": SHP_START}),
           Job("levels", "levels", ["drvz"], lambda done: {**code(done), "shp": SHP_START}),
           Job("clock", "clock", params=lambda done: {"t0": CLOCK_START, "tw": CLOCK_WINDOW}),
           Job("thresholds", "thresholds", ["levels"], levels),
           Job("far_next_0", "far_next", ["drvz"], far(0, len(NEXT_ENDS))),
           Job("far_next_1", "far_next", ["drvz"], far(1, 0))]
    out += [Job(f"own_{run[0]}", "own", ["drvz", "rep_gain", "levels"], own(*run)) for run in SHP_RUNS]
    if not wake:
        return out
    out += [Job("fe_wake", "fe_wake", ["levels"],
                lambda done: {**levels(done), "dpad": WAKE_DPAD, "ten": WAKE_ENABLE["fe"],
                              "tend": WAKE_STOP["fe"]}),
            Job("ck_wake", "ck_wake", ["drvz"],
                lambda done: {"cpm": need(done["drvz"], "c_pad_metal"), "ten": WAKE_ENABLE["ck"],
                              "tend": WAKE_STOP["ck"]})]
    return out


def strength_table(done):
    """The replica's swing at every trim code over code 16's, from the rep_gain run."""
    swing = np.array([need(done["rep_gain"], f"rep_swing_t{k}") for k in range(TRIM_CODES)])
    if swing[16] == 0:
        raise SimError("the replica does not swing at trim 16")
    return swing / swing[16]


def match_trim(done):
    """The trim code whose replica swings as far as the pad, from the static levels at trim 16: the
    code that the strength search will end near. The own runs take the replica's share there,
    because the share's time constant follows the enabled legs and a share scaled from another
    code would lag or lead."""
    pad = need(done["levels"], "level_pad_1") - need(done["levels"], "level_pad_0")
    rep = need(done["levels"], "level_rep_1") - need(done["levels"], "level_rep_0")
    if rep == 0 or pad / rep <= 0:
        raise SimError("the replica's static swing at trim 16 has no share of the pad's")
    return int(np.argmin(np.abs(strength_table(done) - pad / rep)))


def wake_settling(sim, done):
    """fe_settle_ns and ck_settle_ns from the fe_wake and ck_wake runs."""
    figures = {}
    w = read_wrdata(sim.folder / "fe_wake.txt", ["v(vsp)", "v(vsn)"])
    vsp, vsn = w["v(vsp)"], w["v(vsn)"]
    figures["fe_settle_ns"] = 1e9 * max(
        settle_time(w["time"], vsp - vsn, WAKE_ENABLE["fe"], need(done["fe_wake"], "fe_final_vd")),
        settle_time(w["time"], 0.5 * (vsp + vsn), WAKE_ENABLE["fe"], need(done["fe_wake"], "fe_final_cm")))
    w = read_wrdata(sim.folder / "ck_wake.txt", ["v(fcks)", "v(ck_rx)", "v(ck200_rx)"])
    figures["ck_settle_ns"] = 1e9 * clock_settle(w["time"], w["v(ck_rx)"], w["v(ck200_rx)"], WAKE_ENABLE["ck"],
                                                 CLOCK_PERIOD, 0.5 * w["v(fcks)"].max())
    return figures


def params_from_runs(sim, done, corner, wake=True):
    """LaneParams and the block figures behind them from the finished runs, with the wake's
    settling times when wake is set."""
    figures = {"drv_z_code": need(done["drvz"], "drv_z_code"),
               "c_pad_metal_ff": 1e15 * need(done["drvz"], "c_pad_metal")}

    # replica strength over code 16's
    rep_gain = strength_table(done)
    trimref = match_trim(done)
    figures["own_trim_code"] = trimref

    # the eye's centre line: the slicer input with the far end at mid, between the near states
    level = {s: need(done["levels"], f"level_vin_{s}") for s in (0, 1)}
    centre = 0.5 * (level[0] + level[1])
    figures["fe_cm_near0_v"] = need(done["levels"], "level_cm_0")
    figures["fe_cm_near1_v"] = need(done["levels"], "level_cm_1")
    figures["centre_mv"] = 1e3 * centre

    # thresholds, from the eye's centre line
    measured = {c: need(done["thresholds"], f"threshold_c{c}") for c in THRESHOLD_CODES}
    table, misfit = threshold_table(measured)
    thresholds = table - centre
    figures["dac_misfit_mv"] = 1e3 * misfit

    # far end and neighbours
    far, fe_gain, tails, own_pad = {}, {}, {}, []
    next_pulses = []
    for near in (0, 1):
        values = done[f"far_next_{near}"]
        w = read_wrdata(sim.folder / f"far_next_{near}.txt", ["v(vsp)", "v(vsn)", "v(pad)", "v(rep)", "v(fpad)"])
        t, vin = w["time"], w["v(vsp)"] - w["v(vsn)"]
        first = T0 + (len(NEXT_ENDS) if near == 0 else 0) * GAP
        final = need(values, "far_dc_step")
        far[near] = rise_fall_pulse(t, vin, first, first + GAP, final)
        own_pad.append(rise_fall_pulse(t, w["v(fpad)"], first, first + GAP, need(values, "far_dc_own_pad_step")))
        fe_gain[near] = final / need(values, "far_dc_pad_step")
        tails[near] = final - 0.5 * (step_at(t, vin, first) - step_at(t, vin, first + GAP))[-1]
        if near == 0:
            # neighbours do not couple at DC, so each step's final value is zero
            next_pulses = [pulse_from_step(step_at(t, vin, T0 + k * GAP), 0.0) for k in range(len(NEXT_ENDS))]
    figures["next_state"] = 0
    far_pad = 0.5 * (own_pad[0] + own_pad[1])
    figures["far_pad_pulse_near_diff_mv"] = 1e3 * float(np.abs(own_pad[1] - own_pad[0]).max())
    for near in (0, 1):
        figures[f"far_tail_{near}_mv"] = 1e3 * tails[near]

    # own echo and the replica's share at every shp code; each run's static steps come from its
    # first code, and two runs at different codes must agree (shp switches capacitance only)
    off, share, dc = {}, {}, []
    for first, step, count in SHP_RUNS:
        values = done[f"own_{first}"]
        dc.append((need(values, "own_dc_step_off"), need(values, "own_dc_step_on")))
        for shp in range(first, first + step * count, step):
            w = read_wrdata(sim.folder / f"own_{shp}.txt", ["v(vspa)", "v(vsna)", "v(vspb)", "v(vsnb)", "v(padb)"])
            t = w["time"]
            a, b = w["v(vspa)"] - w["v(vsna)"], w["v(vspb)"] - w["v(vsnb)"]
            off[shp] = rise_fall_pulse(t, a, T0, T0 + GAP, dc[-1][0])
            on = rise_fall_pulse(t, b, T0, T0 + GAP, dc[-1][1])
            share[shp] = (off[shp] - on) / rep_gain[trimref]
            if shp == 0:
                mid = 0.5 * (w["v(padb)"].max() + w["v(padb)"].min())
                rises = crossings(t, w["v(padb)"], mid)
                figures["own_pad_delay_ps"] = 1e12 * (rises[0] - T0 - EDGE / 2)
    spread = np.ptp(np.array(dc), axis=0).max()
    if spread > DC_AGREE:
        raise SimError(f"the own runs' static steps differ by {1e3 * spread:.3g} mV between shp codes")
    off, share = by_code(off), by_code(share)
    # the replica's static residual at trim 16 seen two ways: levels' ops against own's ops
    residual_16 = off[SHP_START].sum() / STEPS - share[SHP_START].sum() / STEPS
    figures["centre_check_mv"] = 1e3 * (level[1] - level[0] - residual_16)

    # clock
    w = read_wrdata(sim.folder / "clock.txt", ["v(fcks)", "v(ckpad)", "v(ck_rx)", "v(ck_rx_b)", *CLOCK_LINE])
    supply = w["v(fcks)"].max()
    windows = [need(done["clock"], f"clock_window_{k}") for k in range(CLOCK_CODES + 1)]
    codes, delays, duty, flight = clock_table(w["time"], w["v(fcks)"], w["v(ckpad)"], w["v(ck_rx)"],
                                              w["v(ck_rx_b)"], [w[name] for name in CLOCK_LINE], supply, windows)
    figures["duty_error_spread_ps"] = 1e12 * float(np.ptp(duty))
    figures["delay_range_ps"] = 1e12 * float(delays[-1] - delays[0])

    # wake: the front-end's output (differential and common mode) and ck200_rx after the enables
    if wake:
        figures.update(wake_settling(sim, done))

    params = LaneParams(corner=corner, source="schematic", far_pulse=far, echo_off_pulse=off,
                        rep_pulse=share, rep_gain=rep_gain, next_pulse=next_pulses,
                        thresholds={"e": thresholds, "o": thresholds.copy()},
                        delay=delay_table(codes, delays), duty_error=delay_table(codes, duty),
                        fe_gain=fe_gain, figures=figures, clock_flight=float(flight), far_pad_pulse=far_pad)
    return params.check()


def block_runs(sim, corner, wake=True):
    """Every block run at this corner, the wake runs only with wake; returns (LaneParams, ngspice
    CPU seconds by run)."""
    done = run_jobs(sim, jobs(wake))
    return params_from_runs(sim, done, corner, wake), {name: values["cpu_s"] for name, values in done.items()}
