"""The stand-in calibration on the model (model.codes): known matches from either side."""

import re
from pathlib import Path

import numpy as np
import pytest

from model import codes
from model.params import SHP_CODES, STEPS, TRIM_CODES

from model.cases import box, lane_params

ROOT = Path(__file__).resolve().parents[1]

RECORD = 16
GAIN = 1.0 + 0.02 * (np.arange(TRIM_CODES) - 16)   # 2 % a trim code


def echo_pulse(tau_ui, swing=0.4, delay=0.3):
    """One-UI difference of an echo step that jumps to 80 % and creeps up the rest with tau_ui,
    so a slower replica (a higher branch index) lags the pad and d rises with the index."""
    age = np.arange(RECORD * STEPS) / STEPS
    s = np.clip(age - delay, 0, None)
    step = swing * (1 - 0.2 * np.exp(-s / tau_ui)) * (age >= delay)
    return step - np.concatenate([np.zeros(STEPS), step[:-STEPS]])


def replica(match_trim, match_branch, tau=1.0, large_node_branch=None):
    """Replica shares whose time constant runs 20 % a branch index and whose strength matches the
    echo at match_trim. With the large node the echo matches at large_node_branch (by default
    at the same index)."""
    large = match_branch if large_node_branch is None else large_node_branch
    index = np.arange(SHP_CODES) % 4
    match = np.where(np.arange(SHP_CODES) < 4, match_branch, large)
    return np.array([echo_pulse(tau * 1.2 ** (k - m)) / GAIN[match_trim]
                     for k, m in zip(index, match)])


def params_for(match_trim, match_branch, offset_e=0.0, offset_o=0.0, drv_z=None,
               large_node_branch=None):
    far = box(0.2, 1.0, 2.0, RECORD)
    params = lane_params(far, echo_off=echo_pulse(1.0),
                         rep=replica(match_trim, match_branch, large_node_branch=large_node_branch),
                         rep_gain=GAIN, offset_e=offset_e, offset_o=offset_o)
    if drv_z is not None:
        params.figures["drv_z_code"] = float(drv_z)
    return params


@pytest.mark.parametrize("trim", [12, 21])
def test_strength_found_from_either_side(trim):
    found = codes.codes_by_search(params_for(trim, 2), 0.3)
    assert found["trim"] == trim
    assert not found["echo_timeout"]


@pytest.mark.parametrize("branch", [0, 1, 2, 3])
def test_shape_found_at_every_index(branch):
    for phase in (0.0, 0.3, 0.9):
        found = codes.codes_by_search(params_for(16, branch), phase)
        assert found["shp"] == branch, phase
        assert found["trim"] == 16
        assert not found["echo_timeout"]


# SHAPE VARIATION
def flat_thresholds(params, step=3.3e-3):
    for name in ("e", "o"):
        params.thresholds[name] = step * (np.arange(32) - 16)
    return params


def test_echo_crossing_where_the_step_passes_mid():
    params = params_for(16, 2)
    # the echo jumps at 0.3 UI; before it the pattern's last run of zeros holds it at -swing/2
    assert codes.echo_crossing(params, 2) == pytest.approx(0.3, abs=1.0 / STEPS)
    params.echo_off_pulse[:] = 0.0
    with pytest.raises(ValueError):
        codes.echo_crossing(params, 2)


def test_crossing_positions_in_time_order():
    params = params_for(16, 2)
    duty = params.duty() / codes.UI
    # E at 0.25 + 2m, O at 1.25 + duty + 2m: the last before 1.1 is E's
    found = codes.crossing_positions(params, 0.25, 1.1)
    assert [name for name, _ in found] == ["e", "o", "e", "o"]
    assert [age for _, age in found] == pytest.approx([0.25, 1.25 + duty, 2.25, 3.25 + duty])
    # and the last before 1.5 is O's
    found = codes.crossing_positions(params, 0.25, 1.5)
    assert [name for name, _ in found] == ["o", "e", "o", "e"]
    assert [age for _, age in found] == pytest.approx([1.25 + duty, 2.25, 3.25 + duty, 4.25])


