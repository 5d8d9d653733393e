"""Known answers for the slicer bench's figures (testbenches/slicer_post.py)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("slicer_post", ROOT / "testbenches/slicer_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

CODES = [0, 7, 8, 15, 16, 23, 24, 31]
GAIN = {0: 1.5, 1: 1.2}


def transfer(code, raw, step=2.0, big=None):
    """pad - rep threshold (mV) of a DAC with 2 mV steps; big = (carry, size) makes the step
    into code `carry` that size instead."""
    value = raw + (code - 16) * step
    if big is not None and code >= big[0]:
        value += big[1] - step
    return value


def log(raw=(1.0, -2.0), raw0=(3.0, -1.0), trimmed=None, big=None, gain=GAIN, drop=None, extra=()):
    """A run.log as the deck writes it. trimmed[(slicer, near, partner)] = (code, mV)."""
    if trimmed is None:
        trimmed = {(s, n, p): (16, 0.5 * p) for s in (0, 1) for n in (1, 0) for p in (1, -1)}
    lines, index = ["Circuit: slicer bench", "Note: no compatibility mode selected"], 0
    for slicer in (0, 1):
        for code in CODES:
            value = transfer(code, raw[slicer], big=big if slicer == 0 else None)
            lines.append(f"threshold {index} slicer {slicer} near 1 code {code} partner 1 x_mv {value}")
            index += 1
    for slicer in (0, 1):
        lines.append(f"threshold {index} slicer {slicer} near 0 code 16 partner 1 x_mv {raw0[slicer]}")
        index += 1
    for near in (1, 0):
        for slicer in (0, 1):
            for partner in (1, -1):
                code, value = trimmed[(slicer, near, partner)]
                lines.append(f"threshold {index} slicer {slicer} near {near} code {code} partner {partner} x_mv {value}")
                index += 1
    lines += [f"fe_gain near0 {gain[0]} near1 {gain[1]}", "run searches 26 carries 0", *extra]
    if drop is not None:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n"


def run(text):
    return post.figures(post.parse(text))


def test_known_answers():
    f = run(log())
    # raw: mean over the near states of gain times threshold at code 16, signed
    assert f["offset_raw_mv"] == pytest.approx((1.5 * 3.0 + 1.2 * 1.0) / 2)
    assert f["offset_raw_o_mv"] == pytest.approx((1.5 * -1.0 + 1.2 * -2.0) / 2)
    assert f["trim_step_mv"] == pytest.approx(2.4)
    assert f["trim_step_min_mv"] == pytest.approx(2.4)
    # 16 codes below and 15 above code 16, 2 mV each, at gain 1.2
    assert f["trim_range_mv"] == pytest.approx(15 * 2.4)
    assert f["offset_trimmed_mv"] == pytest.approx(1.5 * 0.5)
    assert f["partner_shift_mv"] == pytest.approx(1.5 * 1.0)
    assert set(f) == {"offset_raw_mv", "offset_raw_o_mv", "trim_range_mv", "trim_step_mv",
                      "trim_step_min_mv", "offset_trimmed_mv", "partner_shift_mv"}


def test_large_and_backward_carries():
    # code 16 and above move up by 3 mV more: the 15/16 step is 5 mV of pad - rep
    f = run(log(big=(16, 5.0)))
    assert f["trim_step_mv"] == pytest.approx(1.2 * 5.0)
    assert f["trim_step_min_mv"] == pytest.approx(2.4)
    # a leg on the wrong side: the 15/16 step goes backwards
    f = run(log(big=(16, -2.0)))
    assert f["trim_step_min_mv"] == pytest.approx(1.2 * -2.0)
    assert f["trim_step_mv"] == pytest.approx(2.4)
    # the same at the 23/24 carry
    f = run(log(big=(24, 4.0)))
    assert f["trim_step_mv"] == pytest.approx(1.2 * 4.0)


def test_worst_is_taken_in_either_order():
    base = {(s, n, p): (16, 0.5 * p) for s in (0, 1) for n in (1, 0) for p in (1, -1)}
    for worst in [(0, 1, 1), (1, 0, -1), (1, 1, -1), (0, 0, 1)]:
        trimmed = dict(base)
        code, _ = trimmed[worst]
        trimmed[worst] = (code, -4.0)
        f = run(log(trimmed=trimmed))
        near = worst[1]
        assert f["offset_trimmed_mv"] == pytest.approx(GAIN[near] * 4.0)
        other = -worst[2]
        assert f["partner_shift_mv"] == pytest.approx(GAIN[near] * abs(-4.0 - 0.5 * other))


def test_range_takes_the_smaller_end():
    low = run(log(raw=(0.0, 0.0)))["trim_range_mv"]
    assert low == pytest.approx(1.2 * 30.0)
    # raise code 0 of both slicers by 6 mV: the lower end shrinks to 26 mV of pad - rep
    text = log(raw=(0.0, 0.0)).replace("code 0 partner 1 x_mv -32.0", "code 0 partner 1 x_mv -26.0")
    assert run(text)["trim_range_mv"] == pytest.approx(1.2 * 26.0)
    # lower code 31 instead: the upper end shrinks
    text = log(raw=(0.0, 0.0)).replace("code 31 partner 1 x_mv 30.0", "code 31 partner 1 x_mv 25.0")
    assert run(text)["trim_range_mv"] == pytest.approx(1.2 * 25.0)


def test_gain_of_each_near_state():
    f = run(log(gain={0: 2.0, 1: 1.0}))
    assert f["offset_raw_mv"] == pytest.approx((2.0 * 3.0 + 1.0 * 1.0) / 2)
    assert f["trim_step_mv"] == pytest.approx(2.0)


@pytest.mark.parametrize("drop", ["fe_gain", "threshold 3 ", "threshold 16 ", "threshold 25 ", "run searches"])
def test_missing_lines_fail(drop):
    with pytest.raises(post.PostError):
        run(log(drop=drop))


@pytest.mark.parametrize("extra", [["unresolved 4 slicer 0 near 1 code 15 partner 1"],
                                   ["Error: no such vector"],
                                   ["threshold 3 slicer 0 near 1 code 15 partner 1 x_mv 0.1"],
                                   ["fe_gain near0 1.0 near1 1.0"]])
def test_bad_runs_fail(extra):
    with pytest.raises(post.PostError):
        run(log(extra=extra))


def test_non_positive_gain_fails():
    with pytest.raises(post.PostError):
        run(log(gain={0: 1.5, 1: -1.2}))


def test_transfer_with_partner_zero_fails():
    text = log().replace("threshold 5 slicer 0 near 1 code 23 partner 1", "threshold 5 slicer 0 near 1 code 23 partner -1")
    with pytest.raises(post.PostError):
        run(text)


def test_trimmed_codes_of_a_pair_must_agree():
    trimmed = {(s, n, p): (16, 0.5 * p) for s in (0, 1) for n in (1, 0) for p in (1, -1)}
    trimmed[(1, 0, -1)] = (17, -0.5)
    with pytest.raises(post.PostError):
        run(log(trimmed=trimmed))


def test_garbled_number_fails():
    text = log().replace("x_mv 1.0\n", "x_mv 1.0.3\n", 1)
    with pytest.raises(post.PostError):
        run(text)


def test_run_log_is_read(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log())
    post.main(tmp_path)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["trim_step_mv"]) == pytest.approx(2.4)


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(post.PostError):
        post.main(tmp_path)


# ---- carry run (carries=1): every os2 carry and 7/8, 15/16, 23/24 at both near states ----
NEAR1_CODES = [0, 3, 4, 7, 8, 11, 12, 15, 16, 19, 20, 23, 24, 27, 28, 31]
NEAR0_CODES = NEAR1_CODES


def carry_log(bumps=(), gain=GAIN, drop=None, extra=(), searches=64, kind=1):
    """A carry run's run.log with 2 mV steps of pad - rep; bumps = [(slicer, near, code, mV)] moves
    that code and every code above it in that slicer and near state, so the step into `code` grows
    by mV."""
    def value(slicer, near, code):
        shift = sum(mv for s, n, c, mv in bumps if (s, n) == (slicer, near) and code >= c)
        return (code - 16) * 2.0 + 3.0 * (1 - near) + shift

    lines, index = ["Circuit: slicer bench"], 0
    for near, codes in ((1, NEAR1_CODES), (0, NEAR0_CODES)):
        for slicer in (0, 1):
            for code in codes:
                lines.append(f"threshold {index} slicer {slicer} near {near} code {code} partner 1 "
                             f"x_mv {value(slicer, near, code)}")
                index += 1
    lines += [f"fe_gain near0 {gain[0]} near1 {gain[1]}", f"run searches {searches} carries {kind}", *extra]
    if drop is not None:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n"


def test_carry_run_known_answers():
    # 2 mV of pad - rep a code: near static 0 (gain 1.5) gives the largest step, near static 1
    # (gain 1.2) the smallest
    f = run(carry_log())
    assert set(f) == {"trim_step_carries_mv", "trim_step_carries_min_mv"}
    assert f["trim_step_carries_mv"] == pytest.approx(3.0)
    assert f["trim_step_carries_min_mv"] == pytest.approx(2.4)


def test_carry_run_reads_every_os2_carry():
    for code in (4, 12, 20, 28):
        for slicer in (0, 1):
            for near in (0, 1):
                f = run(carry_log(bumps=[(slicer, near, code, 1.0)]))
                assert f["trim_step_carries_mv"] == pytest.approx(GAIN[near] * 3.0)
                f = run(carry_log(bumps=[(slicer, near, code, -1.5)]))
                assert f["trim_step_carries_min_mv"] == pytest.approx(GAIN[near] * 0.5)


def test_carry_run_reads_the_large_carries_at_both_near_states():
    for code in (8, 16, 24):
        f = run(carry_log(bumps=[(1, 0, code, 0.8)]))
        assert f["trim_step_carries_mv"] == pytest.approx(1.5 * 2.8)


def test_carry_run_leaves_steps_within_a_binary_run_out():
    # a larger step into code 3 or 31 is not a carry the run reads
    f = run(carry_log(bumps=[(0, 1, 31, 5.0)]))
    assert f["trim_step_carries_mv"] == pytest.approx(3.0)


def test_carry_run_takes_the_worst_in_either_order():
    one = [(0, 0, 20, 1.0), (1, 1, 4, 2.0)]
    for bumps in (one, one[::-1]):
        f = run(carry_log(bumps=bumps))
        assert f["trim_step_carries_mv"] == pytest.approx(max(1.5 * 3.0, 1.2 * 4.0))
    two = [(0, 1, 28, -1.0), (1, 0, 12, -1.5)]
    for bumps in (two, two[::-1]):
        f = run(carry_log(bumps=bumps))
        assert f["trim_step_carries_min_mv"] == pytest.approx(min(1.2 * 1.0, 1.5 * 0.5))
    f = run(carry_log(bumps=[(0, 1, 12, 2.0)], gain={0: 1.2, 1: 1.5}))
    assert f["trim_step_carries_mv"] == pytest.approx(1.5 * 4.0)


def test_carry_run_step_goes_backwards():
    f = run(carry_log(bumps=[(1, 0, 20, -3.0)]))
    assert f["trim_step_carries_min_mv"] == pytest.approx(1.5 * -1.0)


@pytest.mark.parametrize("drop", ["fe_gain", "run searches", "threshold 0 ", "threshold 35 ", "threshold 63 "])
def test_carry_run_missing_lines_fail(drop):
    with pytest.raises(post.PostError):
        run(carry_log(drop=drop))


@pytest.mark.parametrize("extra", [["unresolved 40 slicer 0 near 0 code 12 partner 1"],
                                   ["Error: no such vector"],
                                   ["run searches 64 carries 1"],
                                   ["threshold 64 slicer 0 near 0 code 16 partner 1 x_mv 0.1"]])
def test_carry_run_bad_lines_fail(extra):
    with pytest.raises(post.PostError):
        run(carry_log(extra=extra))


def test_run_kind_must_match_its_thresholds():
    with pytest.raises(post.PostError):
        run(carry_log(kind=0, searches=26))
    with pytest.raises(post.PostError):
        run(carry_log(searches=26))
    with pytest.raises(post.PostError):
        run(log().replace("run searches 26 carries 0", "run searches 64 carries 1"))
    with pytest.raises(post.PostError):
        run(log().replace("run searches 26 carries 0", "run searches 26 carries 2"))


def test_carry_run_code_swapped_fails():
    # a near-static-0 search at a code the run does not hold
    text = carry_log().replace("slicer 1 near 0 code 28 partner", "slicer 1 near 0 code 29 partner")
    with pytest.raises(post.PostError):
        run(text)


def test_carry_run_log_is_read(tmp_path, capsys):
    (tmp_path / "run.log").write_text(carry_log(bumps=[(0, 0, 4, 1.0)]))
    post.main(tmp_path)
    captured = capsys.readouterr()
    printed = dict(line.split(" = ") for line in captured.out.splitlines())
    assert float(printed["trim_step_carries_mv"]) == pytest.approx(4.5)
    assert "steps slicer E near 0: 3/4 4.500" in captured.err
