"""Known answers for the hybrid measurements (kusk.hybrid_meas)."""

import numpy as np
import pytest

from kusk import hybrid_meas as h
from kusk.measure import MeasureError


def _edges(gain_rise, gain_fall, tau=40e-12):
    """pad: a rising edge at 1 ns and a falling one at 6 ns through one RC pole; rep = gain * pad
    in each edge's window."""
    t = np.arange(0, 11e-9, 1e-12)
    up = np.where(t > 1e-9, 1 - np.exp(-(t - 1e-9) / tau), 0.0)
    dn = np.where(t > 6e-9, 1 - np.exp(-(t - 6e-9) / tau), 0.0)
    pad = 0.3 + 0.6 * (up - dn)
    rep = 0.3 + 0.6 * (gain_rise * up - gain_fall * dn)
    return t, pad, rep


W = [(0.5e-9, 5.5e-9), (5.5e-9, 10.5e-9)]


def test_known_gain_error():
    t, pad, rep = _edges(0.98, 0.98)
    assert h.shaping_error_db(t, pad, rep, W) == pytest.approx(20 * np.log10(0.02), abs=0.05)


def test_factor_two_and_sign():
    t, pad, rep = _edges(0.5, 0.5)
    assert h.shaping_error_db(t, pad, rep, W) == pytest.approx(-6.02, abs=0.05)
    t, pad, rep = _edges(-1.0, -1.0)   # a replica of the wrong sign: error 2, +6 dB
    assert h.shaping_error_db(t, pad, rep, W) == pytest.approx(6.02, abs=0.05)


def test_a_delay_is_seen():
    t, pad, _ = _edges(1.0, 1.0)
    rep = np.interp(t - 10e-12, t, pad)  # 10 ps late: |1 - exp(-j w 10 ps)| at 1.2 GHz = 0.075
    err = h.shaping_error_db(t, pad, rep, W)
    assert err == pytest.approx(20 * np.log10(2 * np.sin(np.pi * 1.2e9 * 10e-12)), abs=0.3)


def test_worst_edge_in_both_orders():
    t, pad, rep = _edges(0.98, 0.99)
    a = h.shaping_error_db(t, pad, rep, W)
    t, pad, rep = _edges(0.99, 0.98)
    b = h.shaping_error_db(t, pad, rep, W)
    assert a == pytest.approx(b, abs=0.05)
    assert a == pytest.approx(20 * np.log10(0.02), abs=0.05)


def test_residual_and_rejection():
    t, pad, rep = _edges(0.9, 0.9)
    assert h.residual_pp(t, pad, rep, 0, 10e-9) == pytest.approx(0.06, rel=1e-3)
    assert h.rejection_db(0.6, 0.06) == pytest.approx(20.0)
    assert h.rejection_db(0.6, 0.006) > h.rejection_db(0.6, 0.06)


def test_refuses_bad_input():
    t, pad, rep = _edges(1.0, 1.0)
    with pytest.raises(MeasureError):
        h.shaping_error_db(t, pad, rep, [])
    with pytest.raises(MeasureError):
        h.shaping_error_db(t, pad, rep[:-5], W)
    bad = pad.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        h.shaping_error_db(t, bad, rep, W)
    with pytest.raises(MeasureError):
        h.shaping_error_db(t, pad, rep, [(20e-9, 30e-9)])
    with pytest.raises(MeasureError):   # no edge in the window
        h.shaping_error_db(t, pad, rep, [(2e-9, 5e-9)])
    with pytest.raises(MeasureError):
        h.residual_pp(t, pad, rep, 5e-9, 1e-9)
    with pytest.raises(MeasureError):
        h.rejection_db(0.6, 0.0)


UI = 625e-12


def _step(levels, t_edge=2e-9, dt=1e-12, t_end=8e-9, start=0.0):
    """A waveform that holds `start` before t_edge and then steps through `levels`, one per UI
    (the last one held), with linear 20 ps ramps between them."""
    t = np.arange(0, t_end, dt)
    knots_t = [0.0, t_edge]
    knots_v = [start, start]
    for k, v in enumerate(levels):
        knots_t += [t_edge + k * UI + 20e-12]
        knots_v += [v]
        knots_t += [t_edge + (k + 1) * UI]
        knots_v += [v]
    return t, np.interp(t, knots_t, knots_v)