def test_variation_known_answer():
    params = flat_thresholds(params_for(16, 2))
    positions = [("e", 2.0), ("o", 3.0), ("e", 4.0), ("o", 5.0)]
    # a doublet, +6.6 mV from age 2.5 to 3.5 and -6.6 mV from 3.5 to 4.5
    pulse = np.zeros(RECORD * STEPS)
    age = np.arange(RECORD * STEPS) / STEPS
    pulse[(age >= 2.5) & (age < 3.5)] = 6.6e-3
    pulse[(age >= 3.5) & (age < 4.5)] = -6.6e-3
    # only age 3 sees it: +6.6 mV after the rising edge, -6.6 mV after the falling one, so the
    # swings are 0, 4, 0, 0 codes and the variation 8
    assert codes.shape_variation(params, pulse, positions) == pytest.approx(8.0, abs=1e-9)
    assert codes.shape_variation(params, 2 * pulse, positions) == pytest.approx(16.0, abs=1e-9)
    assert codes.shape_variation(params, -pulse, positions) == pytest.approx(8.0, abs=1e-9)


def test_variation_keeps_the_lower_index_on_a_tie():
    params = params_for(16, 2)
    params.rep_pulse[1] = params.rep_pulse[2]
    params.rep_pulse[0] = 2 * params.rep_pulse[2]
    params.rep_pulse[3] = 2 * params.rep_pulse[2]
    found = codes.codes_by_search(params, 0.3)
    assert found["shp"] == 1


# NODE LEVEL
@pytest.mark.parametrize("trim, drv_z, level", [
    (22, 8, 0), (23, 8, 1),      # 51 / 188 = 0.2713, 52 / 188 = 0.2766
    (13, 2, 0), (14, 2, 1),      # 42 / 158 = 0.2658, 43 / 158 = 0.2722
    (22, 7, 1), (14, 3, 0),      # a lower drv_z raises the scale, a higher one lowers it
    (19, 8, 0),                  # 48 / 188 = 0.255, as at tt and ss_hot
    (25, 8, 1), (17, 2, 1),      # 54 / 188 = 0.287 and 46 / 158 = 0.291, as at ff_cold
    (31, 0, 1), (0, 15, 0)])
def test_node_level_rule(trim, drv_z, level):
    assert codes.node_level(trim, drv_z) == level


def test_node_level_constants_are_the_rtl_ones():
    text = (ROOT / "rtl" / "lane_pkg.sv").read_text()
    rtl = {name: int(value) for name, value in re.findall(r"localparam int (\w+) = (\d+);", text)}
    for name in ("REPLICA_LEGS", "DRIVER_LEGS", "DRIVER_LEGS_PER_CODE", "SCALE_NUMERATOR",
                 "SCALE_DENOMINATOR"):
        assert rtl[name] == getattr(codes, name), name
    reset = re.search(r"shp <= 3'd(\d);", (ROOT / "rtl" / "lane_regs.sv").read_text())
    assert int(reset.group(1)) == codes.START_SHP


@pytest.mark.parametrize("trim, drv_z, level",
                         [(22, None, 0), (23, None, 1), (13, 2, 0), (14, 2, 1)])
def test_turn_sets_the_node_level_from_its_trim(trim, drv_z, level):
    found = codes.codes_by_search(params_for(trim, 2, drv_z=drv_z), 0.3)
    assert found["trim"] == trim
    assert found["shp"] == 4 * level + 2
    assert not found["echo_timeout"]


@pytest.mark.parametrize("trim, expect", [(12, 1), (25, 4 + 3)])
def test_shape_walk_steps_the_branch_index_alone(trim, expect):
    # the echo matches branch 1 with the small node and branch 3 with the large one
    found = codes.codes_by_search(params_for(trim, 1, large_node_branch=3), 0.3)
    assert found["shp"] == expect
    assert found["trim"] == trim


