import numpy as np
import pytest

from kusk import serdes_meas as m

UI = 625e-12
T = 8 * UI
VDD = 1.2
EDGE = 40e-12


def nrz(bits, ui=UI, t0=1e-9, tr=EDGE, vdd=VDD, dt=1e-12, shifts=None):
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


def steps(t, start, changes, tr=EDGE, vdd=VDD):
    """A logic line at level start, switching at each (time, new level) of changes."""
    v = np.full_like(t, vdd * start)
    level = start
    for tc, new in sorted(changes):
        if new == level:
            continue
        ramp = np.clip((t - (tc - tr / 2)) / tr, 0, 1)
        seg = t >= tc - tr / 2
        v[seg] = vdd * (level + (new - level) * ramp[seg])
        level = new
    return v


# ---------------------------------------------------------------- primitives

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
    assert first + i * UI == pytest.approx(1e-9 + 8 * UI, abs=5e-12)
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
    # two middle edges moved by +6 and -4 ps among 63: the fitted clock barely moves
    bits = [0, 1] * 32
    shifts = [0.0] * len(bits)
    shifts[30] = +6e-12
    shifts[34] = -4e-12
    t, v = nrz(bits, shifts=shifts)
    e = m.crossings(t, v, 0.6)
    assert m.jitter_pp(e, UI) == pytest.approx(10e-12, abs=0.3e-12)
    shifts[30], shifts[34] = -4e-12, +6e-12
    t, v = nrz(bits, shifts=shifts)
    assert m.jitter_pp(m.crossings(t, v, 0.6), UI) == pytest.approx(10e-12, abs=0.3e-12)
    t2, v2 = nrz(bits)
    assert m.jitter_pp(m.crossings(t2, v2, 0.6), UI) < 0.3e-12


def test_jitter_adds_duty_distortion_and_half_period_error():
    # d_tx at ff 1.14 V 125 C: rising edges early and falling edges late (duty distortion), and
    # the bits sent while ck_tx is high shorter than those sent while it is low
    bits = m.bytes_to_bits([0x96] * 10)

    def pp(duty, half):
        shifts = [0.0] * len(bits)
        for k in range(1, len(bits)):
            rising = bits[k] > bits[k - 1]
            shifts[k] = (-duty / 2 if rising else duty / 2) + (half / 2 if k % 2 else -half / 2)
        t, v = nrz(bits, shifts=shifts)
        return m.jitter_pp(m.crossings(t, v, 0.6), UI)

    assert pp(6e-12, 0.0) == pytest.approx(6e-12, abs=0.3e-12)
    assert pp(0.0, 3e-12) == pytest.approx(3e-12, abs=0.3e-12)
    assert pp(6e-12, 3e-12) == pytest.approx(9e-12, abs=0.3e-12)
    assert pp(-6e-12, 3e-12) == pytest.approx(9e-12, abs=0.3e-12)
    assert pp(6e-12, -3e-12) == pytest.approx(9e-12, abs=0.3e-12)


def test_jitter_fits_its_own_clock():
    # a clean wave on a 0.2 % slow grid read with the nominal bit time: no jitter, not a drift
    bits = [0, 1] * 40
    t, v = nrz(bits, ui=UI * 1.002)
    assert m.jitter_pp(m.crossings(t, v, 0.6), UI) < 0.5e-12
    with pytest.raises(ValueError):
        m.jitter_pp(m.crossings(t, v, 0.6), UI * 1.5)


def test_jitter_rejects_edges_off_grid_and_too_few():
    with pytest.raises(ValueError):
        m.jitter_pp(np.array([0.0, UI, 2.5 * UI, 4 * UI]), UI)
    with pytest.raises(ValueError):
        m.jitter_pp(np.array([1e-9, 1e-9 + UI]), UI)
    with pytest.raises(ValueError):
        m.jitter_pp(np.array([0.0, 0.1 * UI, UI, 2 * UI]), UI)


def test_pair_skew_both_orders():
    a = np.array([1.000e-9, 2.000e-9, 3.000e-9])
    b = np.array([1.004e-9, 1.991e-9, 3.002e-9])
    assert m.pair_skew(a, b, 100e-12) == pytest.approx(9e-12, abs=1e-15)
    assert m.pair_skew(b, a, 100e-12) == pytest.approx(9e-12, abs=1e-15)
    with pytest.raises(ValueError):
        m.pair_skew(a, b[:2], 100e-12)
    with pytest.raises(ValueError):
        m.pair_skew(b[:2], a, 100e-12)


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


