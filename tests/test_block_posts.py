"""Known answers for the txdrv, replica and fe benches' post scripts on synthetic runs of their patterns
(1110 0100 from T0 for txdrv and fe; static 1, then 0^6 1^6 from T1 for the replica; one UI of 625 ps)."""

from pathlib import Path

import numpy as np
import pytest

from scripts import load

ROOT = Path(__file__).resolve().parents[1]


txdrv = load("txdrv_post")
replica = load("replica_post")
fe = load("fe_post")

UI = 625e-12
BITS = [1, 1, 1, 0, 0, 1, 0, 0]
RAMP = 100e-12                                # linear edges: 60 ps from 20 to 80 %


def nrz(t, first, low, high, shift=(0, 0, 0, 0), ramp=RAMP):
    """The pattern with its first crossing at `first`; shift moves each of the four crossings."""
    v = np.full_like(t, low)
    crossings = [first + k * UI for k in (0, 3, 5, 6)]
    for k, (when, move) in enumerate(zip(crossings, shift)):
        step = np.clip((t - (when + move) + ramp / 2) / ramp, 0, 1)
        v += (high - low) * step * (1 if k % 2 == 0 else -1)
    return v


def run(t0):
    t = np.arange(0, t0 + 0.45e-9 + 9 * UI, 1e-12)
    return t, t0 + 0.4e-9


def write(folder, name, columns):
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.9e}" for x in row) for row in data]
    (folder / name).write_text("\n".join(lines) + "\n")


# ---- txdrv -------------------------------------------------------------------------------

def txdrv_wave(ref_shift=(-8e-12, -3e-12, -2e-12, -11e-12), ramp=RAMP, static=4e-3, dynamic=0.0):
    t, first = run(txdrv.T0)
    pad = nrz(t, first, 0.2, 1.0, ramp=ramp)
    ref = nrz(t, first, 1.1, 0.18, shift=ref_shift, ramp=60e-12)
    state = (pad - 0.2) / 0.8
    current = -(1e-4 + static * state + dynamic * np.exp(-((t - first) / 20e-12) ** 2))
    return {"time": t, "v(pad)": pad, "v(tx_ref)": ref, "v(vdt)": np.full_like(t, 1.2), "i(vdt)": current}


def test_txdrv_known_answers():
    values, every = txdrv.figures(txdrv_wave())
    assert values["edge_rise_ps"] == pytest.approx(60, abs=0.5)
    assert values["edge_fall_ps"] == pytest.approx(60, abs=0.5)
    assert values["tx_ref_error_ps"] == pytest.approx(8, abs=0.1)         # isolated edges: -8 and -3 ps
    assert values["tx_ref_error_all_ps"] == pytest.approx(11, abs=0.1)
    assert every == pytest.approx([-8, -3, -2, -11], abs=0.1)
    # half the window at 4 mA plus 0.1 mA throughout, at 1.2 V
    assert values["power_mw"] == pytest.approx(1.2 * (0.1 + 0.5 * 4.0), rel=2e-3)


def test_txdrv_both_orders_and_factor_two():
    values, _ = txdrv.figures(txdrv_wave(ref_shift=(-3e-12, -8e-12, 0, 0)))
    assert values["tx_ref_error_ps"] == pytest.approx(8, abs=0.1)
    values, _ = txdrv.figures(txdrv_wave(ref_shift=(5e-12, 0, 0, 0)))   # tx_ref late by 5 ps
    assert values["tx_ref_error_ps"] == pytest.approx(5, abs=0.1)
    values, _ = txdrv.figures(txdrv_wave(ramp=2 * RAMP, static=8e-3))
    assert values["edge_rise_ps"] == pytest.approx(120, abs=0.5)
    assert values["power_mw"] == pytest.approx(1.2 * (0.1 + 0.5 * 8.0), rel=2e-3)


def test_txdrv_refuses_a_wrong_pattern():
    wave = txdrv_wave()
    wave["v(pad)"] = np.full_like(wave["time"], 0.6) + 0.4 * np.sin(wave["time"] / 0.2e-9)
    with pytest.raises(txdrv.m.MeasureError):
        txdrv.figures(wave)
    wave = txdrv_wave()
    wave["v(tx_ref)"] = np.full_like(wave["time"], 1.1)                   # tx_ref never switches
    with pytest.raises(txdrv.m.MeasureError):
        txdrv.figures(wave)