def test_step_pp_clean_step_and_ringing():
    t, y = _step([1.0])
    assert h.step_pp(t, y, 2e-9, UI, 0.5) == pytest.approx(1.0, abs=1e-6)
    # pulse samples 1.2, -0.3, 0.1: every pattern spans |1.2| + |-0.3| + |0.1|
    t, y = _step([1.2, 0.9, 1.0])
    assert h.step_pp(t, y, 2e-9, UI, 0.5) == pytest.approx(1.6, abs=1e-6)
    t, y2 = _step([2.4, 1.8, 2.0])
    assert h.step_pp(t, y2, 2e-9, UI, 0.5) == pytest.approx(3.2, abs=1e-6)
    # a falling step has the same span
    t, yf = _step([-1.2, -0.9, -1.0])
    assert h.step_pp(t, yf, 2e-9, UI, 0.5) == pytest.approx(1.6, abs=1e-6)


def test_step_pp_brute_force():
    """Known answer by superposing the pulse over every 6-bit pattern."""
    levels = [0.7, 1.1, 0.95, 1.02, 1.0]
    t, y = _step(levels)
    s = np.array([0.0] + levels + [1.0])
    pulse = np.diff(s)
    values = []
    for n in range(64):
        bits = [(n >> k) & 1 for k in range(6)]
        values.append(sum(b * pulse[k] for k, b in enumerate(bits)))
    assert h.step_pp(t, y, 2e-9, UI, 0.5) == pytest.approx(max(values) - min(values), abs=1e-6)


def test_echo_rejection_picks_worst_phase_and_edge():
    t, off = _step([1.0, 1.0], t_edge=2e-9)
    # calibrated residual: a bump in the UI after the edge, 40 mV in its second half only
    tt = t
    cal = np.where((tt > 2e-9 + 0.5 * UI) & (tt < 2e-9 + UI), 0.04, 0.0)
    db, cal_pp, off_pp, phase = h.echo_rejection(tt, off, tt, cal, [2e-9], UI)
    assert cal_pp == pytest.approx(0.08, abs=1e-3)      # +40 mV then back: pulse samples 0.04, -0.04
    assert db == pytest.approx(20 * np.log10(1.0 / 0.08), abs=0.05)
    assert 0.5 < phase < 1.0
    # two edges with unequal residuals, in both orders: the larger residual counts
    t2, off2 = _step([1.0, 1.0], t_edge=7e-9, t_end=12e-9, start=1.0)
    off2 = off2 + np.interp(t2, t, off, right=1.0) - 1.0
    cal2 = np.where((t2 > 7e-9 + 0.5 * UI) & (t2 < 7e-9 + UI), 0.02, 0.0) + np.interp(t2, tt, cal, right=0.0)
    a = h.echo_rejection(t2, off2, t2, cal2, [2e-9, 7e-9], UI)
    b = h.echo_rejection(t2, off2, t2, cal2, [7e-9, 2e-9], UI)
    assert a == pytest.approx(b)
    assert a[1] == pytest.approx(0.08, abs=1e-3)


def test_echo_rejection_refuses():
    t, y = _step([1.0])
    with pytest.raises(MeasureError):
        h.echo_rejection(t, y, t, y, [], UI)
    with pytest.raises(MeasureError):        # cursors beyond the waveform
        h.step_pp(t, y, 7.5e-9, UI, 0.5)
    bad = y.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        h.step_pp(t, bad, 2e-9, UI, 0.5)
    with pytest.raises(MeasureError):        # a perfect replica leaves no residual to divide by
        h.echo_rejection(t, y, t, np.zeros_like(y), [2e-9], UI)
    with pytest.raises(MeasureError):
        h.step_pp(t, y, 2e-9, UI, 1.2)


def test_kick_bound_known_answer_and_orders():
    t = np.arange(0, 4e-9, 1e-12)
    held = 0.01 * np.sin(2 * np.pi * 0.4e9 * t)
    instants = [1e-9, 1.625e-9, 2.25e-9, 2.875e-9]
    # +3 mV at two instants and -1 mV at the others: spread 4 mV; a shift common to all is free
    bumps = np.zeros_like(t)
    for k, ti in enumerate(instants):
        bumps += np.where(abs(t - ti) < 20e-12, 0.003 if k % 2 == 0 else -0.001, 0.0)
    assert h.kick_bound(t, held, t, held + bumps, instants) == pytest.approx(0.004, abs=1e-6)
    assert h.kick_bound(t, held + bumps, t, held, instants) == pytest.approx(0.004, abs=1e-6)
    assert h.kick_bound(t, held, t, held + 0.005, instants) == pytest.approx(0.0, abs=1e-9)
    doubled = h.kick_bound(t, held, t, held + 2 * bumps, instants)
    assert doubled == pytest.approx(0.008, abs=1e-6)