# ---------------------------------------------------------------- windows and searches

def test_window_known_answer_and_worst_line_in_both_orders():
    s = np.array([10e-9, 20e-9])
    early = np.array([8e-9, 13e-9, 19e-9, 23e-9])     # setups 2, 1 ns; holds 3, 3 ns
    late = np.array([9.5e-9, 14e-9, 18e-9, 21.5e-9])  # setups 0.5, 2; holds 4, 1.5 ns
    assert m.window(s, [early, late]) == pytest.approx((0.5e-9, 1.5e-9))
    assert m.window(s[::-1], [late[::-1], early]) == pytest.approx((0.5e-9, 1.5e-9))
    assert m.window(s, [early]) == pytest.approx((1e-9, 3e-9))


def test_window_needs_an_edge_after_every_sample():
    s = np.array([10e-9, 20e-9])
    with pytest.raises(ValueError):
        m.window(s, [np.array([8e-9, 13e-9])])
    with pytest.raises(ValueError):
        m.window(s, [np.array([])])
    with pytest.raises(ValueError):
        m.window(np.array([]), [np.array([8e-9])])
    with pytest.raises(ValueError):
        m.window(s, [np.array([25e-9])])   # no edge before any sample


def test_search_margin_known_answer_and_order():
    offsets = [2.0e-9, 2.4e-9, 2.2e-9, 2.1e-9, 2.15e-9]
    passed = [True, False, False, True, False]
    assert m.search_margin(offsets, passed) == pytest.approx((2.1e-9, 0.05e-9))
    assert m.search_margin(offsets[::-1], passed[::-1]) == pytest.approx((2.1e-9, 0.05e-9))
    # a pass above the first failure does not count
    assert m.search_margin([2.0e-9, 2.1e-9, 2.3e-9], [True, False, True]) == pytest.approx((2.0e-9, 0.1e-9))


def test_search_margin_must_bracket():
    with pytest.raises(ValueError):
        m.search_margin([1e-9, 2e-9], [True, True])
    with pytest.raises(ValueError):
        m.search_margin([1e-9, 2e-9], [False, False])
    with pytest.raises(ValueError):
        m.search_margin([2e-9, 1e-9], [True, False])
    with pytest.raises(ValueError):
        m.search_margin([], [])


# ---------------------------------------------------------------- files

def test_read_columns_known_missing_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    rows = "\n".join(f"{i * 1e-12} {i * 0.1} {1.2 - i * 0.1}" for i in range(12))
    good.write_text(" time v(a) v(b)\n" + rows + "\n")
    w = m.read_columns(good, ["v(b)", "v(a)"])
    assert w["v(b)"][0] == pytest.approx(1.2) and w["v(a)"][-1] == pytest.approx(1.1)
    with pytest.raises(ValueError):
        m.read_columns(good, ["v(c)"])
    with pytest.raises(ValueError):
        m.read_columns(tmp_path / "absent.txt", ["v(a)"])
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a)\n" + "\n".join(f"{i} x" for i in range(12)) + "\n")
    with pytest.raises(ValueError):
        m.read_columns(bad, ["v(a)"])
    short = tmp_path / "short.txt"
    short.write_text(" time v(a)\n0 1\n1 2\n")
    with pytest.raises(ValueError):
        m.read_columns(short, ["v(a)"])


def test_read_plan_and_probes(tmp_path):
    plan = tmp_path / "plan.txt"
    plan.write_text("nprobe 2\nbyte 0 240\nbyte 1 15\nbyte 2 102\n")
    assert m.read_plan(plan, "byte") == (2, [240, 15, 102])
    plan.write_text("nprobe 2\nbyte 0 240\nbyte 2 102\n")
    with pytest.raises(ValueError):
        m.read_plan(plan, "byte")
    plan.write_text("nprobe 2\nbyte 0 256\n")
    with pytest.raises(ValueError):
        m.read_plan(plan, "byte")
    plan.write_text("nprobe 2\nbyte 0 x\n")
    with pytest.raises(ValueError):
        m.read_plan(plan, "byte")
    with pytest.raises(ValueError):
        m.read_plan(tmp_path / "absent.txt", "byte")

    reads = tmp_path / "reads.txt"
    reads.write_text("\nread 3 0 0 -1.5E-10 1 0.98\nread 3 2 3 1.5E-10 0 0.41\n")
    assert m.read_probes(reads) == [(3, 0, 0, 1, 0.98), (3, 2, 3, 0, 0.41)]
    # a bit of 2, missing fields, a garbled level, a level on the other side of mid-supply from
    # the bit read, and no read at all
    for bad in ("read 3 0 0 -1.5E-10 2 0.98", "read 3 0 0", "read 3 0 0 -1.5E-10 1",
                "read 3 0 0 -1.5E-10 1 x", "read 3 0 0 -1.5E-10 1 0.3", ""):
        reads.write_text(bad + "\n")
        with pytest.raises(ValueError):
            m.read_probes(reads)


