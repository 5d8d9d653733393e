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


# the walk starts at branch index 2, so 1 is reached from above and 3 from below
@pytest.mark.parametrize("branch", [1, 3])
def test_shape_found_from_either_side(branch):
    for phase in (0.0, 0.3, 0.9):
        found = codes.codes_by_search(params_for(16, branch), phase)
        assert found["shp"] == branch, phase
        assert found["trim"] == 16
        assert not found["echo_timeout"]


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


# an echo matching outside the branch range: a positive d everywhere walks down to index 0, a
# negative one up to index 3
@pytest.mark.parametrize("match, end", [(-3, 0), (6, 3)])
def test_shape_walk_ends_where_d_points(match, end):
    params = params_for(16, match)
    d = [codes.shape_error(params, params.residual_pulse(16, b), 0.3) for b in range(4)]
    assert all(np.sign(d) == (1 if end == 0 else -1))
    found = codes.codes_by_search(params, 0.3)
    assert found["shp"] == end
