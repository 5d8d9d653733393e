"""Known answers for the slicer_timing bench (testbenches/slicer_timing.py)."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("slicer_timing", ROOT / "testbenches/slicer_timing.py")
timing = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(timing)


def log(kick=1.5, power=0.35, plan=(315.0, 1250.0, 3), codes=(14, 13), drop=None, extra=()):
    """The lines of a timing run's log that the bench reads."""
    lines = ["Circuit: slicer bench", "chunk 0 0 0 slots 0 to 11",
             f"trim slicer 0 threshold_code near0 11.8 near1 15.7 code {codes[0]}",
             f"trim slicer 1 threshold_code near0 11.9 near1 15.8 code {codes[1]}",
             f"kickback_max dv_mv {kick}", f"supply_power_mw {power}",
             f"q_timing_plan t0_ps {plan[0]} period_ps {plan[1]} pairs {plan[2]}", *extra]
    if drop is not None:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n"


# TIMING WAVES
# Clocks and q as straight ramps of 20 ps between their levels. E's instants are ck rising at
# t0 + k T, O's ckb rising half a period later; q_e settles SE after its instant and k4t turns
# CE after ck falls, q_o settles SO after its instant and rdt rises CO after ck rises.
T0, PERIOD, VDD, RAMP = 315e-12, 1250e-12, 1.2, 20e-12
SE, CE, SO, CO = 250e-12, 300e-12, 240e-12, 150e-12


def square(times, first):
    """Edges at the given times, alternating from `first` (0 or 1), as (time, level) corners."""
    level, points = first, [(0.0, first * VDD)]
    for when in times:
        points += [(when - RAMP / 2, level * VDD), (when + RAMP / 2, (1 - level) * VDD)]
        level = 1 - level
    return points


def wave(settle_e=SE, settle_o=SO, capture_e=CE, capture_o=CO, pairs=3, late=None, swap=False,
         drop=None):
    """The timing run's columns on a 1 ps grid. late = (name, pair, delay) moves one q edge."""
    stop = T0 + pairs * PERIOD + 400e-12
    ck, ckb, k4t, rdt = [], [], [], []
    for k in range(pairs + 1):
        rise = T0 + k * PERIOD
        ck += [rise, rise + PERIOD / 2]
        ckb += [rise, rise + PERIOD / 2]
        k4t.append(rise + PERIOD / 2 + capture_e)
        rdt += [rise + capture_o, rise + capture_o + PERIOD / 2]
    qe_edges = [T0 + k * PERIOD + settle_e for k in range(1, pairs + 1)]
    qo_edges = [T0 + (k + 0.5) * PERIOD + settle_o for k in range(1, pairs + 1)]
    if late is not None:
        name, pair, delay = late
        edges = qe_edges if name == "e" else qo_edges
        edges[pair - 1] += delay
    # E decides 1 at even pairs (so 1 at pair 0), O at odd pairs
    first_e, first_o = (0, 1) if swap else (1, 0)
    corners = {"v(ck)": square(ck, 0), "v(ckb)": square(ckb, 1), "v(qe)": square(qe_edges, first_e),
               "v(qo)": square(qo_edges, first_o), "v(xdes.k4t)": square(k4t, 0),
               "v(xdes.rdt)": square(rdt, 0)}
    grid = [i * 1e-12 for i in range(int(stop / 1e-12))]
    out = {"time": grid, "v(vdd)": [VDD] * len(grid)}
    for name, points in corners.items():
        column, j = [], 0
        for when in grid:
            while j + 1 < len(points) and points[j + 1][0] <= when:
                j += 1
            if j + 1 < len(points):
                (ta, va), (tb, vb) = points[j], points[j + 1]
                column.append(va + (vb - va) * (when - ta) / (tb - ta))
            else:
                column.append(points[-1][1])
        out[name] = column
    if drop is not None:
        del out[drop]
    return out


