import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TB = str(ROOT / "rtl" / "tb")
if TB not in sys.path:
    sys.path.insert(0, TB)

import bench  # noqa: E402
import run  # noqa: E402
from model.decision import Codes, DecisionLane, load, synthetic  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "logic" / "params_ss_hot.json"


def lanes(params, phase, aggressor_latency=None):
    settings = dict(phase=phase, seed=7, own_latency=11, far_latency=32,
                    aggressor_latency=aggressor_latency)
    return DecisionLane(params, **settings), bench.BenchLane(params, **settings)


def drive(model, own, far, aggressors):
    model.send_own(own)
    model.send_far(far)
    for k, levels in enumerate(aggressors):
        model.send_aggressor(k, levels)


# BENCH LANE AGAINST THE MODEL
# a slow far pulse keeps its oldest taps nonzero, so a far window's every bit counts
SOURCES = {"synthetic": synthetic, "slow far pulse": lambda: synthetic(far_cursor=0.1),
           "block run": lambda: load(PARAMS)}


@pytest.mark.parametrize("source", SOURCES)
@pytest.mark.parametrize("phase", [0.0, 0.3, 0.97])
def test_bench_lane_decides_as_the_model(source, phase):
    params = SOURCES[source]()
    reference, fast = lanes(params, phase)
    rng = np.random.default_rng(3)
    codes = Codes()
    for index in range(1200):
        if index == 600:
            reference.rng = np.random.default_rng(9)
            fast.rng = np.random.default_rng(9)
        if index % 40 == 0:
            codes = Codes(trim=int(rng.integers(0, 32)), shp=int(rng.integers(0, 8)),
                          os_e=int(rng.integers(8, 24)), os_o=int(rng.integers(8, 24)),
                          rep_en=int(index % 200 != 40), fe_en=int(index % 400 != 80))
        own = [float(v) for v in rng.choice([0.0, 0.5, 1.0], 8)]
        far = [float(v) for v in rng.choice([0.0, 0.5, 1.0], 8)]
        if index % 60 < 25:
            far = [0.5] * 8
            if index % 60 == 0:
                far[index // 60 % 8] = 1.0
        aggressors = [[int(v) for v in rng.integers(0, 2, 8)]]
        drive(reference, own, far, aggressors)
        drive(fast, own, far, aggressors)
        if index >= 8:
            first = 8 * (index - 8) + 1
            assert np.array_equal(fast.inputs(first, 8, codes), reference.inputs(first, 8, codes))
            assert fast.byte(index - 8, codes) == reference.byte(index - 8, codes), index


def test_bench_lane_noise_follows_the_generator():
    params = synthetic()
    reference, fast = lanes(params, 0.25)
    reference.noise = fast.noise = 20e-3
    for model in (reference, fast):
        for _ in range(700):
            model.send_own([1, 0, 0, 1, 1, 0, 1, 0])
            model.send_far([0.5] * 8)
    decided = [(reference.byte(k, Codes()), fast.byte(k, Codes())) for k in range(690)]
    assert all(a == b for a, b in decided)
    assert len({a for a, _ in decided}) > 10


def test_bench_lane_refuses_bad_levels_and_codes():
    _, fast = lanes(synthetic(), 0.25)
    with pytest.raises(ValueError):
        fast.send_own([0, 1, 0.3, 1, 0, 1, 0, 1])
    with pytest.raises(ValueError):
        fast.send_far([2] * 8)
    for _ in range(8):
        fast.send_own([1] * 8)
        fast.send_far([0.5] * 8)
    with pytest.raises(ValueError):
        fast.byte(2, Codes(trim=32))
    with pytest.raises(IndexError):
        fast.byte(20, Codes())


# REPORT
def test_report_prints_each_case_cpu(capsys):
    passed = {"checks": [["done", True, ""]], "cpu_s": 4.25}
    slow = {"checks": [["done", True, ""]], "cpu_s": 31.0}
    results = {"cases": {"a": slow, "unmatchable_strong": passed, "unmatchable_weak": passed},
               "reset_unknown_bits": 0, "reset_unknown_bits_before": 40}
    assert run.report(results, ["a", "unmatchable_strong", "unmatchable_weak"], [0, 0, 0]) == 0
    out = capsys.readouterr().out
    assert "# a: 31.0 CPU-s" in out and "# unmatchable_weak: 4.2 CPU-s" in out
    assert "failures = 0" in out


def _results_xml(path, tests, failures, errors=0):
    path.write_text(f'<testsuites><testsuite name="all" tests="{tests}" failures="{failures}" '
                    f'errors="{errors}"><testcase name="logic_cases"/></testsuite></testsuites>')
    return path


def test_cocotb_results_pass_only_without_failures(tmp_path):
    run.passed(_results_xml(tmp_path / "ok.xml", 1, 0))
    for tests, failures, errors in ((1, 1, 0), (1, 0, 1), (2, 1, 0), (0, 0, 0)):
        with pytest.raises(RuntimeError):
            run.passed(_results_xml(tmp_path / f"r{tests}{failures}{errors}.xml", tests, failures, errors))


def test_cocotb_results_missing_or_garbled_fail(tmp_path):
    with pytest.raises(RuntimeError):
        run.passed(tmp_path / "absent.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testsuite tests=")
    with pytest.raises(RuntimeError):
        run.passed(garbled)
