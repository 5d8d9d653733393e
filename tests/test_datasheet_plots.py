"""The datasheet's bathtub (tools/plot_margins.py) and training trace (tools/plot_training.py)."""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import plot_margins  # noqa: E402
import plot_training  # noqa: E402

from model import margins, pda  # noqa: E402
from model.cases import box, fixed, lane_params  # noqa: E402
from model.params import DLY_CODES, UI  # noqa: E402

NOISE = pda.NOISE_RMS
STEP = 1 / 1024
OFFSETS = np.arange(-512, 513) * STEP


# ---- BATHTUB -----------------------------------------------------------------------------------

@pytest.mark.parametrize("q, expected", [(pda.Q_1E12, math.log10(norm.sf(pda.Q_1E12))),
                                         (2 * pda.Q_1E12, math.log10(norm.sf(2 * pda.Q_1E12))),
                                         (-pda.Q_1E12, math.log10(norm.cdf(pda.Q_1E12)))])
def test_error_from_noise_alone(q, expected):
    curve = plot_margins.log10_error(np.full(len(OFFSETS), q * NOISE), OFFSETS, NOISE, 0.0)
    assert curve == pytest.approx(expected, abs=0.01)
    if q == pda.Q_1E12:
        assert curve[0] == pytest.approx(-11.99, abs=0.01)


def test_jitter_spreads_a_hard_wall():
    # open by a volt before 0.125 UI, closed by a volt from there on
    sigma = 16 * STEP
    opening = np.where(OFFSETS < 0.125, 1.0, -1.0)
    curve = plot_margins.log10_error(opening, OFFSETS, NOISE, sigma)
    inside = int(np.flatnonzero(np.isclose(OFFSETS, 0.125 - 3 * sigma))[0])
    outside = int(np.flatnonzero(np.isclose(OFFSETS, 0.125 + 3 * sigma))[0])
    assert curve[inside] == pytest.approx(math.log10(norm.sf(3)), abs=0.06)
    assert curve[outside] == pytest.approx(0.0, abs=0.01)
    early, late = plot_margins.walls(curve, OFFSETS)
    assert late == pytest.approx(0.125 - pda.Q_1E12 * sigma, abs=2 * STEP)
    assert early == pytest.approx(0.5)                # no wall before the instant in the scan


@pytest.mark.parametrize("x_e", [1.3, 1.7])
def test_walls_and_instant_agree_with_the_models_margins(x_e):
    params = lane_params(box(0.2, 1.0, 2.0, 8), offset_e=4e-3, offset_o=-6e-3, delay=np.zeros(DLY_CODES),
                         flight=(x_e + margins.FAR_DATA_LAG) * UI)
    figures, rows, _ = margins.analyse(params, fixed(), dly=0)
    offsets = plot_margins.OFFSETS
    openings = plot_margins.openings(params, rows, 0, offsets)
    i0 = int(np.flatnonzero(offsets == 0)[0])
    jitter = pda.Q_1E12 * pda.JITTER_RMS / UI
    for name in ("e", "o"):
        assert 1e3 * (openings[name][i0] - pda.Q_1E12 * NOISE) == pytest.approx(
            figures[f"voltage_margin_{name}_mv"], abs=1e-6)
        early, late = plot_margins.walls(plot_margins.log10_error(openings[name], offsets, NOISE, 0.0), offsets)
        assert early == pytest.approx(figures[f"timing_margin_{name}_early_ui"] + jitter, abs=1e-3)
        assert late == pytest.approx(figures[f"timing_margin_{name}_late_ui"] + jitter, abs=1e-3)
    # E's instant 0.3 UI after the box's start and 0.7 before its end
    early, late = plot_margins.walls(plot_margins.log10_error(openings["e"], offsets, NOISE, 0.0), offsets)
    assert (early, late) == pytest.approx((x_e - 1.0, 2.0 - x_e), abs=1 / 64)


def test_walls_at_a_closed_instant():
    curve = np.where(np.abs(OFFSETS) < 0.2, -30.0, 0.0)
    assert plot_margins.walls(curve, OFFSETS) == pytest.approx((0.2, 0.2), abs=STEP)
    assert plot_margins.walls(np.zeros(len(OFFSETS)), OFFSETS) == (0.0, 0.0)


@pytest.mark.parametrize("opening, offsets", [
    (np.zeros(10), OFFSETS),
    (np.full(len(OFFSETS), np.nan), OFFSETS),
    (np.zeros(len(OFFSETS)), OFFSETS[::-1]),
])
def test_a_garbled_scan_fails(opening, offsets):
    with pytest.raises(plot_margins.ScanError):
        plot_margins.log10_error(opening, offsets, NOISE, 0.01)


