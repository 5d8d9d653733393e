"""Known answers for the lane bench's own pieces (kusk.lane): sources, code choice, alignment."""

import re

import numpy as np
import pytest

from kusk import lane, measure

UI = lane.UI


def test_pwl_bits_edges_and_parking():
    pts = lane.pwl_bits([1, 1, 0, -1, 1], t0=1e-9, ui=UI, v1=1.2, v0=0.0, edge=50e-12, idle=0.6)
    assert pts[0] == (0.0, 1.2)
    # a 1 -> 0 edge at the start of bit 2, then parked mid at bit 3, then 1 at bit 4
    assert pts[1] == pytest.approx((1e-9 + 2 * UI, 1.2))
    assert pts[2] == pytest.approx((1e-9 + 2 * UI + 50e-12, 0.0))
    assert pts[4] == pytest.approx((1e-9 + 3 * UI + 50e-12, 0.6))
    assert pts[-1] == pytest.approx((1e-9 + 4 * UI + 50e-12, 1.2))


def test_code_bits_lsb_first_and_range():
    assert lane.code_bits(5, 4) == [1, 0, 1, 0]
    assert lane.code_bits(16, 5) == [0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        lane.code_bits(32, 5)
    with pytest.raises(ValueError):
        lane.code_bits(-1, 5)


def test_choose_dly_modulo_one_ui():
    table = 1.6e-9 + 8e-12 * np.arange(128)
    # wanted: 212 ps after a clock edge, modulo one UI
    code, err = lane.choose_dly(lambda c: table[c], 212e-12)
    assert ((table[code] - 212e-12) % UI) < 4.1e-12 or ((table[code] - 212e-12) % UI) > UI - 4.1e-12
    assert err <= 4e-12
    # a wanted offset one UI later is the same instant for a half-rate pair of slicers
    assert lane.choose_dly(lambda c: table[c], 212e-12 + UI)[0] == code
    # a steeper table moves the choice: a factor of 2 in the step is caught
    code2, _ = lane.choose_dly(lambda c: 1.6e-9 + 16e-12 * c, 212e-12)
    assert code2 != code


def test_txd_sources_change_on_rising_edges():
    bits = np.array([1, 0, 0, 0, 0, 0, 0, 0] + [0, 1, 0, 0, 0, 0, 0, 0] * 5)
    texts, sent = lane.txd_sources(3e-9, 3e-9 + 3 * 4 * lane.TCK, bits, 1.2)
    assert list(sent[:16]) == list(bits[:16])
    times = [float(x) for x in re.findall(r"([\d.]+e[-+]\d+) ", texts[0])]
    # txd0 is 1 in word 0 only: it rises at the first ck200_tx rising edge and falls one period later
    assert any(abs(t - 3e-9) < 1e-15 for t in times)
    assert any(abs(t - (3e-9 + 4 * lane.TCK)) < 1e-15 for t in times)
    assert not any(abs(t - (3e-9 + 2 * lane.TCK)) < 1e-12 for t in times)  # never on a falling edge


def synthetic_plan(delay):
    plan = lane.Plan()
    t = np.arange(plan.t_still_end, plan.t_still_end + 100 * UI, UI / 2)
    inst = t + 0.5 * UI
    bits = lane.far_bit_at(plan, inst, delay)
    values = np.where(bits == 1, 0.1, -0.1)
    return plan, inst, values, bits


def test_align_far_finds_the_delay_window():
    plan, inst, values, bits = synthetic_plan(1.3 * UI)
    delay, found = lane.align_far(plan, inst, values)
    use = found >= 0
    assert np.array_equal(found[use], bits[use])
    assert measure.eye_height(values[use], found[use]) == pytest.approx(0.2)


def test_align_far_refuses_no_bits():
    plan = lane.Plan()
    with pytest.raises(measure.MeasureError):
        lane.align_far(plan, np.array([1e-9, 2e-9]), np.array([0.1, -0.1]))
