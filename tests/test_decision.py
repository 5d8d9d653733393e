"""Known answers for the decision-level lane model (model.decision)."""

import json
from pathlib import Path

import numpy as np
import pytest

from model.codes import PATTERN_HALF, code_of, own_phases, pattern_level
from model.decision import Codes, DecisionLane, residual_dc, sampled, shp_ratio, synthetic
from model.params import STEPS, LaneParams, ParamsError

N = 16 * STEPS


def bare(**pulses):
    """Parameters with every pulse zero and every threshold zero unless given."""
    zero = np.zeros(N)
    params = LaneParams(
        corner="tt", source="case",
        far_pulse=pulses.get("far_pulse", {0: zero, 1: zero}),
        echo_off_pulse=pulses.get("echo_off_pulse", np.zeros((8, N))),
        rep_pulse=pulses.get("rep_pulse", np.zeros((8, N))),
        rep_gain=pulses.get("rep_gain", np.ones(32)),
        next_pulse=pulses.get("next_pulse", []),
        thresholds=pulses.get("thresholds", {"e": np.zeros(32), "o": np.zeros(32)}),
        delay=np.zeros(128))
    return params.check()


def test_far_bit_at_its_latency_and_level():
    far = np.zeros(N)
    far[2 * STEPS + 10] = 0.2
    lane = DecisionLane(bare(far_pulse={0: far, 1: far}), noise=0.0, far_latency=5)
    bits = np.random.default_rng(3).integers(0, 2, 200)
    lane.send_far(bits)
    lane.send_own(np.zeros(200))
    v = lane.inputs(20, 100, Codes())
    assert np.allclose(v, 0.2 * (bits[15:115] - 0.5))
    assert np.array_equal(lane.decide(20, 100, Codes()), bits[15:115])


@pytest.mark.parametrize("phase, sample", [(0.0, 0), (0.25, 16), (0.5, 32), (0.9, 58)])
def test_echo_sampled_at_the_phase(phase, sample):
    echo = np.zeros((8, N))
    echo[:, :STEPS] = np.arange(STEPS) * 1e-3
    lane = DecisionLane(bare(echo_off_pulse=echo), phase=phase, noise=0.0, own_latency=4)
    own = np.zeros(64)
    own[30] = 1
    lane.send_own(own)
    lane.send_far(np.full(64, 0.5))
    v = lane.inputs(34, 2, Codes(rep_en=0))
    assert v[0] == pytest.approx(0.5 * sample * 1e-3)
    assert v[1] == pytest.approx(-0.5 * sample * 1e-3)


def test_replica_subtracts_with_its_gain():
    echo = np.zeros((8, N))
    echo[:, STEPS] = 0.4
    gain = 1.0 + 0.02 * (np.arange(32) - 16)
    lane = DecisionLane(bare(echo_off_pulse=echo, rep_pulse=echo, rep_gain=gain), noise=0.0,
                        own_latency=0)
    lane.send_own(np.ones(8))
    lane.send_far(np.full(8, 0.5))
    assert lane.inputs(3, 1, Codes(rep_en=0))[0] == pytest.approx(0.2)
    assert lane.inputs(3, 1, Codes(trim=16))[0] == pytest.approx(0.0)
    assert lane.inputs(3, 1, Codes(trim=21))[0] == pytest.approx(-0.02)
    assert lane.inputs(3, 1, Codes(trim=11))[0] == pytest.approx(0.02)


@pytest.mark.parametrize("os_e, os_o, byte", [(10, 20, 0xAA), (20, 10, 0x55)])
def test_slicers_alternate_in_the_byte(os_e, os_o, byte):
    step = 3e-3 * (np.arange(32) - 16)
    lane = DecisionLane(bare(thresholds={"e": step, "o": step}), noise=0.0)
    lane.send_own(np.zeros(64))
    lane.send_far(np.full(64, 0.5))
    assert lane.byte(5, Codes(os_e=os_e, os_o=os_o)) == byte


@pytest.mark.parametrize("own, expect", [(0, 0.1), (1, 0.06)])
def test_far_pulse_follows_the_near_state(own, expect):
    p0, p1 = np.zeros(N), np.zeros(N)
    p0[7], p1[7] = 0.2, 0.12
    lane = DecisionLane(bare(far_pulse={0: p0, 1: p1}), noise=0.0, far_latency=0,
                        own_latency=0)
    lane.send_far(np.ones(16))
    lane.send_own(np.full(16, own))
    assert lane.inputs(8, 1, Codes())[0] == pytest.approx(expect)


def test_noise_is_seeded_and_sized():
    def ones(seed, noise):
        lane = DecisionLane(bare(thresholds={"e": np.full(32, 1.5e-3), "o": np.full(32, 1.5e-3)}),
                            seed=seed, noise=noise)
        lane.send_own(np.zeros(20000))
        lane.send_far(np.full(20000, 0.5))
        return lane.decide(100, 19000, Codes())

    assert np.array_equal(ones(7, 1.5e-3), ones(7, 1.5e-3))
    assert not np.array_equal(ones(7, 1.5e-3), ones(8, 1.5e-3))
    assert ones(7, 1.5e-3).mean() == pytest.approx(0.1587, abs=0.01)
    assert ones(7, 3.0e-3).mean() == pytest.approx(0.3085, abs=0.01)