def test_missing_or_garbled_parameters_fail(tmp_path, capsys):
    out = tmp_path / "margin.png"
    assert plot_margins.main([str(tmp_path / "missing.json"), "--run", "test", "--out", str(out)]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "source": "schematic", "far_pulse": {"0": [0.1')
    assert plot_margins.main([str(garbled), "--run", "test", "--out", str(out)]) == 1
    params = lane_params(box(0.2, 1.0, 2.0, 8))
    path = tmp_path / "params.json"
    params.to_json(path, "tests/test_datasheet_plots.py")
    data = json.loads(path.read_text())
    del data["thresholds"]
    path.write_text(json.dumps(data))
    assert plot_margins.main([str(path), "--run", "test", "--out", str(out)]) == 1
    assert not out.exists()
    assert "plot_margins:" in capsys.readouterr().err


# ---- TRAINING TRACE ----------------------------------------------------------------------------

STATE = {name: k for k, name in enumerate(plot_training.STATES)}
TRACE = [[0, 0, STATE["OFF"], 16, 2, 16, 16],
         [20000, 0, STATE["ONES"], 16, 2, 16, 16],
         [50000, 0, STATE["STRENGTH"], 17, 2, 16, 16],
         [80000, 0, STATE["LEARN"], 17, 2, 16, 16],
         [120000, 0, STATE["SHAPE"], 17, 0, 16, 16],
         [150000, 1, STATE["ONES"], 17, 1, 16, 16],
         [170000, 2, STATE["ZEROS"], 18, 1, 16, 16],
         [190000, 2, STATE["OFFSET"], 18, 1, 16, 16],
         [200000, 2, STATE["FINISHED"], 18, 1, 12, 14]]


def results(tmp_path, trace=TRACE, ok=True, name="block_tt"):
    path = tmp_path / "part0.json"
    path.write_text(json.dumps({"cases": {name: {
        "checks": [["phase 0.5 (worst): done", ok, ""]], "cpu_s": 1.0,
        "found": {"0.5": {"trim": 18, "trace": trace}, "0.8": {"trim": 18}}}}}))
    return path


def test_trace_in_word_clocks_and_steps():
    data = plot_training.series(TRACE)
    assert list(data["word"]) == [0, 2, 5, 8, 12, 15, 17, 19, 20]
    assert list(data["os_e"])[-1] == 12 and list(data["os_o"])[-1] == 14
    assert [step for step, _, _ in plot_training.spans(data)] == [
        "idle", "first strength", "edges", "shape", "second strength", "offsets", "finished"]
    assert plot_training.spans(data)[1] == ("first strength", 2, 8)


def test_first_turn_is_taken(tmp_path):
    key, turn = plot_training.load_turn(results(tmp_path), "block_tt")
    assert key == "0.5" and turn["trace"] == TRACE


@pytest.mark.parametrize("trace", [
    [row[:6] for row in TRACE],
    TRACE[:1],
    [TRACE[1], TRACE[0]],
    TRACE[:-1] + [[210000, 2, 12, 18, 1, 12, 14]],
])
def test_a_garbled_trace_fails(trace):
    with pytest.raises(plot_training.TraceError):
        plot_training.series(trace)


def test_missing_garbled_or_failed_results_fail(tmp_path):
    with pytest.raises(plot_training.TraceError):
        plot_training.load_turn(tmp_path / "missing.json", "block_tt")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cases": {"block_tt": ')
    with pytest.raises(plot_training.TraceError):
        plot_training.load_turn(garbled, "block_tt")
    with pytest.raises(plot_training.TraceError):
        plot_training.load_turn(results(tmp_path, name="block_ff_cold"), "block_tt")
    with pytest.raises(plot_training.TraceError):
        plot_training.load_turn(results(tmp_path, ok=False), "block_tt")
    with pytest.raises(plot_training.TraceError):
        plot_training.load_turn(results(tmp_path), "block_tt", phase="0.8")


def test_plot_written_from_a_results_file(tmp_path):
    out = tmp_path / "training.png"
    assert plot_training.main([str(results(tmp_path)), "--run", "test", "--out", str(out)]) == 0
    assert out.stat().st_size > 1000
    assert plot_training.main([str(tmp_path / "none.json"), "--run", "test",
                               "--out", str(tmp_path / "other.png")]) == 1
    assert not (tmp_path / "other.png").exists()