def test_txdrv_missing_or_garbled_file(tmp_path):
    with pytest.raises(txdrv.SimError):
        txdrv.main(tmp_path)
    write(tmp_path, "txdrv_tran.txt", {k: v for k, v in txdrv_wave().items() if k != "i(vdt)"})
    with pytest.raises(txdrv.SimError):
        txdrv.main(tmp_path)
    (tmp_path / "txdrv_tran.txt").write_text("time v(pad)\n0 0.2\n1e-12 zz\n3e-12 0.3\n")
    with pytest.raises(txdrv.SimError):
        txdrv.main(tmp_path)


def test_txdrv_main_prints_figures(tmp_path, capsys):
    write(tmp_path, "txdrv_tran.txt", txdrv_wave())
    txdrv.main(tmp_path)
    out = capsys.readouterr().out
    assert "tx_ref_error_ps = 8" in out and "power_mw = 2.52" in out


# ---- replica -----------------------------------------------------------------------------
# The replica bench's pattern: static 1, then 0^6 1^6 from T1

def replica_wave(rep_shift=(2e-12, -5e-12), rep_levels=(0.21, 1.03), static=1e-3):
    t = np.arange(0, replica.T1 + 0.45e-9 + 13 * UI, 1e-12)
    fall = replica.T1 + 0.4e-9

    def steps(low, high, shift=(0, 0)):
        v = np.full_like(t, high)
        for k, (when, move) in enumerate(zip((fall, fall + 6 * UI), shift)):
            step = np.clip((t - (when + move) + RAMP / 2) / RAMP, 0, 1)
            v += (high - low) * step * (-1 if k == 0 else 1)
        return v

    pad = steps(0.2, 1.0)
    rep = steps(*rep_levels, shift=rep_shift)
    current = -(0.6e-3 + static * (pad - 0.2) / 0.8)
    return {"time": t, "v(pad)": pad, "v(rep)": rep, "v(vdr)": np.full_like(t, 1.2), "i(vdr)": current}


def test_replica_known_answers():
    values, every, levels = replica.figures(replica_wave())
    assert values["main_replica_skew_ps"] == pytest.approx(5, abs=0.1)    # falling +2 ps, rising -5 ps
    assert every == pytest.approx([2, -5], abs=0.1)
    assert levels["rep"] == pytest.approx([0.21, 1.03], abs=1e-6)
    assert values["rep_swing_ratio"] == pytest.approx(0.82 / 0.8, rel=1e-4)
    assert values["x_swing_error_pct"] == pytest.approx(2.5, abs=0.01)
    # twelve UI, half of them at the sending-1 current, from half a UI before the fall
    assert values["power_mw"] == pytest.approx(1.2 * (0.6 + 0.5), rel=3e-3)


def test_replica_both_orders_and_factor_two():
    values, every, _ = replica.figures(replica_wave(rep_shift=(-5e-12, 2e-12)))
    assert values["main_replica_skew_ps"] == pytest.approx(5, abs=0.1)
    assert every == pytest.approx([-5, 2], abs=0.1)
    values, _, _ = replica.figures(replica_wave(rep_shift=(0, 10e-12)))
    assert values["main_replica_skew_ps"] == pytest.approx(10, abs=0.1)
    values, _, _ = replica.figures(replica_wave(rep_levels=(0.19, 0.95)))   # a smaller swing reads as an error too
    assert values["rep_swing_ratio"] == pytest.approx(0.76 / 0.8, rel=1e-4)
    assert values["x_swing_error_pct"] == pytest.approx(5, abs=0.01)
    values, _, _ = replica.figures(replica_wave(static=2e-3))
    assert values["power_mw"] == pytest.approx(1.2 * (0.6 + 1.0), rel=3e-3)