def test_kick_bound_refuses():
    t = np.arange(0, 4e-9, 1e-12)
    y = np.zeros_like(t)
    with pytest.raises(MeasureError):
        h.kick_bound(t, y, t, y, [1e-9])
    with pytest.raises(MeasureError):
        h.kick_bound(t, y, t[:2000], y[:2000], [1e-9, 3e-9])
    bad = y.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        h.kick_bound(t, y, t, bad, [1e-9, 2e-9])


def test_echo_rejection_adds_the_kick():
    t, off = _step([1.0, 1.0], t_edge=2e-9)
    cal = np.where((t > 2e-9 + 0.5 * UI) & (t < 2e-9 + UI), 0.04, 0.0)
    _, bare, _, _ = h.echo_rejection(t, off, t, cal, [2e-9], UI)
    db, with_kick, _, _ = h.echo_rejection(t, off, t, cal, [2e-9], UI, kick=0.02)
    assert with_kick == pytest.approx(bare + 0.02, abs=1e-9)
    assert db == pytest.approx(20 * np.log10(1.0 / 0.1), abs=0.05)
    with pytest.raises(MeasureError):
        h.echo_rejection(t, off, t, cal, [2e-9], UI, kick=-0.001)


def _box(t, start, stop, height, ramp=5e-12):
    """height from start to stop, with linear ramps inside the box."""
    return np.interp(t, [start, start + ramp, stop - ramp, stop], [0.0, height, height, 0.0], left=0.0, right=0.0)


def _slots(t, edge, levels, first=-1):
    """One level a UI from UI `first` after the edge on, each held from 10 ps after its UI starts."""
    y = np.zeros_like(t)
    for k, level in enumerate(levels):
        start = edge + (first + k) * UI + 10e-12
        y += _box(t, start, start + UI, level)
    return y


T_FALL, T_RISE = 2e-9, 2e-9 + 8 * UI


def test_shape_swings_known_answer():
    t = np.arange(0, 12e-9, 1e-12)
    y = 0.3 + _slots(t, T_FALL, [0.0, -0.020, -0.006, -0.001]) + _slots(t, T_RISE, [0.0005, 0.024, 0.004, 0.002])
    # rising less falling at -0.5, 0.5, 1.5 and 2.5 UI: a swapped edge turns every sign, a UI late drops 0.5 mV
    swings = h.shape_swings(t, y, T_FALL, T_RISE, UI, 0.5)
    assert swings == pytest.approx([0.0005, 0.044, 0.010, 0.003], abs=1e-9)
    assert h.shape_swings(t, 2 * y, T_FALL, T_RISE, UI, 0.5) == pytest.approx(2 * swings, abs=1e-9)


def test_total_variation_known_answer():
    # zero, 1, 3, -2, 0.5, zero: 1 + 2 + 5 + 2.5 + 0.5
    assert h.total_variation([1.0, 3.0, -2.0, 0.5]) == pytest.approx(11.0)
    assert h.total_variation([2.0, 6.0, -4.0, 1.0]) == pytest.approx(22.0)
    assert h.total_variation([-1.0, -3.0, 2.0, -0.5]) == pytest.approx(11.0)
    # a steady swing counts only where it leaves and returns to the static level
    assert h.total_variation([5.0, 5.0, 5.0, 5.0]) == pytest.approx(10.0)


def test_total_variation_refuses():
    with pytest.raises(MeasureError):
        h.total_variation([])
    with pytest.raises(MeasureError):
        h.total_variation([1.0, np.nan, 2.0, 3.0])
    with pytest.raises(MeasureError):
        h.total_variation([[1.0, 2.0], [3.0, 4.0]])