def test_drv_z_from_the_block_runs_or_the_reset_value():
    params = params_for(16, 2)
    assert codes.drv_z_of(params) == 8
    params.figures["drv_z_code"] = 2.0
    assert codes.drv_z_of(params) == 2
    for garbled in (2.5, 16.0, -1.0, "two", None):
        params.figures["drv_z_code"] = garbled
        with pytest.raises((ValueError, TypeError)):
            codes.drv_z_of(params)


@pytest.mark.parametrize("offsets", [(10e-3, -7e-3), (-7e-3, 10e-3)])
def test_offsets_trimmed_to_the_nearest_code(offsets):
    found = codes.codes_by_search(params_for(16, 2, *offsets), 0.3)
    # thresholds step 3.3 mV a code from the raw offset at code 16
    assert found["os_e"] == 16 - round(offsets[0] / 3.3e-3)
    assert found["os_o"] == 16 - round(offsets[1] / 3.3e-3)
    assert not found["offset_timeout"]


def test_unreachable_replica_ends_in_the_flag():
    params = params_for(16, 2)
    params.rep_pulse = params.rep_pulse / 1.6     # needs +60 %, the trim reaches +30 %
    found = codes.codes_by_search(params, 0.3)
    assert found["trim"] == TRIM_CODES - 1
    assert found["echo_timeout"]


def test_code_of_reads_the_fractional_threshold():
    thresholds = 3.3e-3 * (np.arange(32) - 16)
    assert codes.code_of(thresholds, 0.0) == pytest.approx(16)
    assert codes.code_of(thresholds, 1.65e-3) == pytest.approx(16.5)
    assert codes.code_of(thresholds, 1.0) == 31
    assert codes.code_of(thresholds, -1.0) == 0
    assert codes.code_of(-thresholds, 1.65e-3) == pytest.approx(15.5)


# an echo matching outside the branch range ends on the nearer end index, the variation falling
# towards it
@pytest.mark.parametrize("match, end", [(-3, 0), (6, 3)])
def test_shape_ends_on_the_nearer_end(match, end):
    params = params_for(16, match)
    positions = codes.crossing_positions(params, 0.3, codes.echo_crossing(params, 2))
    variation = [codes.shape_variation(params, params.residual_pulse(16, b), positions) for b in range(4)]
    assert np.all(np.diff(variation) > 0) if end == 0 else np.all(np.diff(variation) < 0)
    found = codes.codes_by_search(params, 0.3)
    assert found["shp"] == end



def _linear(zero_at, read, slope=10.0):
    """c1 - c0 falling by `slope` a code and exactly zero at code `zero_at`; `read` collects the
    codes measured."""
    def measure(code):
        read.append(code)
        return slope * (zero_at - code)
    return measure


@pytest.mark.parametrize("start, zero_at, expect_read", [
    (17, 17, [17, 18]),              # a zero at the first reading: one code more, then back
    (15, 17, [15, 16, 17, 18]),      # reached from the positive side: one code past it
    (19, 17, [19, 18, 17]),          # reached from the negative side: ends on it
    (31, 31, [31, 30]),              # a zero at the last code reads negative and steps down
    (29, 31, [29, 30, 31]),
])
def test_walk_takes_a_step_past_an_exact_zero(start, zero_at, expect_read):
    read = []
    code, flag, _ = codes._walk(_linear(zero_at, read), start, TRIM_CODES - 1, 1.0)
    assert (code, flag, read) == (zero_at, False, expect_read)


def test_walk_zero_follows_the_direction():
    # with the share of the other sign a positive reading steps down, and a zero still up
    read = []
    measure = _linear(9, read)
    code, flag, _ = codes._walk(lambda c: -measure(c), 9, TRIM_CODES - 1, -1.0)
    assert (code, flag, read) == (9, False, [9, 10])