def test_replica_refuses_a_dead_replica_or_a_wrong_pattern():
    wave = replica_wave()
    wave["v(rep)"] = np.full_like(wave["time"], 0.6)
    with pytest.raises(replica.m.MeasureError):
        replica.figures(wave)
    wave = replica_wave()
    wave["v(pad)"] = wave["v(pad)"][::-1].copy()                         # rise, then fall
    with pytest.raises(replica.m.MeasureError):
        replica.figures(wave)


def test_replica_reads_the_file_the_deck_names(tmp_path, capsys):
    with pytest.raises(replica.SimError):
        replica.main(tmp_path)                                            # no codes file
    (tmp_path / "replica_codes.txt").write_text("cal_file = ../hybrid_off.txt\n")
    with pytest.raises(replica.SimError):
        replica.main(tmp_path)
    (tmp_path / "replica_codes.txt").write_text("cal_file = replica_shp3.txt\n")
    with pytest.raises(replica.SimError):
        replica.main(tmp_path)                                            # named file missing
    write(tmp_path, "replica_shp2.txt", replica_wave(rep_shift=(0, 9e-12)))
    write(tmp_path, "replica_shp3.txt", replica_wave())
    replica.main(tmp_path)
    out = capsys.readouterr().out
    assert "main_replica_skew_ps = 5" in out
    garbled = replica_wave()
    del garbled["i(vdr)"]
    write(tmp_path, "replica_shp3.txt", garbled)
    with pytest.raises(replica.SimError):
        replica.main(tmp_path)


# ---- fe ----------------------------------------------------------------------------------

def fe_wave(tail_dip=0.12, early_dip=0.05, cm_pp=0.04, conversion_pp=0.002, current=0.5e-3):
    t, first = run(fe.T0)
    pad = nrz(t, first, 0.2, 1.0)
    start = first - UI / 2
    # the tail dips after the second edge; a deeper dip before the window (the slicer's own decision)
    # must not count
    tail = 0.2 - (0.2 - tail_dip) * np.exp(-((t - (first + 3 * UI + 100e-12)) / 50e-12) ** 2)
    tail -= (0.2 - early_dip) * np.exp(-((t - start + 200e-12) / 20e-12) ** 2)
    cm = 0.8 + cm_pp * (pad - 0.2) / 0.8
    diff = 0.01 * np.sin(t / 0.3e-9)
    conversion = conversion_pp / 2 * np.sin(2 * np.pi * (t - start) / (2 * UI))
    return {"time": t, "v(pad)": pad, "v(vsp)": cm + diff / 2, "v(vsn)": cm - diff / 2,
            "v(xfe.tail)": tail, "v(vspb)": 0.8 + conversion / 2, "v(vsnb)": 0.8 - conversion / 2,
            "v(vdf)": np.full_like(t, 1.2), "i(vdf)": np.full_like(t, -current)}


def test_fe_known_answers():
    values = fe.figures(fe_wave())
    assert values["tail_min_mv"] == pytest.approx(120, abs=0.1)
    assert values["cm_out_swing_mv"] == pytest.approx(40, abs=0.05)
    assert values["cm_to_diff_mv"] == pytest.approx(2, abs=0.01)
    assert values["power_mw"] == pytest.approx(0.6, rel=1e-6)


def test_fe_factor_two():
    values = fe.figures(fe_wave(tail_dip=0.06, cm_pp=0.08, conversion_pp=0.004, current=1e-3))
    assert values["tail_min_mv"] == pytest.approx(60, abs=0.1)
    assert values["cm_out_swing_mv"] == pytest.approx(80, abs=0.05)
    assert values["cm_to_diff_mv"] == pytest.approx(4, abs=0.01)
    assert values["power_mw"] == pytest.approx(1.2, rel=1e-6)


def test_fe_refuses_missing_columns_and_a_short_run(tmp_path):
    wave = fe_wave()
    del wave["v(xfe.tail)"]
    write(tmp_path, "fe_tran.txt", wave)
    with pytest.raises(fe.SimError):
        fe.main(tmp_path)
    wave = fe_wave()
    keep = wave["time"] < fe.T0 + 5 * UI
    write(tmp_path, "fe_tran.txt", {k: v[keep] for k, v in wave.items()})
    with pytest.raises(fe.m.MeasureError):
        fe.main(tmp_path)