def test_aggressors_still_until_sent():
    glitch = np.zeros(N)
    glitch[STEPS] = 0.01
    lane = DecisionLane(bare(next_pulse=[glitch]), noise=0.0, own_latency=0)
    lane.send_own(np.zeros(16))
    lane.send_far(np.full(16, 0.5))
    assert lane.inputs(4, 1, Codes())[0] == 0.0
    lane.send_aggressor(0, np.ones(16))
    assert lane.inputs(4, 1, Codes())[0] == pytest.approx(0.005)


def test_synthetic_matches_where_typed():
    params = synthetic(match_trim=17.3, match_shp=1.5)
    dc = [residual_dc(params, t, 1) for t in range(32)]
    assert dc[17] > 0 > dc[18] and abs(dc[17]) < abs(dc[18])
    assert (dc[16] - dc[17]) / 3.3e-3 == pytest.approx(4.5, abs=0.2)
    assert shp_ratio(0) == pytest.approx(0.75) and shp_ratio(3) == pytest.approx(1.35)
    assert shp_ratio(1) == pytest.approx(0.75 * 1.8 ** (1 / 3))

    # a slower replica (higher branch index) lags the pad after a rising edge: early less late > 0
    def early_less_late(params, shp):
        step = np.cumsum(sampled(params.residual_pulse(17, shp), 16))
        return step[2] - step[6]

    assert early_less_late(params, 1) < 0 < early_less_late(params, 2)
    later = synthetic(match_shp=2.5)
    assert early_less_late(later, 2) < 0 < early_less_late(later, 3)

    # the node level leaves the pulses as they are
    assert np.array_equal(params.rep_pulse[:4], params.rep_pulse[4:])
    assert np.array_equal(params.echo_off_pulse[2], params.echo_off_pulse[6])
    assert not np.array_equal(params.rep_pulse[1], params.rep_pulse[2])
    assert "drv_z_code" not in params.figures
    assert synthetic(drv_z=2).figures["drv_z_code"] == 2


# SHAPE CONVENTION
CASES = Path(__file__).resolve().parent / "cases" / "logic"


def logic_difference(params, shp, phase=0.25):
    """Early less late after rising edges less the same after falling edges, in DAC codes, summed
    over both slicers, with trim at its static match. Early is each slicer's first position at
    least 1 UI after the own edge and late 4 UI after that, so a replica that lags the pad gives a
    positive figure."""
    trim = int(np.argmin([abs(residual_dc(params, t, shp)) for t in range(32)]))
    residual = params.residual_pulse(trim, shp)
    d = 0.0
    for name, parity in (("e", 0), ("o", 1)):
        first = own_phases(params, phase)[name] + parity
        while first < 1:
            first += 2
        thr = params.thresholds[name]
        for sign, shift in ((1, 0), (-1, PATTERN_HALF)):
            early = code_of(thr, pattern_level(residual, first + shift))
            late = code_of(thr, pattern_level(residual, first + shift + 4))
            d += sign * (early - late)
    return d


@pytest.mark.parametrize("match, below, above", [(0.6, 0, 1), (1.5, 1, 2), (2.6, 2, 3)])
def test_synthetic_difference_rises_through_the_match(match, below, above):
    params = synthetic(match_shp=match)
    for level in (0, 4):
        d = [logic_difference(params, level + k) for k in range(4)]
        assert np.all(np.diff(d) > 0)
        assert d[below] < 0 < d[above]
        if match == 1.5:
            assert d[0] == pytest.approx(-12.5, rel=0.15)
            assert d[3] == pytest.approx(5.9, rel=0.15)


@pytest.mark.parametrize("corner, phase", [("tt", 0.1875), ("ss_hot", 0.25), ("ff_cold", 0.625)])
def test_block_run_difference_rises_with_the_branch_index(corner, phase):
    """The circuits switch in more branch capacitance at a higher branch index; the synthetic
    parameters must follow the same direction. The files come from block runs of the circuit
    before the node level and the branch index were split, read here with the new meaning."""
    params = LaneParams.from_json(CASES / f"params_{corner}.json")
    for level in (0, 4):
        assert logic_difference(params, level, phase) < logic_difference(params, level + 3, phase)
    assert next(iter(json.loads((CASES / f"params_{corner}.json").read_text()))) == "generated_by"


