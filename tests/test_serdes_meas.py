"""Tests for kusk.serdes_meas: known answers, both orders where a worst is picked, bad input."""

import numpy as np
import pytest

from kusk import serdes_meas as m

UI = 625e-12


def nrz(bits, ui=UI, t0=1e-9, tr=40e-12, vdd=1.2, dt=1e-12, shifts=None):
    """Piecewise-linear NRZ wave; edge k (before bit k) shifted by shifts[k] if given."""
    t = np.arange(0, t0 + (len(bits) + 2) * ui, dt)
    v = np.full_like(t, vdd * bits[0])
    for k in range(1, len(bits)):
        if bits[k] == bits[k - 1]:
            continue
        tc = t0 + k * ui + (shifts[k] if shifts else 0.0)
        lo, hi = (vdd * bits[k - 1], vdd * bits[k])
        ramp = np.clip((t - (tc - tr / 2)) / tr, 0, 1)
        seg = t >= tc - tr / 2
        v[seg] = lo + (hi - lo) * ramp[seg]
    return t, v


def test_crossings_known_times_and_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert m.crossings(t, v, 0.6, "rise") == pytest.approx([0.5])
    assert m.crossings(t, v, 0.6, "fall") == pytest.approx([2.5])
    assert m.crossings(t, v, 0.3, "both") == pytest.approx([0.25, 2.75])


def test_bytes_to_bits_lsb_first_catches_order():
    assert m.bytes_to_bits([0x01]) == [1, 0, 0, 0, 0, 0, 0, 0]
    assert m.bytes_to_bits([0x01], lsb_first=False) == [0, 0, 0, 0, 0, 0, 0, 1]
    assert m.bytes_to_bits([0xA5, 0x3C]) == [1, 0, 1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 1, 1, 0, 0]
    with pytest.raises(ValueError):
        m.bytes_to_bits([256])


def test_decode_known_sequence_and_start_time():
    words = [0xA5, 0x3C, 0x01, 0xFE]
    bits = [0, 1] * 4 + m.bytes_to_bits(words) + [0, 1, 0, 1]
    t, v = nrz(bits)
    got, first = m.decode_nrz(t, v, UI, 0.6, 0.9e-9, t[-1] - 0.1e-9)
    i = m.find_sequence(got, m.bytes_to_bits(words))
    # the first bit of the words starts 8 UI after t0 = 1 ns, to well under a UI
    assert first + i * UI == pytest.approx(1e-9 + 8 * UI, abs=5e-12)
    # MSB-first order is not found in an LSB-first stream
    with pytest.raises(ValueError):
        m.find_sequence(got, m.bytes_to_bits(words, lsb_first=False))


def test_find_sequence_missing_and_ambiguous():
    with pytest.raises(ValueError):
        m.find_sequence([0, 1, 0, 1], [1, 1])
    with pytest.raises(ValueError):
        m.find_sequence([1, 1, 1], [1, 1])
    with pytest.raises(ValueError):
        m.find_sequence([1], [])


def test_jitter_pp_known_shift():
    bits = [0, 1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0]
    shifts = [0.0] * len(bits)
    shifts[3] = +6e-12   # one edge late by 6 ps
    shifts[9] = -4e-12   # one edge early by 4 ps
    t, v = nrz(bits, shifts=shifts)
    e = m.crossings(t, v, 0.6)
    assert m.jitter_pp(e, UI) == pytest.approx(10e-12, abs=0.5e-12)
    # a clean wave has (near) zero jitter, not a factor-2 answer
    t2, v2 = nrz(bits)
    assert m.jitter_pp(m.crossings(t2, v2, 0.6), UI) < 0.5e-12


def test_jitter_rejects_edges_off_grid_and_too_few():
    with pytest.raises(ValueError):
        m.jitter_pp(np.array([0.0, UI, 2.5 * UI, 4 * UI]), UI)
    with pytest.raises(ValueError):
        m.jitter_pp(np.array([1e-9]), UI)


def test_pair_skew_both_orders():
    a = np.array([1.000e-9, 2.000e-9, 3.000e-9])
    b = np.array([1.004e-9, 1.991e-9, 3.002e-9])
    assert m.pair_skew(a, b, 100e-12) == pytest.approx(9e-12, abs=1e-15)
    assert m.pair_skew(b, a, 100e-12) == pytest.approx(9e-12, abs=1e-15)
    # an unpaired edge (missing complement edge) fails, whichever side it is on
    with pytest.raises(ValueError):
        m.pair_skew(a, b[:2], 100e-12)
    with pytest.raises(ValueError):
        m.pair_skew(b[:2], a, 100e-12)


def test_setup_hold_worst_picked_in_both_orders():
    s = np.array([10e-9, 20e-9])
    d1 = np.array([8e-9, 13e-9, 19e-9, 21.5e-9])   # setups 2, 1 ns; holds 3, 1.5 ns
    su, ho = m.setup_hold(s, d1)
    assert su == pytest.approx(1e-9) and ho == pytest.approx(1.5e-9)
    su2, ho2 = m.setup_hold(s[::-1], d1[::-1])
    assert (su2, ho2) == pytest.approx((su, ho))
    d2 = np.array([9.5e-9, 14e-9, 18e-9, 23e-9])   # setups 0.5, 2; holds 4, 3
    assert m.setup_hold(s, d2) == pytest.approx((0.5e-9, 3e-9))
    with pytest.raises(ValueError):
        m.setup_hold(s, np.array([]))
    with pytest.raises(ValueError):
        m.setup_hold(s, np.array([30e-9, 31e-9]))   # no sample edge framed by data edges


def test_word_from_bits_order_and_garbage():
    assert m.word_from_bits([1, 0, 0, 0, 0, 0, 0, 0]) == 0x01
    assert m.word_from_bits([0, 0, 0, 0, 0, 0, 0, 1]) == 0x80
    with pytest.raises(ValueError):
        m.word_from_bits([1, 0, 1])
    with pytest.raises(ValueError):
        m.word_from_bits([2, 0, 0, 0, 0, 0, 0, 0])


def test_sample_outside_and_garbled_waves():
    t = np.linspace(0, 1e-9, 11)
    v = np.linspace(0, 1.2, 11)
    assert m.sample(t, v, [0.2e-9, 0.8e-9], 0.6) == [0, 1]
    with pytest.raises(ValueError):
        m.sample(t, v, [2e-9], 0.6)
    with pytest.raises(ValueError):
        m.sample(t, v, [], 0.6)
    vbad = v.copy()
    vbad[3] = np.nan
    with pytest.raises(ValueError):
        m.crossings(t, vbad, 0.6)
    with pytest.raises(ValueError):
        m.crossings(t[::-1], v, 0.6)
    with pytest.raises(ValueError):
        m.crossings(t, v[:5], 0.6)


def test_load_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(ValueError):
        m.load_wrdata(tmp_path / "absent.txt", ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 x\n1 2\n")
    with pytest.raises(ValueError):
        m.load_wrdata(bad, ["a"])
    good = tmp_path / "good.txt"
    rows = "\n".join(f"{i*1e-12} {i*0.1} {i*1e-12} {1.2 - i*0.1}" for i in range(12))
    good.write_text(rows + "\n")
    w = m.load_wrdata(good, ["a", "b"])
    assert w["b"][1][0] == pytest.approx(1.2) and w["a"][1][-1] == pytest.approx(1.1)
    with pytest.raises(ValueError):
        m.load_wrdata(good, ["a", "b", "c"])