def _probe(t, early, late, stretch=0.0, shift=0.0):
    """A calibrated run of one branch index: a box of -early[0] after the falling edge and +early[1]
    after the rising one, over (start, stop) UI of the edge's first UI; `late` over the edge's fifth
    UI after both, which the shape swings never read; and with `stretch`, -stretch and +stretch over
    the edge's second UI. The whole run, its edges too, is `shift` late."""
    t_fall, t_rise = T_FALL + shift, T_RISE + shift
    (fall_size, rise_size), (start, stop) = early
    y = np.zeros_like(t)
    for edge, size in ((t_fall, -fall_size), (t_rise, rise_size)):
        y += _box(t, edge + start * UI, edge + stop * UI, size)
        y += _slots(t, edge, [late], first=4)
    y += _slots(t, t_fall, [-stretch], first=1) + _slots(t, t_rise, [stretch], first=1)
    return t, y, t_fall, t_rise


def _echo(t):
    """The replica-off run: a clean 1 V step at each edge."""
    return 0.5 - _box(t, T_FALL, T_RISE, 1.0, ramp=20e-12)


FIRST_HALF, SECOND_HALF = (0.05, 0.45), (0.55, 0.95)


def _four(late_first=0.010, late_second=0.030):
    """Index 0 disturbed in the first half of the UI after each edge (phases 1/16 to 7/16), index 1
    in the second half (9/16 to 15/16), indices 2 and 3 over the second UI at every phase. Each
    index's own late part sets its residual."""
    t = np.arange(0, 12e-9, 1e-12)
    return t, [_probe(t, ((0.004, 0.006), FIRST_HALF), late_first),
               _probe(t, ((0.003, 0.005), SECOND_HALF), late_second, shift=0.25 * UI),
               _probe(t, ((0.0, 0.0), FIRST_HALF), 0.001, stretch=0.050),
               _probe(t, ((0.0, 0.0), FIRST_HALF), 0.001, stretch=0.060)]


def test_phase_calibrated_rejection_known_answer():
    t, probes = _four()
    db, cal, off, phase, index = h.phase_calibrated_rejection(t, _echo(t), [T_FALL, T_RISE], probes, UI,
                                                              kick=0.005)
    # phases 1/16 to 7/16 keep index 1 (index 0's swings move there): residual 2 x 30 mV, plus the kick
    assert cal == pytest.approx(0.065, abs=1e-6)
    assert off == pytest.approx(1.0, abs=1e-6)
    assert db == pytest.approx(20 * np.log10(1.0 / 0.065), abs=1e-3)
    assert (phase, index) == (1 / 16, 1)


def test_phase_calibrated_rejection_picks_the_least_variation_in_both_orders():
    # the two disturbed runs swapped: the second-half run, now index 0, is kept from phase 0 to 8/16,
    # the ties at 0 and 8/16 included, and its 60 mV residual is the worst
    t, probes = _four()
    swapped = [probes[1], probes[0], *probes[2:]]
    _, cal, _, phase, index = h.phase_calibrated_rejection(t, _echo(t), [T_FALL, T_RISE], swapped, UI)
    assert cal == pytest.approx(0.060, abs=1e-6)
    assert index == 0 and phase <= 0.5
    # the larger residual on the first-half run: kept at phase 0, 8/16 and 9/16 to 15/16
    t, probes = _four(late_first=0.030, late_second=0.010)
    _, cal, _, phase, index = h.phase_calibrated_rejection(t, _echo(t), [T_FALL, T_RISE], probes, UI)
    assert cal == pytest.approx(0.060, abs=1e-6)
    assert index == 0 and phase not in [k / 16 for k in range(1, 8)]


def test_phase_calibrated_rejection_tie_keeps_the_lower_index():
    t = np.arange(0, 12e-9, 1e-12)
    same = _probe(t, ((0.0, 0.0), FIRST_HALF), 0.010, stretch=0.020)
    worse = _probe(t, ((0.0, 0.0), FIRST_HALF), 0.001, stretch=0.030)
    result = h.phase_calibrated_rejection(t, _echo(t), [T_FALL, T_RISE], [worse, same, same, worse], UI)
    assert result[4] == 1
    # the stretch reads at 2 x 20 mV, the late part at 2 x 10 mV
    assert result[1] == pytest.approx(0.060, abs=1e-6)
    result = h.phase_calibrated_rejection(t, _echo(t), [T_FALL, T_RISE], [worse, worse, same, same], UI)
    assert result[4] == 2


