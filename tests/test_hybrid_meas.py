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