def test_garbled_input_fails(tmp_path):
    params = synthetic()
    lane = DecisionLane(params, noise=0.0)
    with pytest.raises(ValueError):
        lane.send_own([0, 1, 0.3])
    lane.send_own(np.zeros(16))
    with pytest.raises(IndexError):
        lane.inputs(30, 1, Codes())
    lane.send_far(np.zeros(16))
    with pytest.raises(ValueError):
        lane.inputs(8, 1, Codes(os_e=32))
    with pytest.raises(ValueError):
        lane.inputs(8, 1, Codes(trim=-1))
    with pytest.raises(ValueError):
        DecisionLane(params, phase=1.0)
    with pytest.raises(TypeError):
        DecisionLane({"corner": "tt"})
    broken = synthetic()
    broken.rep_gain = np.full(31, 1.0)
    with pytest.raises(ParamsError):
        DecisionLane(broken)
    with pytest.raises(ParamsError):
        LaneParams.from_json(tmp_path / "missing.json")
    path = tmp_path / "garbled.json"
    path.write_text("{\"corner\": \"tt\", \"far_pulse\": [1, 2")
    with pytest.raises(ParamsError):
        LaneParams.from_json(path)
    params.to_json(tmp_path / "good.json", "tests/test_decision.py")
    data = json.loads((tmp_path / "good.json").read_text())
    data["thresholds"]["e"][3] = None
    path.write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        LaneParams.from_json(path)


# THE LOGIC BENCH'S OWN PARTS (rtl/tb)
def bench_modules():
    import sys
    from pathlib import Path
    tb = str(Path(__file__).resolve().parents[1] / "rtl" / "tb")
    if tb not in sys.path:
        sys.path.insert(0, tb)
    import bench
    import run
    return bench, run


def test_bench_prbs7_is_the_lanes():
    from kusk.prbs import prbs7
    bench, _ = bench_modules()
    source = bench.Prbs7(0x7F)
    assert [source.bit() for _ in range(254)] == list(prbs7(254, seed=0x7F))


def test_bench_sources_send_marker_then_data():
    bench, _ = bench_modules()

    def words(source, count, width=16):
        bits = sum((source.next_byte() for _ in range(count * width // 8)), [])
        return [sum(b << i for i, b in enumerate(bits[k:k + width]))
                for k in range(0, len(bits), width)]

    full = words(bench.DataSource(), 18)
    assert full[:16] == [bench.MARKER] * 16 and full[16] != bench.MARKER
    half = words(bench.DataSource(half=True), 17, width=32)
    doubled = sum(3 << (2 * i) for i in range(16) if bench.MARKER >> i & 1)
    assert half[:16] == [doubled] * 16 and half[16] != doubled
    pattern = words(bench.PatternSource(0x11), 40)
    assert set(pattern) == {0x00FF, 0xFF00}
    assert pattern != words(bench.PatternSource(0x6C), 40)


def test_bench_report_counts_and_fails_on_missing_runs(capsys):
    _, run = bench_modules()
    passed = {"checks": [["done", True, ""]]}
    failed = {"checks": [["done", True, ""], ["trim", False, "trim 31"]]}
    names = ["a", "unmatchable_strong", "unmatchable_weak"]
    results = {"cases": {"a": failed, "unmatchable_strong": passed, "unmatchable_weak": passed},
               "reset_unknown_bits": 0, "reset_unknown_bits_before": 40}
    assert run.report(results, names, [0, 0]) == 0
    out = capsys.readouterr().out
    assert "failures = 1" in out and "case_a = 0" in out
    assert "unmatchable_replica_flagged = 1" in out

    results["cases"]["unmatchable_weak"] = failed
    run.report(results, names, [0, 0])
    assert "unmatchable_replica_flagged = 0" in capsys.readouterr().out

    del results["cases"]["a"]
    assert run.report(results, names, [0, 0]) == 1
    assert "failures = 2" in capsys.readouterr().out
    results["cases"]["a"] = passed
    results["reset_unknown_bits_before"] = 0
    assert run.report(results, names, [0, 0]) == 1
    results["reset_unknown_bits_before"] = 40
    assert run.report(results, names, [0, 1]) == 1
    assert run.part_of(list("abcde"), 2) == [["a", "c", "e"], ["b", "d"]]


def test_bench_lane_worst_phase_has_the_lowest_rejection(monkeypatch):
    bench_modules()
    import test_logic
    monkeypatch.setattr(test_logic, "codes_by_search", lambda params, phase: {"trim": 16, "shp": 3})
    for worst in (3, 12):
        def rejection(params, trim, shp, phase, worst=worst):
            return 30.0 + phase - 5.0 * (round(phase * 16) == worst)
        monkeypatch.setattr(test_logic, "rejection_db", rejection)
        assert test_logic.lane_worst_phase(None) == worst / 16


def test_bench_pattern_seeds_start_one_sequence_at_other_points():
    bench, _ = bench_modules()

    def inversions(seed, count):
        source = bench.PatternSource(seed)
        periods = []
        for _ in range(count):
            first, second = source.next_byte(), source.next_byte()
            assert {tuple(first), tuple(second)} == {(0,) * 8, (1,) * 8}
            periods.append(first[0])
        return periods

    a = inversions(0x5B, 254)
    b = inversions(0x26, 254)
    assert a[:16] != b[:16]
    shifts = [k for k in range(127) if a[k:k + 127] == b[:127]]
    assert len(shifts) == 1 and shifts[0] != 0