def test_phase_calibrated_rejection_refuses():
    t, probes = _four()
    echo = _echo(t)
    with pytest.raises(MeasureError):
        h.phase_calibrated_rejection(t, echo, [T_FALL, T_RISE], [], UI)
    with pytest.raises(MeasureError):
        h.phase_calibrated_rejection(t, echo, [], probes, UI)
    with pytest.raises(MeasureError):
        h.phase_calibrated_rejection(t, echo, [T_FALL, T_RISE], probes, UI, kick=-0.001)
    bad = probes[2][1].copy()
    bad[3000] = np.nan
    with pytest.raises(MeasureError):
        h.phase_calibrated_rejection(t, echo, [T_FALL, T_RISE], [*probes[:2], (t, bad, T_FALL, T_RISE), probes[3]], UI)
    with pytest.raises(MeasureError):        # a crossing too early for the first swing
        h.phase_calibrated_rejection(t, echo, [T_FALL, T_RISE], [*probes[:3], (t, probes[3][1], 0.2e-9, T_RISE)], UI)
    with pytest.raises(MeasureError):
        h.phase_calibrated_rejection(t, echo, [T_FALL, T_RISE], [*probes[:3], (t, probes[3][1], np.nan, T_RISE)], UI)
    with pytest.raises(MeasureError):        # no echo to reject
        h.phase_calibrated_rejection(t, np.zeros_like(t), [T_FALL, T_RISE], probes, UI)


def _write_wrdata(path, t, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([t] + [columns[n] for n in columns])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.7e}" for x in r) for r in rows) + "\n")


def _post(folder):
    import subprocess
    import sys
    from pathlib import Path
    script = Path(__file__).resolve().parent.parent / "testbenches/hybrid_post.py"
    return subprocess.run([sys.executable, str(script), str(folder)], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})


def _bench_files(folder, kick_mv=0.0, scales=(3.0, 2.0, 4.0, 1.0), chosen=3, level=0):
    """Runs as the hybrid deck writes them: the four shape probes of one node level, probe b a
    residual of scales[b]/18 of the echo at every instant, the deck's choice `chosen` named as the
    calibrated run, and a kick run whose E instants see +kick and -kick in turn."""
    t = np.arange(0, 9e-9, 1e-12)
    t_fall, t_rise = 1e-9, 1e-9 + 6 * UI
    pad = np.where(t < t_fall, 1.0, np.where(t < t_rise, 0.2, 1.0))
    pad = np.convolve(pad, np.ones(20) / 20, mode="same")
    pad[:20], pad[-20:] = 1.0, 1.0
    echo = (pad - 0.6) * 0.9
    resid = 0.05 * (echo / 0.72)
    runs = [("hybrid_off.txt", echo)] + [(f"hybrid_shp{4 * level + b}.txt", scale * resid) for b, scale in enumerate(scales)]
    for name, y in runs:
        _write_wrdata(folder / name, t, {"v(vsp)": 0.8 + y / 2, "v(vsn)": 0.8 - y / 2, "v(pad)": pad, "v(rep)": pad})
    (folder / "hybrid_codes.txt").write_text(f"cal_file = hybrid_shp{4 * level + chosen}.txt\n")
    tk = t[t < 5.6e-9]
    period, t0 = 1.25e-9, 1e-9 + 0.25 * UI
    phase_e = ((tk - t0) % period) < period / 2
    cke = np.where(tk < t0, 0.0, np.where(phase_e, 1.2, 0.0))
    cko = np.where(tk < t0, 1.2, np.where(phase_e, 0.0, 1.2))
    kick = np.zeros_like(tk)
    rises = [t0 + k * period for k in range(5)]
    for k, r in enumerate(rises):
        kick += np.where(abs(tk - r) < 15e-12, (1 if k % 2 else -1) * kick_mv * 1e-3, 0.0)
    y = np.interp(tk, t, scales[chosen] * resid) + kick
    _write_wrdata(folder / "hybrid_kick.txt", tk, {"v(vsp)": 0.8 + y / 2, "v(vsn)": 0.8 - y / 2, "v(cke)": cke, "v(cko)": cko})


def _figures(out):
    assert out.returncode == 0, out.stderr
    return {k: float(v) for k, v in (line.split(" = ") for line in out.stdout.strip().splitlines())}


