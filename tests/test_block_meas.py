"""Known answers for the hybrid block benches' waveform measures (testbenches/block_meas.py)."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("block_meas", ROOT / "testbenches/block_meas.py")
m = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(m)

T = np.arange(0, 2e-9, 1e-12)


def ramp(t, start, length, low=0.0, high=1.0):
    return low + (high - low) * np.clip((t - start) / length, 0, 1)


def test_span_and_lowest():
    v = np.sin(2 * np.pi * T / 1e-9)
    assert m.span(T, v, 0, 1e-9) == pytest.approx(2.0, abs=1e-4)
    assert m.span(T, v, 0, 0.25e-9) == pytest.approx(1.0, abs=1e-4)
    assert m.lowest(T, v, 0.1e-9, 0.9e-9) == pytest.approx(-1.0, abs=1e-4)
    # the dip at 0.75 ns lies outside the window, so only the window's ends count
    assert m.lowest(T, v, 0.1e-9, 0.4e-9) == pytest.approx(np.sin(2 * np.pi * 0.4), abs=1e-4)


def test_window_outside_fails():
    with pytest.raises(m.MeasureError):
        m.span(T, T, -1e-9, 1e-9)
    with pytest.raises(m.MeasureError):
        m.lowest(T, T, 1e-9, 0.5e-9)


def test_mid_level():
    v = ramp(T, 1e-9, 100e-12, 0.2, 1.0)
    mid, swing = m.mid_level(T, v, 0.5e-9, 1.5e-9)
    assert mid == pytest.approx(0.6)
    assert swing == pytest.approx(0.8)
    with pytest.raises(m.MeasureError):   # instants swapped: no swing from low to high
        m.mid_level(T, v, 1.5e-9, 0.5e-9)
    with pytest.raises(m.MeasureError):   # a garbled sample
        m.mid_level(T, np.where(T > 1.7e-9, np.nan, v), 0.5e-9, 1.5e-9)


def test_edges_follow_the_pattern():
    v = ramp(T, 0.5e-9, 100e-12) - ramp(T, 1.2e-9, 100e-12)
    found = m.edges(T, v, 0.5, "rf")
    assert [k for k, _ in found] == ["r", "f"]
    assert found[0][1] == pytest.approx(0.55e-9, abs=1e-13)
    assert found[1][1] == pytest.approx(1.25e-9, abs=1e-13)
    with pytest.raises(m.MeasureError):
        m.edges(T, v, 0.5, "rfrf")
    with pytest.raises(m.MeasureError):
        m.edges(T, v, 0.5, "fr")


def test_partner_delays_sign_and_kind():
    v = ramp(T, 0.5e-9, 100e-12) - ramp(T, 1.2e-9, 100e-12)
    late = ramp(T, 0.507e-9, 100e-12) - ramp(T, 1.197e-9, 100e-12)     # rise 7 ps late, fall 3 ps early
    found = m.edges(T, v, 0.5, "rf")
    assert m.partner_delays(T, found, late, 0.5, inverted=False, reach=50e-12) == pytest.approx([7e-12, -3e-12], abs=1e-14)
    flipped = 1 - late
    assert m.partner_delays(T, found, flipped, 0.5, inverted=True, reach=50e-12) == pytest.approx([7e-12, -3e-12], abs=1e-14)
    with pytest.raises(m.MeasureError):   # the partner of the wrong polarity is far away
        m.partner_delays(T, found, flipped, 0.5, inverted=False, reach=50e-12)
    with pytest.raises(m.MeasureError):   # a partner that never moves
        m.partner_delays(T, found, np.zeros_like(T), 0.5, inverted=False, reach=50e-12)


def test_worst_magnitude_both_orders():
    assert m.worst_magnitude([-7.0, 3.0]) == 7.0
    assert m.worst_magnitude([3.0, -7.0]) == 7.0
    assert m.worst_magnitude([7.0, -3.0]) == 7.0
    with pytest.raises(m.MeasureError):
        m.worst_magnitude([])
    with pytest.raises(m.MeasureError):
        m.worst_magnitude([1.0, np.nan])


def test_edge_2080_known_answers():
    # a linear 100 ps edge takes 60 ps from 20 to 80 %, rising or falling; twice as long, twice that
    for length in (100e-12, 200e-12):
        up = ramp(T, 0.8e-9, length, 0.2, 1.0)
        assert m.edge_2080(T, up, 0.8e-9 + length / 2, 150e-12) == pytest.approx(0.6 * length, abs=2e-13)
        assert m.edge_2080(T, 1.2 - up, 0.8e-9 + length / 2, 150e-12) == pytest.approx(0.6 * length, abs=2e-13)
    # one RC pole: tau ln 4
    tau = 30e-12
    rc = np.where(T > 1e-9, 1 - np.exp(-(T - 1e-9) / tau), 0.0)
    assert m.edge_2080(T, rc, 1e-9 + tau * np.log(2), 200e-12) == pytest.approx(tau * np.log(4), rel=0.02)


def test_edge_2080_refuses_a_flat_trace():
    with pytest.raises(m.MeasureError):
        m.edge_2080(T, np.full_like(T, 0.6), 1e-9, 150e-12)


# ---- run folders ---------------------------------------------------------------------------

def test_named_file_reads_the_deck_name(tmp_path):
    (tmp_path / "replica_codes.txt").write_text("trim = 19\ncal_file = replica_shp3.txt\n")
    assert m.named_file(tmp_path, "replica_codes.txt", "replica_shp") == tmp_path / "replica_shp3.txt"


@pytest.mark.parametrize("text", ["", "cal_file =\n", "cal_file = ../replica_shp3.txt\n",
                                  "cal_file = hybrid_off.txt\n", "calfile = replica_shp3.txt\n"])
def test_named_file_refuses_a_garbled_codes_file(tmp_path, text):
    (tmp_path / "replica_codes.txt").write_text(text)
    with pytest.raises(m.SimError):
        m.named_file(tmp_path, "replica_codes.txt", "replica_shp")


def test_named_file_refuses_a_missing_codes_file(tmp_path):
    with pytest.raises(m.SimError):
        m.named_file(tmp_path, "hybrid_codes.txt", "hybrid_")


def test_run_in_folder_takes_the_environment_first(tmp_path, monkeypatch):
    seen = []
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    m.run_in_folder(seen.append, ["post", str(tmp_path / "a")])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "b"))
    m.run_in_folder(seen.append, ["post", str(tmp_path / "a")])
    assert seen == [tmp_path / "a", tmp_path / "b"]


@pytest.mark.parametrize("error", [m.MeasureError("no edge"), m.SimError("no file"), KeyError("v(pad)")])
def test_run_in_folder_fails_on_a_refusal(tmp_path, monkeypatch, capsys, error):
    def main(folder):
        raise error

    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        m.run_in_folder(main, ["post", str(tmp_path)])
    assert stop.value.code == 1
    assert capsys.readouterr().err.startswith("error: ")


def test_run_in_folder_fails_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stop:
        m.run_in_folder(lambda folder: None, ["post"])
    assert stop.value.code == 1
    assert "no run folder" in capsys.readouterr().err