# ---------------------------------------------------------------- ser8

VALUES = [0xF0, 0x0F, 0x66, 0x55, 0xAA, 0x55]   # two probe bytes (3, 4), labels 1, 2 and 5
SETUP_PASS = {0: 2150e-12, 1: 2120e-12, 4: 2180e-12, 5: 2160e-12}
HOLD_PASS = {2: 2650e-12, 3: 2630e-12, 6: 2670e-12, 7: 2640e-12}


def ser8_case(fail_setup=2250e-12, fail_hold=2750e-12, swap_slots=False):
    """Byte 3 probes pass, byte 4 probes fail; returns (wave, nprobe, values, probes)."""
    nprobe, nbyte = 2, 6
    dt = 2e-12
    r1 = 3e-9
    rises = r1 + T * np.arange(nbyte + 1)
    t = np.arange(0, r1 + (nbyte + 3) * T, dt)
    wave = {"time": t, "v(vdd)": np.full_like(t, VDD)}
    clock = []
    for r in rises:
        clock += [(r, 1), (r + T / 2, 0)]
    wave["v(ck200_tx)"] = steps(t, 0, clock)

    bit = lambda j, k: (VALUES[j] >> k) & 1
    sent = {j: [bit(j, k) for k in range(8)] for j in range(1, nbyte)}
    probes = []
    for k in range(8):
        hold = k % 4 >= 2
        changes = [(rises[j - 1] + 300e-12, bit(j, k)) for j in range(1, nbyte)]
        for j in (3, 4):
            passing = j == 3
            if hold:
                offset = HOLD_PASS[k] if passing else fail_hold
                changes = [c for c in changes if abs(c[0] - rises[j] - 300e-12) > 1e-12]
                changes.append((rises[j] - offset, bit(j + 1, k)))
                falling = bool(bit(j, k))
                if not passing:
                    sent[j][k] = bit(j + 1, k)
            else:
                offset = SETUP_PASS[k] if passing else fail_setup
                changes = [c for c in changes if abs(c[0] - rises[j - 1] - 300e-12) > 1e-12]
                changes.append((rises[j - 1] + offset, bit(j, k)))
                falling = not bit(j, k)
                if not passing:
                    sent[j][k] = bit(j - 1, k)
            probes.append((j, k, m.search_of(k, hold, falling), sent[j][k], float(sent[j][k])))
        wave[f"v(txd{k})"] = steps(t, bit(0, k), changes)

    stream = [0, 0, 0]
    for j in range(1, nbyte):
        word = list(sent[j])
        if swap_slots:
            word[0], word[3] = word[3], word[0]
        stream += word
    stream += [0, 0]
    start = rises[0] + 2.2 * T
    wave["v(d_tx)"] = np.interp(t, *nrz(stream, t0=start - 3 * UI, dt=dt))
    wave["v(d_tx_b)"] = VDD - wave["v(d_tx)"]
    return wave, nprobe, VALUES, probes


def test_ser8_known_margins():
    f = m.ser8_figures(*ser8_case())
    assert f["ser8_setup_ps"] == pytest.approx(2120, abs=1.5)
    assert f["ser8_hold_ps"] == pytest.approx(2630, abs=1.5)
    assert f["ser8_search_gap_ps"] == pytest.approx(2250 - 2120, abs=1.5)
    assert f["ser8_jitter_pp_ps"] < 1
    assert f["ser8_skew_ps"] < 1
    assert f["ser8_bits_sent"] == 40