def write_wave(folder, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{v:.6e}" for v in row) for row in rows) + "\n"
    (Path(folder) / "q_timing.txt").write_text(text)


WAVE = wave()


def run(text, columns=WAVE):
    return timing.figures(timing.parse(text), columns)


def test_known_answers():
    f = run(log())
    assert f["kickback_mv"] == pytest.approx(1.5)
    assert f["power_mw"] == pytest.approx(0.35)
    assert (f["trim_code_e"], f["trim_code_o"]) == (14, 13)
    # q_e: captured 625 + 300 ps after its instant, settled at 250 ps: 925 - 250 - 500
    assert f["q_settle_e_ps"] == pytest.approx(250.0, abs=0.5)
    assert f["q_valid_margin_e_ps"] == pytest.approx(175.0, abs=0.5)
    # q_o: captured 625 + 150 ps after its instant, settled at 240 ps: 775 - 240 - 500
    assert f["q_settle_o_ps"] == pytest.approx(240.0, abs=0.5)
    assert f["q_valid_margin_o_ps"] == pytest.approx(35.0, abs=0.5)
    assert f["q_settle_ps"] == pytest.approx(250.0, abs=0.5)
    assert f["q_valid_margin_ps"] == pytest.approx(35.0, abs=0.5)


def test_kickback_is_a_magnitude():
    assert run(log(kick=-2.5))["kickback_mv"] == pytest.approx(2.5)


def test_deck_is_switched_to_the_timing_run():
    deck = (ROOT / "testbenches/slicer.sp").read_text()
    body = timing.deck_body(deck)
    assert ".param timing_run=1" in body and ".param timing_run=0" not in body
    assert body.splitlines()[0] != deck.splitlines()[0]
    assert not body.rstrip().lower().endswith(".end")
    with pytest.raises(timing.PostError):
        timing.deck_body(deck.replace(".param timing_run=0", ".param timing_run = 0"))


def test_timing_takes_the_worst_pair_of_either_slicer():
    # one late q_o edge sets the margin, whichever pair it is in
    for pair in (1, 2):
        f = run(log(), wave(late=("o", pair, 60e-12)))
        assert f["q_valid_margin_ps"] == pytest.approx(35.0 - 60.0, abs=0.5)
        assert f["q_settle_o_ps"] == pytest.approx(300.0, abs=0.5)
    # a slow q_e with a late capture edge against a fast q_o with an early one, both orders
    f = run(log(), wave(settle_e=400e-12, capture_e=200e-12, settle_o=100e-12, capture_o=250e-12))
    assert f["q_valid_margin_ps"] == pytest.approx(825.0 - 400.0 - 500.0, abs=0.5)
    f = run(log(), wave(settle_e=100e-12, capture_e=400e-12, settle_o=300e-12, capture_o=100e-12))
    assert f["q_valid_margin_ps"] == pytest.approx(725.0 - 300.0 - 500.0, abs=0.5)


def test_timing_follows_the_capture_edges():
    # capture edges 100 ps later give 100 ps more margin, not the ck_rx edge's
    f = run(log(), wave(capture_e=400e-12, capture_o=250e-12))
    assert f["q_valid_margin_e_ps"] == pytest.approx(275.0, abs=0.5)
    assert f["q_valid_margin_o_ps"] == pytest.approx(135.0, abs=0.5)


def test_q_after_its_capture_edge_fails():
    # q_o moving only after rdt rises: des28 takes the old value
    with pytest.raises(timing.PostError):
        run(log(), wave(settle_o=800e-12))


def test_swapped_decisions_fail():
    # q_e and q_o with the other polarity: the captured values are wrong
    with pytest.raises(timing.PostError):
        run(log(), wave(swap=True))


def test_swapped_capture_lines_fail():
    columns = dict(WAVE)
    columns["v(xdes.k4t)"], columns["v(xdes.rdt)"] = WAVE["v(xdes.rdt)"], WAVE["v(xdes.k4t)"]
    with pytest.raises(timing.PostError):
        run(log(), columns)


@pytest.mark.parametrize("drop", ["v(xdes.k4t)", "v(xdes.rdt)", "v(qo)", "v(ck)"])
def test_missing_timing_columns_fail(drop, tmp_path):
    write_wave(tmp_path, wave(drop=drop))
    with pytest.raises(timing.PostError):
        timing.read_wave(tmp_path / "q_timing.txt")


def test_timing_file_is_read(tmp_path):
    write_wave(tmp_path, WAVE)
    f = run(log(), timing.read_wave(tmp_path / "q_timing.txt"))
    assert f["q_valid_margin_ps"] == pytest.approx(35.0, abs=0.5)
    text = (tmp_path / "q_timing.txt").read_text().replace("1.200000e+00", "1.2x", 1)
    (tmp_path / "q_timing.txt").write_text(text)
    with pytest.raises(timing.PostError):
        timing.read_wave(tmp_path / "q_timing.txt")


def test_missing_timing_file_fails(tmp_path):
    with pytest.raises(timing.PostError):
        timing.read_wave(tmp_path / "q_timing.txt")


@pytest.mark.parametrize("drop", ["kickback_max", "supply_power_mw", "q_timing_plan", "trim slicer 1"])
def test_missing_lines_fail(drop):
    with pytest.raises(timing.PostError):
        run(log(drop=drop))


@pytest.mark.parametrize("extra", [["Error: no such vector"],
                                   ["q_timing_plan t0_ps 315 period_ps 1250 pairs 3"],
                                   ["supply_power_mw 0.2"],
                                   ["kickback_max dv_mv 0.1"]])
def test_bad_runs_fail(extra):
    with pytest.raises(timing.PostError):
        run(log(extra=extra))


def test_plan_out_of_range_fails():
    with pytest.raises(timing.PostError):
        run(log(plan=(315.0, 1250.0, 1)))
    with pytest.raises(timing.PostError):
        run(log(plan=(315.0, -1250.0, 3)))


def test_garbled_number_fails():
    with pytest.raises(timing.PostError):
        run(log().replace("period_ps 1250.0", "period_ps 12x50.0"))
    with pytest.raises(timing.PostError):
        run(log().replace("supply_power_mw 0.35", "supply_power_mw 0.3.5"))
