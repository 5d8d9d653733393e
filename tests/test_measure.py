"""Known answers for the lane's measurements (kusk.measure, kusk.prbs)."""

import numpy as np
import pytest

from kusk import measure as m
from kusk.prbs import bytes_of, prbs7


def test_prbs7_period_and_balance():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64  # a maximal-length sequence has one more 1 than 0
    with pytest.raises(ValueError):
        prbs7(8, seed=0)


def test_bytes_first_bit_is_bit0():
    assert bytes_of([1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0]) == [1, 2]
    assert bytes_of([0, 0, 0, 0, 0, 0, 0, 1]) == [128]


def test_sample_interpolates_and_refuses_outside():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 0.0])
    assert m.sample(t, v, [0.5, 1.5]) == pytest.approx([1.0, 1.0])
    with pytest.raises(m.MeasureError):
        m.sample(t, v, [2.5])
    with pytest.raises(m.MeasureError):
        m.sample(t, v[:2], [0.5])
    with pytest.raises(m.MeasureError):
        m.sample(t, np.array([0.0, np.nan, 0.0]), [0.5])


def test_crossings_tell_rise_from_fall():
    t = np.linspace(0.25, 4.25, 401)
    v = np.sin(2 * np.pi * t / 2)  # period 2: rises through 0 at 2 and 4, falls at 1 and 3
    rise = m.crossings(t, v, 0.0, "rise")
    fall = m.crossings(t, v, 0.0, "fall")
    assert rise == pytest.approx([2.0, 4.0], abs=1e-3)
    assert fall == pytest.approx([1.0, 3.0], abs=1e-3)
    with pytest.raises(m.MeasureError):
        m.crossings(t, v, 0.0, "up")


def test_eye_height_known_three_level_trace():
    # A known three-level trace: far bit +-100 mV plus a residual echo of +-10 mV.
    far = np.array([1, 0, 1, 1, 0, 0, 1, 0])
    echo = np.array([1, 1, 0, 1, 0, 1, 0, 0]) * 2 - 1
    values = 0.1 * (2 * far - 1) + 0.01 * echo
    assert m.eye_height(values, far) == pytest.approx(0.18)  # 2 x (100 - 10) mV
    # swapping the bits' sense closes the eye: a swapped sign is caught
    assert m.eye_height(values, 1 - far) == pytest.approx(-0.22)
    with pytest.raises(m.MeasureError):
        m.eye_height(values, np.ones_like(far))
    with pytest.raises(m.MeasureError):
        m.eye_height(values, far[:-1])
    with pytest.raises(m.MeasureError):
        m.eye_height(values, np.full_like(far, 2))


def test_worst_in_both_orders():
    assert m.worst(0.12, 0.08) == 0.08
    assert m.worst(0.08, 0.12) == 0.08
    with pytest.raises(m.MeasureError):
        m.worst()
    with pytest.raises(m.MeasureError):
        m.worst(0.1, float("nan"))


def test_echo_rejection_known_ratio_and_order():
    rng = np.random.default_rng(7)
    pattern = rng.choice([-1.0, 1.0], 32)
    off = 0.3 * pattern                 # 600 mV pp
    cal = 0.3 * pattern / 20 + 0.005    # 30 mV pp and an offset, which pp ignores
    assert m.echo_rejection_db(off, cal) == pytest.approx(20 * np.log10(20))
    assert m.echo_rejection_db(cal, off) == pytest.approx(-20 * np.log10(20))
    # a factor of 2 in the residual moves the figure by 6 dB
    assert m.echo_rejection_db(off, 2 * cal) == pytest.approx(20 * np.log10(10), abs=1e-9)
    with pytest.raises(m.MeasureError):
        m.echo_rejection_db(off[:4], cal[:4])
    with pytest.raises(m.MeasureError):
        m.echo_rejection_db(off, np.zeros(32))
    with pytest.raises(m.MeasureError):
        m.echo_rejection_db(off, np.full(32, np.nan))


def test_compare_bits_finds_lag_and_counts_errors():
    sent = prbs7(200, seed=0x25)
    received = np.concatenate([np.zeros(5, int), sent])
    assert m.compare_bits(sent, received, range(20)) == (0, 200, 5)
    bad = received.copy()
    bad[[20, 90]] ^= 1
    assert m.compare_bits(sent, bad, range(20)) == (2, 200, 5)
    # a received stream that starts later than the sent one aligns at a negative lag
    assert m.compare_bits(sent, sent[7:], range(-10, 10)) == (0, 193, -7)


def test_compare_bits_skips_unsent_positions():
    sent = prbs7(160, seed=0x11).astype(int)
    sent[:32] = -1  # the far end was parked for 32 UI
    received = np.concatenate([np.ones(3, int), np.where(sent < 0, 1, sent)])
    errors, compared, lag = m.compare_bits(sent, received, range(10))
    assert (errors, compared, lag) == (0, 128, 3)


def test_compare_bits_refuses_garbage():
    sent = prbs7(50)
    with pytest.raises(m.MeasureError):
        m.compare_bits(sent, np.array([0, 1, 2]), range(4))
    with pytest.raises(m.MeasureError):
        m.compare_bits(np.array([0, 3]), sent, range(4))
    with pytest.raises(m.MeasureError):
        m.compare_bits(sent, sent, range(4), least=500)


def test_mean_power_known_answer():
    t = np.array([0.0, 1e-9, 2e-9])
    i = np.array([1e-3, 1e-3, 3e-3])
    assert m.mean_power(t, i, 1.2, 0.0, 1e-9) == pytest.approx(1.2e-3)
    assert m.mean_power(t, i, 1.2, 1e-9, 2e-9) == pytest.approx(2.4e-3)
    with pytest.raises(m.MeasureError):
        m.mean_power(t, i, 1.2, 0.0, 3e-9)