def test_ser8_worst_search_not_position():
    # move the failures closer: the gap shrinks, the margins stay the passing minimum
    f = m.ser8_figures(*ser8_case(fail_setup=2200e-12, fail_hold=2700e-12))
    assert f["ser8_setup_ps"] == pytest.approx(2120, abs=1.5)
    assert f["ser8_hold_ps"] == pytest.approx(2630, abs=1.5)
    assert f["ser8_search_gap_ps"] == pytest.approx(80, abs=1.5)


def test_ser8_refuses_swapped_bits_and_wrong_reads():
    with pytest.raises(ValueError):
        m.ser8_figures(*ser8_case(swap_slots=True))
    wave, nprobe, values, probes = ser8_case()
    probes[0] = probes[0][:3] + (1 - probes[0][3], float(1 - probes[0][3]))
    with pytest.raises(ValueError):
        m.ser8_figures(wave, nprobe, values, probes)
    # the wrong bit at a level just outside the undecided band
    wave, nprobe, values, probes = ser8_case()
    wrong = 1 - probes[0][3]
    probes[0] = probes[0][:3] + (wrong, 0.5 + (m.UNDECIDED + 0.01) * (1 if wrong else -1))
    with pytest.raises(ValueError):
        m.ser8_figures(wave, nprobe, values, probes)
    with pytest.raises(ValueError):
        m.ser8_figures(wave, nprobe, values[:-1], probes)
    with pytest.raises(ValueError):
        m.ser8_figures(wave, nprobe, values, [p for p in probes if p[0] == 3])


def test_ser8_undecided_read_follows_d_tx():
    # a first stage left near mid-supply on the wrong side: d_tx's bit decides, so the margins
    # are those of the clean case, whichever byte (passing or failing) holds the level
    clean = m.ser8_figures(*ser8_case())
    for byte in (3, 4):
        wave, nprobe, values, probes = ser8_case()
        i = next(n for n, p in enumerate(probes) if p[0] == byte and p[1] == 4)
        wrong = 1 - probes[i][3]
        probes[i] = probes[i][:3] + (wrong, 0.5 + 0.1 * (1 if wrong else -1))
        assert m.ser8_figures(wave, nprobe, values, probes) == clean


# ---------------------------------------------------------------- des28

WORDS = [0xA5, 0x0F, 0x33, 0x55, 0xAA, 0x55]


def des28_case(late_line=None, late=0.0, order=WORDS):
    dt = 2e-12
    r0 = 4e-9
    rises = r0 + T * np.arange(10)
    t = np.arange(0, r0 + 9.5 * T, dt)
    wave = {"time": t, "v(vdd)": np.full_like(t, VDD)}
    clock = []
    for r in rises:
        clock += [(r, 1), (r + T / 2, 0)]
    wave["v(ck200_rx)"] = steps(t, 0, clock)
    sequence = [0x00, 0xFF] + list(order) + [0x00]
    for k in range(8):
        changes = []
        for i, word in enumerate(sequence[1:], start=1):
            when = rises[i] - T / 2 + 300e-12
            if k == late_line and i == 3:
                when += late
            changes.append((when, (word >> k) & 1))
        wave[f"v(rxd{k})"] = steps(t, sequence[0] & 1, changes)
    return wave


def test_des28_known_window():
    f = m.des28_figures(des28_case(), WORDS)
    assert f["des28_setup_ps"] == pytest.approx(T / 2 * 1e12 - 300, abs=1.5)
    assert f["des28_hold_ps"] == pytest.approx(T / 2 * 1e12 + 300, abs=1.5)
    assert f["des28_words"] == 4


def test_des28_late_line_sets_setup_either_line():
    for line in (1, 7):
        f = m.des28_figures(des28_case(late_line=line, late=1.5e-9), WORDS)
        assert f["des28_setup_ps"] == pytest.approx(T / 2 * 1e12 - 1800, abs=1.5)
        assert f["des28_hold_ps"] == pytest.approx(T / 2 * 1e12 + 300, abs=1.5)


def test_des28_refuses_wrong_words_and_short_plan():
    swapped = list(WORDS)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    with pytest.raises(ValueError):
        m.des28_figures(des28_case(order=swapped), WORDS)
    with pytest.raises(ValueError):
        m.des28_figures(des28_case(), WORDS[:3])
    wave = des28_case()
    wave["v(rxd2)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(ValueError):
        m.des28_figures(wave, WORDS)