def test_post_script_known_answer(tmp_path):
    _bench_files(tmp_path)
    figures = _figures(_post(tmp_path))
    assert figures["echo_rejection_db"] == pytest.approx(20 * np.log10(0.72 / 0.05), abs=0.1)
    assert figures["kick_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["worst_phase_shp"] == 3


def test_post_script_adds_the_kick(tmp_path):
    # E instants after the first: +2 mV and -2 mV in turn, a spread of 4 mV on a 50 mV residual
    _bench_files(tmp_path, kick_mv=2.0)
    figures = _figures(_post(tmp_path))
    assert figures["kick_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["residual_pp_mv"] == pytest.approx(50.0, abs=0.5)
    assert figures["echo_rejection_db"] == pytest.approx(20 * np.log10(720 / 54.0), abs=0.1)


def test_post_script_takes_each_phase_best_probe(tmp_path):
    # probe 1 at half the deck's residual is taken at every phase, with its node level's code
    _bench_files(tmp_path, scales=(3.0, 0.5, 4.0, 1.0), level=1)
    figures = _figures(_post(tmp_path))
    assert figures["residual_pp_mv"] == pytest.approx(25.0, abs=0.3)
    assert figures["echo_rejection_db"] == pytest.approx(20 * np.log10(0.72 / 0.025), abs=0.1)
    assert figures["worst_phase_shp"] == 5
    (tmp_path / "other").mkdir()
    _bench_files(tmp_path / "other", scales=(0.5, 3.0, 4.0, 1.0), chosen=1)
    assert _figures(_post(tmp_path / "other"))["worst_phase_shp"] == 0


def test_post_script_refuses_garbled_runs(tmp_path):
    _bench_files(tmp_path)
    t = np.arange(0, 9e-9, 1e-12)
    flat = {"v(vsp)": 0.8 + 0 * t, "v(vsn)": 0.8 + 0 * t, "v(pad)": np.where(t < 1e-9, 1.0, 0.2), "v(rep)": 0 * t}
    _write_wrdata(tmp_path / "hybrid_shp3.txt", t, flat)        # no rising own edge
    assert _post(tmp_path).returncode != 0
    _bench_files(tmp_path)
    _write_wrdata(tmp_path / "hybrid_shp1.txt", t, flat)        # a probe the deck did not keep
    assert _post(tmp_path).returncode != 0
    _bench_files(tmp_path)
    (tmp_path / "hybrid_codes.txt").write_text("cal_file = ../elsewhere.txt\n")
    assert _post(tmp_path).returncode != 0
    _bench_files(tmp_path)
    (tmp_path / "hybrid_kick.txt").unlink()
    assert _post(tmp_path).returncode != 0
    _bench_files(tmp_path)
    (tmp_path / "hybrid_codes.txt").unlink()
    assert _post(tmp_path).returncode != 0
    _bench_files(tmp_path)
    (tmp_path / "hybrid_off.txt").unlink()
    assert _post(tmp_path).returncode != 0


def test_post_script_refuses_other_than_one_level_four_probes(tmp_path):
    def fresh(name):
        folder = tmp_path / name
        folder.mkdir()
        _bench_files(folder)
        return folder

    folder = fresh("missing")
    (folder / "hybrid_shp0.txt").unlink()
    out = _post(folder)
    assert out.returncode != 0 and "shape probes" in out.stderr
    folder = fresh("other_level")
    (folder / "hybrid_shp5.txt").write_text((folder / "hybrid_shp1.txt").read_text())
    out = _post(folder)
    assert out.returncode != 0 and "shape probes" in out.stderr
    folder = fresh("calibrated_elsewhere")
    (folder / "hybrid_codes.txt").write_text("cal_file = hybrid_shp5.txt\n")
    assert _post(folder).returncode != 0
    folder = fresh("garbled")
    (folder / "hybrid_shp2.txt").write_text("time v(vsp) v(vsn) v(pad) v(rep)\n1e-9 0.8 0.8 garbled 1.0\n" * 3)
    out = _post(folder)
    assert out.returncode != 0 and "unreadable" in out.stderr
    folder = fresh("stray_name")
    (folder / "hybrid_shpx.txt").write_text("")
    out = _post(folder)
    assert out.returncode != 0 and "hybrid_shpx.txt" in out.stderr
