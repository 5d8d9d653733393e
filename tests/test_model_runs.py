"""The block runs' own readings (model.runs): steps to pulses, the delay table, thresholds."""

import shutil
import subprocess

import numpy as np
import pytest

from kusk.spice import SimError
from model import runs
from model.params import SHP_CODES, STEPS, UI

DT = 1e-12


def exponential_run(t_rise, t_fall, swing, tau, base=0.1, stop=30e-9):
    """A source that rises at t_rise and falls at t_fall (edges of runs.EDGE) seen through one
    pole of time constant tau, from `base`."""
    t = np.arange(0, stop, DT)
    def step(t0):
        age = t - t0 - runs.EDGE / 2
        return np.where(age > 0, 1 - np.exp(-np.clip(age, 0, None) / tau), 0.0)
    return t, base + swing * (step(t_rise) - step(t_fall))


def test_step_and_pulse_known_answer():
    t, v = exponential_run(1e-9, 20e-9, 0.4, UI / 2)
    step = runs.step_at(t, v, 1e-9)
    age = np.arange(runs.RECORD_UI * STEPS) / STEPS
    assert step == pytest.approx(0.4 * (1 - np.exp(-2 * age)), abs=2e-4)
    pulse = runs.pulse_from_step(step, 0.4)
    # one UI after the edge the pulse is the step less nothing, two UI after it e^-2 - e^-4 of 0.4
    assert pulse[STEPS] == pytest.approx(0.4 * (1 - np.exp(-2)), abs=3e-4)
    assert pulse[2 * STEPS] == pytest.approx(0.4 * (np.exp(-2) - np.exp(-4)), abs=3e-4)
    # a static source's cursors add up to the DC step
    assert pulse[STEPS // 2::STEPS].sum() == pytest.approx(0.4, abs=1e-9)


def test_lumped_tail_holds_the_unsettled_part():
    t, v = exponential_run(1e-9, 28e-9, 0.4, 10 * UI)     # still moving at the record's end
    pulse = runs.pulse_from_step(runs.step_at(t, v, 1e-9), 0.4)
    assert len(pulse) == (runs.RECORD_UI + 1) * STEPS
    # the last sample: the DC step less the step one UI before the record's end
    assert pulse[-1] == pytest.approx(0.4 * np.exp(-(runs.RECORD_UI - 1 / STEPS) / 10), abs=2e-4)
    for phase in (0, 17, STEPS - 1):
        assert pulse[phase::STEPS].sum() == pytest.approx(0.4, abs=1e-9)


def test_rise_and_fall_are_averaged():
    t, up = exponential_run(1e-9, 12e-9, 0.4, UI / 2)
    _, down = exponential_run(1e-9, 12e-9, 0.2, UI / 2)
    # rises by 0.4, falls by 0.2: the average is a step of 0.3, both of the same shape
    v = np.where(t < 11e-9, up, down + 0.2)
    pulse = runs.rise_fall_pulse(t, v, 1e-9, 12e-9, 0.3)
    assert pulse[STEPS] == pytest.approx(0.3 * (1 - np.exp(-2)), abs=3e-4)
    with pytest.raises(SimError):
        runs.rise_fall_pulse(t, v, 1e-9, 25e-9, 0.3)      # the run ends before the record


def test_pulse_refuses_garbled_steps():
    with pytest.raises(SimError):
        runs.pulse_from_step(np.zeros(STEPS + 3), 0.1)
    with pytest.raises(SimError):
        runs.pulse_from_step(np.r_[np.zeros(STEPS - 1), np.nan], 0.1)
    with pytest.raises(SimError):
        runs.pulse_from_step(np.zeros(STEPS), np.inf)


def clock_waveforms(delays, duty=None, flight=200e-12, stop=None, wake=0.0, parts=(0.2, 0.4, 0.6, 0.8),
                    windows=None):
    """Square clocks: the source, the pad (flight later), line nodes (at the given parts of each
    code's delay), ck_rx (the code's delay after each pad rising edge)
    and ck_rx_b (a UI and the code's duty error after ck_rx). The receiver gives no ck_rx edge
    before `wake`, as while its coupling settles. The codes change at the window starts."""
    period, vdd = 2 * UI, 1.2
    duty = np.full(17, 10e-12) if duty is None else np.broadcast_to(duty, (17,))
    if windows is None:
        windows = runs.CLOCK_START + runs.CLOCK_WINDOW * np.arange(18)
    stop = stop or windows[-1]
    t = np.arange(0, stop, 2e-12)
    def square(edges_up, edges_down):
        level = np.zeros_like(t)
        for up, down in zip(edges_up, edges_down):
            level[(t >= up) & (t < down)] = vdd
        return level
    ups = np.arange(0, stop, period) + 30e-12
    source = square(ups, ups + UI)
    pad = square(ups + flight, ups + flight + UI)
    code_of = lambda when: int(np.clip(np.searchsorted(windows, when, side="right") - 1, 0, 16))
    line = []
    for part in parts:
        hops = [up + part * delays[code_of(up)] for up in ups + flight]
        line.append(square(hops, np.array(hops) + UI))
    rx_up, rx_down = [], []
    for up in ups + flight:
        code = code_of(up)
        if up + delays[code] >= wake:
            rx_up.append(up + delays[code])
            rx_down.append(up + delays[code] + UI + duty[code])
    return t, source, pad, square(rx_up, rx_down), square(rx_down, rx_up[1:] + [stop]), line


def test_clock_table_known_delays():
    delays = 1.6e-9 + 80e-12 * np.arange(17)
    t, source, pad, ck, ckb, line = clock_waveforms(delays)
    codes, found, duty, flight = runs.clock_table(t, source, pad, ck, ckb, line, 1.2)
    assert list(codes) == [8 * w for w in range(16)] + [127]
    assert found == pytest.approx(delays, abs=3e-12)
    assert duty == pytest.approx(np.full(17, 10e-12), abs=3e-12)
    assert flight == pytest.approx(200e-12, abs=3e-12)
    table = runs.delay_table(codes, found)
    assert table[4] == pytest.approx(1.6e-9 + 40e-12, abs=3e-12)
    assert table[127] == pytest.approx(delays[-1], abs=3e-12)


def test_clock_table_follows_a_delay_past_a_period():
    # delays beyond two periods, each window's edge tracked from the last
    delays = 2.0e-9 + 110e-12 * np.arange(17)
    t, source, pad, ck, ckb, line = clock_waveforms(delays, duty=-7e-12)
    _, found, duty, _ = runs.clock_table(t, source, pad, ck, ckb, line, 1.2)
    assert found == pytest.approx(delays, abs=3e-12)
    assert duty == pytest.approx(np.full(17, -7e-12), abs=3e-12)


def test_clock_table_after_swallowed_edges():
    # the receiver wakes 4.4 ns late, so the n-th ck_rx edge is not the n-th pad edge's
    delays = 2.2e-9 + 83e-12 * np.arange(17)
    t, source, pad, ck, ckb, line = clock_waveforms(delays, wake=4.4e-9)
    _, found, _, _ = runs.clock_table(t, source, pad, ck, ckb, line, 1.2)
    assert found == pytest.approx(delays, abs=3e-12)


def test_clock_table_duty_per_code_in_both_orders():
    # a duty error that falls and one that rises with the code, each read at its own window
    for duty in (6e-12 - 0.6e-12 * np.arange(17), -4e-12 + 0.9e-12 * np.arange(17)):
        t, source, pad, ck, ckb, line = clock_waveforms(1.6e-9 + 80e-12 * np.arange(17), duty=duty)
        codes, _, found, _ = runs.clock_table(t, source, pad, ck, ckb, line, 1.2)
        assert found == pytest.approx(duty, abs=3e-12)
        table = runs.delay_table(codes, found)
        assert table[0] == pytest.approx(duty[0], abs=3e-12)
        assert table[12] == pytest.approx(0.5 * (duty[1] + duty[2]), abs=3e-12)


def test_clock_table_refuses_a_jump_or_a_short_run():
    delays = 1.6e-9 + 80e-12 * np.arange(17)
    delays[9] += 0.6e-9                        # half a period: an edge lost or added
    t, source, pad, ck, ckb, line = clock_waveforms(delays)
    with pytest.raises(SimError):
        runs.clock_table(t, source, pad, ck, ckb, line, 1.2)
    t, source, pad, ck, ckb, line = clock_waveforms(1.6e-9 + 80e-12 * np.arange(17), stop=30e-9)
    with pytest.raises(SimError):
        runs.clock_table(t, source, pad, ck, ckb, line, 1.2)


def test_clock_table_reads_uneven_windows():
    # the clock run's windows at tt: six periods for code 0, four up to code 96, five after
    periods = [6] + [4] * 12 + [5] * 4
    windows = runs.CLOCK_START + 2 * UI * np.r_[0, np.cumsum(periods)]
    delays = 1.72e-9 + 60e-12 * np.arange(17)
    t, source, pad, ck, ckb, line = clock_waveforms(delays, windows=windows)
    codes, found, duty, _ = runs.clock_table(t, source, pad, ck, ckb, line, 1.2, windows)
    assert found == pytest.approx(delays, abs=3e-12)
    assert duty == pytest.approx(np.full(17, 10e-12), abs=3e-12)
    # read as windows of 7.5 ns, the same run ends too soon
    with pytest.raises(SimError):
        runs.clock_table(t, source, pad, ck, ckb, line, 1.2)


def test_clock_table_refuses_garbled_windows():
    windows = runs.CLOCK_START + runs.CLOCK_WINDOW * np.arange(18)
    t, source, pad, ck, ckb, line = clock_waveforms(1.6e-9 + 80e-12 * np.arange(17), windows=windows)
    for bad in (windows[:-1], np.r_[windows[:5], windows[6], windows[5], windows[7:]],
                np.r_[windows[:-1], np.nan]):
        with pytest.raises(SimError):
            runs.clock_table(t, source, pad, ck, ckb, line, 1.2, bad)


def test_clock_table_refuses_a_hop_near_a_period():
    # the hop from the third node to the fourth is 0.85 periods: it can't be followed for sure
    delays = 2.5e-9 + 10e-12 * np.arange(17)
    parts = (0.1, 0.2, 0.3, 0.3 + 0.85 * 2 * UI / 2.5e-9)
    t, source, pad, ck, ckb, line = clock_waveforms(delays, parts=parts)
    with pytest.raises(SimError, match="hop"):
        runs.clock_table(t, source, pad, ck, ckb, line, 1.2)
    parts = (0.1, 0.2, 0.3, 0.3 + 0.7 * 2 * UI / 2.5e-9)
    t, source, pad, ck, ckb, line = clock_waveforms(delays, parts=parts)
    assert runs.clock_table(t, source, pad, ck, ckb, line, 1.2)[1] == pytest.approx(delays, abs=3e-12)


def test_delay_table_refuses_garbled_codes():
    with pytest.raises(SimError):
        runs.delay_table([0, 8, 120], [1e-9, 1.1e-9, 2e-9])          # no last code
    with pytest.raises(SimError):
        runs.delay_table([0, 64, 127], [1e-9, np.nan, 2e-9])
    with pytest.raises(SimError):
        runs.delay_table([0, 127], [1e-9])


def test_threshold_table_from_bit_weights():
    weights = [3.3e-3, 6.7e-3, 13.1e-3, 26.6e-3, 52.0e-3]
    raw = 2e-3
    exact = np.array([raw + sum(((c >> b) & 1) * weights[b] for b in range(4)) + (((c >> 4) & 1) - 1) * weights[4]
                      for c in range(32)])
    measured = {c: exact[c] for c in runs.THRESHOLD_CODES}
    table, misfit = runs.threshold_table(measured)
    assert table == pytest.approx(exact, abs=1e-12)
    assert misfit == pytest.approx(0, abs=1e-12)
    measured[15] += 0.8e-3                     # a carry that does not superpose
    table, misfit = runs.threshold_table(measured)
    assert misfit == pytest.approx(0.8e-3, abs=1e-12)
    assert table[15] == pytest.approx(exact[15] + 0.8e-3)
    assert table[16] - table[15] == pytest.approx(exact[16] - exact[15] - 0.8e-3)


def test_shp_codes_in_order():
    measured = {code: np.full(4, float(code * code)) for code in (7, 0, 5, 6, 2, 4, 1, 3)}
    table = runs.by_code(measured)
    assert table.shape == (SHP_CODES, 4)
    assert table[:, 0] == pytest.approx([0, 1, 4, 9, 16, 25, 36, 49])
    assert [run[0] + run[1] * k for run in runs.SHP_RUNS for k in range(run[2])] == list(range(SHP_CODES))


@pytest.mark.parametrize("gone", [5, 1, 0, 7])
def test_shp_codes_refuse_a_missing_code(gone):
    pulses = {code: np.ones(4) for code in range(SHP_CODES)}
    del pulses[gone]
    with pytest.raises(SimError, match=str(gone)):
        runs.by_code(pulses)


# ---- the decks' own control blocks, run in ngspice on bare sources ----------------------------

DECKS = runs.DECKS
PERIOD = 2 * UI


def ngspice(tmp_path, deck):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the path")
    (tmp_path / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    return run.stdout + run.stderr


def clock_plan(tmp_path, d0, settle=1.47e-9):
    """The clock deck's window plan and bit waveforms for code 0's delay d0, on seven bare sources
    in place of the register bits; returns the window starts (None when the deck refused d0), the
    log and the waveforms."""
    text = (DECKS / "clock.sp").read_text()
    start = text.rindex("\n", 0, text.index("* WINDOWS")) + 1
    stop = text.index("let tstop = ws[17]")
    sources = "".join(f"vd{b} a{b} 0 pwl(0 0 1 0)\nr{b} a{b} 0 1k\n" for b in range(7))
    deck = ("clock run windows\n" + sources + ".control\n"
            f"let tp = {PERIOD}\nlet tw = {runs.CLOCK_WINDOW}\nlet t0 = {runs.CLOCK_START}\nlet vh = 0.6\n"
            f"let settle = {settle}\nlet d0 = {d0}\n"
            "let ws = vector(18)*0\nlet ws[0] = t0\nlet ws[1] = t0 + tw\n" + text[start:stop]
            + "let k = 0\nwhile k < 18\n  let w = ws[k]\n  echo \"ws $&k $&w\"\n  let k = k + 1\nend\n"
            "tran 50p 140n\nset wr_singlescale\nset wr_vecnames\n"
            "wrdata bits.txt " + " ".join(f"v(a{b})" for b in range(7)) + "\nquit\n.endc\n.end\n")
    log = ngspice(tmp_path, deck)
    starts = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "ws":
            starts[int(float(words[1]))] = float(words[2])
    if not starts:
        return None, log, None
    assert sorted(starts) == list(range(18)), log[-2000:]
    return np.array([starts[k] for k in range(18)]), log, np.loadtxt(tmp_path / "bits.txt", skiprows=1)


def test_clock_windows_at_a_tt_delay(tmp_path):
    # 1.47 ns of settling, the bound and 0.75 ns: four periods while
    # 1.722 ns * (1 + 0.75 c/127) + 50 ps stays under 2.78 ns (codes up to 96), five after
    starts, _, _ = clock_plan(tmp_path, 1.722e-9)
    periods = np.round(np.diff(starts) / PERIOD).astype(int)
    assert list(periods) == [6] + [4] * 12 + [5] * 4
    assert starts[-1] == pytest.approx(97.5e-9, abs=1e-13)


def test_clock_windows_never_exceed_the_first(tmp_path):
    # a slow code 0 (3.3 ns): five periods up to code 32, then six, where the bound asks for
    # seven from code 104 on
    starts, _, _ = clock_plan(tmp_path, 3.3e-9)
    periods = np.round(np.diff(starts) / PERIOD).astype(int)
    assert list(periods) == [6] + [5] * 4 + [6] * 12


def test_clock_bits_hold_each_window_code(tmp_path):
    starts, _, wave = clock_plan(tmp_path, 1.722e-9)
    codes = [8 * w for w in range(16)] + [127]
    for w in range(17):
        middle = 0.5 * (starts[w] + starts[w + 1])
        bits = [np.interp(middle, wave[:, 0], wave[:, 1 + b]) for b in range(7)]
        assert bits == pytest.approx([1.2 * (codes[w] >> b & 1) for b in range(7)], abs=1e-6), w


@pytest.mark.parametrize("d0", [-1.0, 6.1e-9])
def test_clock_plan_refuses_an_implausible_code_0_delay(tmp_path, d0):
    starts, log, _ = clock_plan(tmp_path, d0)
    assert starts is None
    assert "error:" in log


def test_rep_gain_bits_follow_the_swept_code(tmp_path):
    # the deck's own sweep: whole codes at every fourth point, each bit halfway between its
    # neighbours' levels two points later
    text = (DECKS / "rep_gain.sp").read_text()
    lines = [line for line in text.splitlines() if line.startswith(("vcode ", "bt"))]
    sweep = [line for line in text.splitlines() if line.startswith("dc vcode")]
    assert len(lines) == 6 and sweep == ["dc vcode 0 31 0.25"]
    loads = "".join(f"r{b} t{b} 0 1k\n" for b in range(5))
    deck = ("rep_gain bits\n.param vdd=1.2\n" + "\n".join(lines) + "\n" + loads + ".control\n"
            + sweep[0] + "\nlet k = 0\nwhile k < length(v(t0))\n"
            "  let b4 = v(t4)[k]\n  let b3 = v(t3)[k]\n  let b2 = v(t2)[k]\n  let b1 = v(t1)[k]\n  let b0 = v(t0)[k]\n"
            "  echo \"bits $&k $&b4 $&b3 $&b2 $&b1 $&b0\"\n  let k = k + 1\nend\nquit\n.endc\n.end\n")
    log = ngspice(tmp_path, deck)
    rows = [[float(x) for x in line.split()[1:]] for line in log.splitlines() if line.startswith("bits ")]
    assert len(rows) == 125, log[-2000:]
    def level(code):
        return [1.2 * (code >> b & 1) for b in (4, 3, 2, 1, 0)]
    for point, *bits in rows:
        code, part = divmod(int(point), 4)
        if part == 0:
            assert bits == pytest.approx(level(code), abs=1e-9), code
        elif part == 2:
            middle = 0.5 * (np.array(level(code)) + np.array(level(code + 1)))
            assert bits == pytest.approx(middle, abs=1e-9), code


def threshold_search(tmp_path, threshold, centre=0.0, half=0.01, halvings=8):
    """The thresholds deck's bisection with a decision that flips at `threshold` in place of the
    slicer's transient; returns (x found, half-width of the last window) or None when no search ran."""
    text = (DECKS / "thresholds.sp").read_text()
    start = text.rindex("\n", 0, text.index("* a threshold found on the window's edge")) + 1
    stop = text.index("  alter vx dc = x\n  op\n", start)
    block = text[start:stop]
    trial = "      alter vx dc = x\n      tran 10p 0.7n\n      let de = v(qe)[length(v(qe)) - 1]\n"
    assert trial in block
    block = block.replace(trial, f"      let de = vh*(x gt {threshold})\n")
    deck = ("threshold search\nr1 a 0 1k\n.control\nsetplot const\n"
            f"let vh = 0.6\nlet centre = {centre}\nlet half = {half}\nlet halvings = {halvings}\n"
            + block + "echo \"found $&x $&half\"\nquit\n.endc\n.end\n")
    for line in ngspice(tmp_path, deck).splitlines():
        if line.startswith("found "):
            return tuple(float(v) for v in line.split()[1:])
    return None


def test_threshold_search_inside_the_first_window(tmp_path):
    # eight halvings of +-10 mV: the last window is 78 uV wide around 3.21 mV
    x, half = threshold_search(tmp_path, 3.21e-3)
    assert half == pytest.approx(0.01)
    assert x == pytest.approx(3.21e-3, abs=0.04e-3)


@pytest.mark.parametrize("threshold", [10.1e-3, -10.1e-3])
def test_threshold_search_widens_a_window_missed_on_either_side(tmp_path, threshold):
    # just beyond the first window: searched again over +-30 mV with ten halvings
    x, half = threshold_search(tmp_path, threshold)
    assert half == pytest.approx(0.03)
    assert x == pytest.approx(threshold, abs=0.06e-3)


def test_threshold_search_far_outside_stays_on_the_edge(tmp_path):
    # beyond three times the window the search ends on its edge, which the deck counts as outside
    x, half = threshold_search(tmp_path, 45e-3)
    assert half == pytest.approx(0.03)
    assert abs(x) > 0.99 * half


# ---- the own runs' replica trim ------------------------------------------------------------

def strength_runs(pad, rep, step=0.02):
    return {"rep_gain": {f"rep_swing_t{k}": 0.5 * (1 + step * (k - 16)) for k in range(32)},
            "levels": {"level_pad_0": 0.2, "level_pad_1": 0.2 + pad, "level_rep_0": 0.3,
                       "level_rep_1": 0.3 + rep}}


def test_match_trim_where_the_replica_swings_as_the_pad():
    # the pad swings 8/7 of the replica at code 16: 16 + (8/7 - 1) / 0.02 = 23.1
    assert runs.match_trim(strength_runs(0.8, 0.7)) == 23
    # the other way round, below code 16: 16 + (7/8 - 1) / 0.02 = 9.75
    assert runs.match_trim(strength_runs(0.7, 0.8)) == 10
    # a weaker trim step moves the code twice as far from 16
    assert runs.match_trim(strength_runs(0.7, 0.75, step=0.01)) == 9


@pytest.mark.parametrize("pad, rep", [(0.8, 0.0), (0.8, -0.7)])
def test_match_trim_refuses_a_replica_without_share(pad, rep):
    with pytest.raises(SimError):
        runs.match_trim(strength_runs(pad, rep))


def test_match_trim_refuses_a_missing_level():
    done = strength_runs(0.8, 0.7)
    del done["levels"]["level_rep_1"]
    with pytest.raises(SimError, match="level_rep_1"):
        runs.match_trim(done)


# ---- settling after an enable ------------------------------------------------

def first_order(t_event, tau, start, final, stop=60e-9, dt=10e-12):
    t = np.arange(0, stop, dt)
    age = np.clip(t - t_event, 0, None)
    return t, final + (start - final) * np.exp(-age / tau)


def test_settle_time_known_answer_both_directions():
    # within 2 % of the move after ln(50) time constants, rising or falling
    for start, final in ((1.2, 0.85), (0.0, 0.09)):
        t, v = first_order(1e-9, 3e-9, start, final)
        assert runs.settle_time(t, v, 1e-9, final, 0.02) == pytest.approx(3e-9 * np.log(50), rel=2e-3)
    t, v = first_order(1e-9, 3e-9, 1.2, 0.85)
    assert runs.settle_time(t, v, 1e-9, 0.85, 0.04) == pytest.approx(3e-9 * np.log(25), rel=2e-3)


def test_settle_time_takes_the_last_exit_from_the_band():
    t, v = first_order(1e-9, 1e-9, 0.0, 0.1)
    v = v + np.where((t > 20e-9) & (t < 21e-9), 0.01, 0.0)     # a late bump out of the band
    assert runs.settle_time(t, v, 1e-9, 0.1, 0.02) == pytest.approx(20e-9, abs=20e-12)


def test_settle_time_refuses_an_unsettled_or_garbled_record():
    t, v = first_order(1e-9, 10e-9, 0.0, 0.1, stop=40e-9)     # settles at 40 ns, never stays
    with pytest.raises(SimError):
        runs.settle_time(t, v, 1e-9, 0.1)
    t, v = first_order(1e-9, 10e-9, 0.0, 0.1, stop=60e-9)     # settles at 40 ns, 20 ns left
    with pytest.raises(SimError):
        runs.settle_time(t, v, 1e-9, 0.1)
    t, v = first_order(1e-9, 1e-9, 0.0, 0.1)
    with pytest.raises(SimError):
        runs.settle_time(t, v, 1e-9, np.nan)
    with pytest.raises(SimError):
        runs.settle_time(t, np.where(t > 5e-9, np.nan, v), 1e-9, 0.1)
    with pytest.raises(SimError):
        runs.settle_time(t, np.zeros_like(t), 1e-9, 0.0)        # no move
    with pytest.raises(SimError):
        runs.settle_time(t, v, 70e-9, 0.1)                      # enable after the record


def clock_record(first_edge, phase_moves, period=1.25e-9, stop=30e-9, dt=1e-12, divided_every=4):
    """ck_rx as a square wave whose k-th rising edge after first_edge is late by phase_moves[k]
    (0 after the list), and ck200_rx rising with every divided_every-th edge."""
    t = np.arange(0, stop, dt)
    edges = first_edge + period * np.arange(int((stop - first_edge) / period))
    edges = edges + np.concatenate([phase_moves, np.zeros(max(0, len(edges) - len(phase_moves)))])[:len(edges)]
    ck = np.zeros_like(t)
    slow = np.zeros_like(t)
    for k, e in enumerate(edges):
        ck[(t >= e) & (t < e + period / 2)] = 1.0
        if k % divided_every == 0:
            slow[(t >= e + 0.2e-9) & (t < e + 0.2e-9 + divided_every * period / 2)] = 1.0
    return t, ck, slow, edges


def test_clock_settle_known_answer():
    # the first three edges come 40, 20 and 8 ps late, the fourth is on time
    t, ck, slow, edges = clock_record(4e-9, [40e-12, 20e-12, 8e-12])
    # the settled edge is the fourth (index 3); ck200_rx's next rise is 0.2 ns after edge 4
    assert runs.clock_settle(t, ck, slow, 2e-9, 1.25e-9, 0.5, 5e-12, 8) == pytest.approx(
        edges[4] + 0.2e-9 - 2e-9, abs=10e-12)
    # a tolerance of 10 ps takes the third edge, still before the same ck200_rx edge
    assert runs.clock_settle(t, ck, slow, 2e-9, 1.25e-9, 0.5, 10e-12, 8) == pytest.approx(
        edges[4] + 0.2e-9 - 2e-9, abs=10e-12)
    # with ck200_rx on every edge, the edge after the settled one counts
    t, ck, slow, edges = clock_record(4e-9, [40e-12, 20e-12, 8e-12], divided_every=1)
    assert runs.clock_settle(t, ck, slow, 2e-9, 1.25e-9, 0.5, 5e-12, 8) == pytest.approx(
        edges[3] + 0.2e-9 - 2e-9, abs=10e-12)


def test_clock_settle_sees_a_missing_edge():
    t, ck, slow, edges = clock_record(4e-9, [])
    gone = (t >= edges[6] - 0.1e-9) & (t < edges[6] + 0.7e-9)
    ck = np.where(gone, 0.0, ck)
    settle = runs.clock_settle(t, ck, slow, 2e-9, 1.25e-9, 0.5, 5e-12, 8)
    assert settle >= edges[7] - 2e-9 - 10e-12


def test_clock_settle_refuses_a_short_or_dead_record():
    t, ck, slow, _ = clock_record(4e-9, [])
    with pytest.raises(SimError):
        runs.clock_settle(t, np.zeros_like(ck), slow, 2e-9, 1.25e-9, 0.5)
    t, ck, slow, _ = clock_record(4e-9, [30e-12] * 14, stop=26e-9)   # settles 2 edges before the end
    with pytest.raises(SimError):
        runs.clock_settle(t, ck, slow, 2e-9, 1.25e-9, 0.5)
    t, ck, slow, _ = clock_record(4e-9, [])
    with pytest.raises(SimError):
        runs.clock_settle(t, ck, np.zeros_like(slow), 2e-9, 1.25e-9, 0.5)


def test_wake_runs_only_when_asked():
    names = [job.name for job in runs.jobs()]
    assert {"fe_wake", "ck_wake"} <= set(names)
    without = [job.name for job in runs.jobs(wake=False)]
    assert not {"fe_wake", "ck_wake"} & set(without)
    assert set(names) - set(without) == {"fe_wake", "ck_wake"}
