import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from kusk import lane, measure, plots
from kusk.prbs import prbs7
from kusk.spice import wait_cpu

UI = lane.UI


def test_pwl_bits_edges_and_parking():
    pts = lane.pwl_bits([1, 1, 0, -1, 1], t0=1e-9, ui=UI, v1=1.2, v0=0.0, edge=50e-12, idle=0.6)
    assert pts[0] == (0.0, 1.2)
    # a 1 -> 0 edge at the start of bit 2, then parked mid at bit 3, then 1 at bit 4
    assert pts[1] == pytest.approx((1e-9 + 2 * UI, 1.2))
    assert pts[2] == pytest.approx((1e-9 + 2 * UI + 50e-12, 0.0))
    assert pts[4] == pytest.approx((1e-9 + 3 * UI + 50e-12, 0.6))
    assert pts[-1] == pytest.approx((1e-9 + 4 * UI + 50e-12, 1.2))


def test_time_source_is_a_behavioural_pwl_of_rising_time():
    line = lane.time_source("fd", "fdtxs", [(0.0, 0.0), (1e-9, 0.0), (1e-9, 1.2), (2e-9, 1.2)])
    assert line.startswith("bfd fdtxs 0 v=pwl(time, ")
    values = [float(x) for x in re.search(r"pwl\(time, (.*)\)$", line)[1].split(", ")]
    times = values[0::2]
    # flat a microsecond before and after, and a repeated time moved on by a femtosecond
    assert times[0] == pytest.approx(-1e-6) and times[-1] == pytest.approx(2e-9 + 1e-6)
    assert times[3] == pytest.approx(1e-9 + 1e-15, abs=1e-21) and np.all(np.diff(times) > 0)
    assert values[1::2] == [0.0, 0.0, 0.0, 1.2, 1.2, 1.2]


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_time_source_holds_its_last_value_in_ngspice(tmp_path):
    # a rise that ends at 1 ns, read at 3 ns: a pwl that went on along its last segment would
    # give 1.2 V * 2 ns / 60 ps more
    rise = lane.time_source("s", "a", [(0.0, 0.0), (0.94e-9, 0.0), (1e-9, 1.2)])
    fall = lane.time_source("f", "b", [(0.0, 1.2), (0.94e-9, 1.2), (1e-9, 0.0)])
    deck = (f"* hold\n{rise}\nra a 0 1k\n{fall}\nrb b 0 1k\n.tran 10p 3n\n.control\nrun\n"
            "let a3 = v(a)[length(v(a)) - 1]\nlet b3 = v(b)[length(v(b)) - 1]\n"
            'echo "a3 = $&a3"\necho "b3 = $&b3"\n.endc\n.end\n')
    (tmp_path / "hold.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "hold.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    values = dict(re.findall(r"^(a3|b3) = (\S+)", out.stdout, re.M))
    assert float(values["a3"]) == pytest.approx(1.2, abs=1e-9)
    assert float(values["b3"]) == pytest.approx(0.0, abs=1e-9)


def test_clock_points_rise_fall_and_period():
    pts = lane.clock_points(0.1e-9, 30e-12, 30e-12, UI - 30e-12, lane.TCK, 3e-9, 1.2)
    expected = [(0.0, 0.0), (0.1e-9, 0.0), (0.13e-9, 1.2), (0.1e-9 + UI, 1.2), (0.13e-9 + UI, 0.0)]
    assert np.allclose(np.array(pts[:5]), np.array(expected), rtol=0, atol=1e-18)
    rises = [t for (t, v), (_, w) in zip(pts, pts[1:]) if v == 0.0 and w == 1.2]
    assert np.allclose(np.diff(rises), lane.TCK) and rises[-1] >= 3e-9


def test_code_bits_lsb_first_and_range():
    assert lane.code_bits(5, 4) == [1, 0, 1, 0]
    assert lane.code_bits(16, 5) == [0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        lane.code_bits(32, 5)
    with pytest.raises(ValueError):
        lane.code_bits(-1, 5)


def test_txd_sources_change_on_rising_edges():
    bits = np.array([1, 0, 0, 0, 0, 0, 0, 0] + [0, 1, 0, 0, 0, 0, 0, 0] * 5)
    sources, sent = lane.txd_sources(3e-9, 3e-9 + 3 * 4 * lane.TCK, bits, 1.2)
    assert list(sent[:16]) == list(bits[:16])
    times = [t for t, _ in sources[0]]
    # txd0 is 1 in word 0 only: it rises at the first ck200_tx rising edge and falls one period later
    assert any(abs(t - 3e-9) < 1e-15 for t in times)
    assert any(abs(t - (3e-9 + 4 * lane.TCK)) < 1e-15 for t in times)
    assert not any(abs(t - (3e-9 + 2 * lane.TCK)) < 1e-12 for t in times)  # never on a falling edge


# FAR CLOCK PHASE

def test_far_clock_start_puts_e_at_the_phase():
    own_edge, path = 7.4321e-9, 1115e-12
    for phase in (0.0, 0.1875, 0.9):
        start = lane.far_clock_start(0.1e-9, own_edge, phase, path)
        assert 0.1e-9 <= start < 0.1e-9 + UI
        assert ((start + path - own_edge) % UI) / UI == pytest.approx(phase, abs=1e-9)
    # a longer path moves the source earlier by as much (a swapped sign would move it later)
    a = lane.far_clock_start(0.1e-9, own_edge, 0.5, path)
    b = lane.far_clock_start(0.1e-9, own_edge, 0.5, path + 50e-12)
    assert (a - b) % UI == pytest.approx(50e-12, abs=1e-18)
    # a later own edge moves it later
    c = lane.far_clock_start(0.1e-9, own_edge + 20e-12, 0.5, path)
    assert (c - a) % UI == pytest.approx(20e-12, abs=1e-18)
    with pytest.raises(ValueError):
        lane.far_clock_start(0.1e-9, own_edge, 1.0, path)


def test_plan_timeline_and_parked_far_end():
    plan = lane.Plan(0.3e-9, 8e-9, prbs_ui=150)
    assert plan.t_echo == pytest.approx(8e-9 + lane.ECHO_SETTLE_UI * UI)
    assert plan.t_still_end - plan.t_echo == pytest.approx(lane.STILL_UI * UI)
    assert plan.t_end - plan.t_still_end == pytest.approx(150 * UI)
    assert plan.t_far0 == pytest.approx(0.3e-9 + UI / 2)
    # parked before the end of the echo window, leaving park from there on, and compared once
    # its first data bit has been held for LEAVE_PARK_UI
    first, data = plan.far_first, plan.far_first + lane.LEAVE_PARK_UI
    assert np.all(plan.far_bits[:data] == -1) and np.all(plan.far_bits[data:] >= 0)
    assert plan.t_far0 + (first - 1) * UI < plan.t_still_end <= plan.t_far0 + first * UI
    for _, bits in plan.neighbours:
        assert np.all(bits[:first] == -1) and np.all(bits[first:] >= 0)
    # what the far end drives: parked, then its first data bit held, then the bits compared
    assert plan.t_far_switch == pytest.approx(plan.t_far0 + first * UI)
    assert plan.t_far_data == pytest.approx(plan.t_far0 + data * UI)
    assert np.all(plan.far_sent[:first] == -1) and np.all(plan.far_sent[first:data] == plan.far_bits[data])
    assert np.array_equal(plan.far_sent[data:], plan.far_bits[data:])
    assert np.all(plan.far_dtx[:data] == plan.far_bits[data]) and np.array_equal(plan.far_dtx[data:], plan.far_bits[data:])
    with pytest.raises(ValueError):
        lane.Plan(0.1e-9 + 2 * lane.TCK, 8e-9)


def test_plan_sequences_start_at_their_lead():
    plan = lane.Plan(0.3e-9, 8e-9, prbs_ui=150)
    n = len(plan.far_bits)
    data = plan.far_first + lane.LEAVE_PARK_UI
    # bit n of each sequence is PRBS7 bit n + FAR_LEAD (a lag instead of a lead would fail)
    assert np.array_equal(plan.far_bits[data:], prbs7(n + lane.FAR_LEAD, seed=0x5A)[lane.FAR_LEAD:][data:])
    assert not np.array_equal(plan.far_bits[data:], prbs7(n, seed=0x5A)[data:])
    _, bits = plan.neighbours[0]
    assert np.array_equal(bits[plan.far_first:], prbs7(n + lane.FAR_LEAD, seed=0x13)[lane.FAR_LEAD:][plan.far_first:])


def test_deck_has_a_txdrv_far_end_parked_until_its_data(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    plan = lane.Plan(0.3e-9, 8e-9, prbs_ui=150)
    codes = {"drv_z": 11, "trim": 16, "shp": 4, "os_e": 16, "os_o": 16, "dly": 40}
    text = lane.deck(plan, codes, [[(0.0, 0.0)]] * 8, 98e-15, ["v(pad)"], "x.txt")
    far = [line for line in text.splitlines() if line.startswith("xfar ")]
    assert far == ["xfar fdtx fm1 fm0 fz3 fz2 fz1 fz0 fpad vddf 0 far_end cpm={cpm}"]
    # drv_z 11 = 1011: the far end takes the near end's code
    assert "vfz3 fz3_s 0 {vdd}" in text and "vfz2 fz2_s 0 0" in text and "vfz0 fz0_s 0 {vdd}" in text
    park = re.search(r"^vfm1 fm1s 0 pwl\((.*)\)$", text, re.M)[1].split()
    assert float(park[-4]) == pytest.approx(plan.t_far_switch, abs=1e-15) and float(park[-1]) == 0
    assert "frp" not in text and "rfar " not in text
    # the replica-off run stops while the far end is parked: its driver alone
    # clocks, data and neighbours are behavioural sources of time, with no breakpoints
    sources = [line.split()[0] for line in text.splitlines() if "pwl(time" in line]
    assert sorted(sources) == sorted(["bck", "bfd", "bfck"] + [f"btxd{k}" for k in range(8)]
                                     + [f"bnb{k}" for k in range(4)])
    assert "pulse(" not in text
    off = lane.deck(plan, codes, [[(0.0, 0.0)]] * 8, 98e-15, ["v(pad)"], "x.txt", replica=False)
    assert [line for line in off.splitlines() if line.startswith("xfar ")] == [
        "xfar fdtx fm1 fm0 fz3 fz2 fz1 fz0 fpad fpg fng vddf 0 far_pad cpm={cpm}"]
    assert float(re.search(r"^\.tran \S+ (\S+)", off, re.M)[1]) <= plan.t_far_switch + 1e-15


# CALIBRATION PHASES

def test_nearest_phase_wraps_and_breaks_ties_early():
    grid = [j / 16 for j in range(16)]
    assert lane.nearest_phase(grid, 0.19) == 3          # 0.1875
    assert lane.nearest_phase(grid, 0.99) == 0          # across the wrap
    assert lane.nearest_phase(grid, 0.96) == 15
    # exactly between two grid phases: the earlier phase, in both orders of the grid
    assert lane.nearest_phase(grid, 0.09375) == 1
    assert lane.nearest_phase(grid[::-1], 0.09375) == 14
    assert lane.nearest_phase([0.5, 0.0], 0.75) == 1   # 0.5 and 1.0 are both 0.25 away
    with pytest.raises(ValueError):
        lane.nearest_phase([], 0.3)


def test_logic_calibration_uses_the_nearest_calibrated_codes(tmp_path):
    calibration = lane.LogicCalibration(tmp_path, phases=4)
    calibration.found = [{"phase": p, "trim": 10 + k, "shp": 3, "os_e": 16, "os_o": 16, "done": 1,
                          "echo_timeout": 0, "offset_timeout": 0} for k, p in enumerate(calibration.grid)]
    assert calibration(None, 0.3)["trim"] == 11
    assert calibration(None, 0.9)["trim"] == 10
    assert calibration.at(None, 0.5)["trim"] == 12       # a grid phase is not run again


@pytest.fixture(scope="module")
def synthetic_params(tmp_path_factory):
    from model.decision import synthetic
    path = tmp_path_factory.mktemp("calibrate") / "params.json"
    synthetic(match_trim=17.3, match_shp=1.5).to_json(path, "tests/test_lane.py")
    return path


@pytest.fixture(scope="module")
def verilator_build(tmp_path_factory):
    # one build for the module's turns, made the way the bench makes it
    calibration = lane.LogicCalibration(tmp_path_factory.mktemp("build"))
    calibration.build()
    assert calibration.cpu > 1.0
    return calibration.build_dir


def test_calibrate_batch_equals_single_turns(synthetic_params, verilator_build):
    sys.path.insert(0, str(lane.ROOT / "rtl" / "tb"))
    import calibrate
    batch = calibrate.calibrate_many(synthetic_params, [0.25, 0.6, 0.25], build_dir=verilator_build)
    assert [codes["phase"] for codes in batch] == [0.25, 0.6, 0.25]
    keys = ("trim", "shp", "os_e", "os_o", "done", "echo_timeout", "offset_timeout")
    # the reset between turns leaves nothing behind: the repeated phase gives the same codes
    assert all(batch[0][k] == batch[2][k] for k in keys)
    for codes in batch:
        assert codes["done"] == 1 and codes["echo_timeout"] == 0
        assert abs(codes["trim"] - 17.3) <= 1 and abs((codes["shp"] & 3) - 1.5) <= 1
        assert codes["drv_z"] == 8 and codes["shp"] >> 2 == 0
    single = calibrate.calibrate(synthetic_params, 0.6, build_dir=verilator_build)
    assert all(single[k] == batch[1][k] for k in keys)

    # Icarus, four-state and event-ordered differently, ends the same turn in the same state
    icarus = calibrate.calibrate(synthetic_params, 0.6, simulator="icarus")
    assert icarus == single


def test_logic_calibration_runs_the_batch_beside_itself(tmp_path, verilator_build):
    from model.decision import synthetic
    params = synthetic(match_trim=14.6, match_shp=1.0)
    calibration = lane.LogicCalibration(tmp_path, phases=2, parallel=2)
    calibration.build_dir = verilator_build
    first = calibration(params, 0.4)                  # nearest grid phase 0.5
    assert first["phase"] == 0.5 and first["done"] == 1
    assert abs(first["trim"] - 14.6) <= 1 and abs((first["shp"] & 3) - 1.0) <= 1
    assert [c["phase"] for c in calibration.found] == [0.0, 0.5]
    assert calibration.cpu > 1.0                      # both simulations' seconds are counted


@pytest.mark.parametrize("drv_z, level", [(2, 1), (8, 0)])
def test_calibrate_turn_runs_at_the_models_drv_z(tmp_path, verilator_build, drv_z, level):
    # trim 14 is a scale of 43 / 158 legs at drv_z 2 (above 0.272) and 43 / 188 at drv_z 8
    sys.path.insert(0, str(lane.ROOT / "rtl" / "tb"))
    import calibrate
    from model.decision import synthetic
    path = tmp_path / "params.json"
    synthetic(match_trim=14.0, drv_z=drv_z).to_json(path, "tests/test_lane.py")
    codes = calibrate.calibrate(path, 0.25, build_dir=verilator_build)
    assert codes["done"] == 1 and codes["trim"] == 14
    assert codes["drv_z"] == drv_z
    assert codes["shp"] >> 2 == level


def test_logic_calibration_fails_without_a_build(tmp_path):
    from model.decision import synthetic
    calibration = lane.LogicCalibration(tmp_path, phases=2, simulator="none")
    with pytest.raises(lane.SimError, match="build failed"):
        calibration(synthetic(match_trim=14.6, match_shp=2.5), 0.4)
    calibration = lane.LogicCalibration(tmp_path, phases=2)
    calibration.build_dir = tmp_path / "no_build"
    with pytest.raises(lane.SimError, match="no codes"):
        calibration(synthetic(match_trim=14.6, match_shp=2.5), 0.4)


def test_calibrate_refuses_garbled_input(tmp_path, synthetic_params):
    sys.path.insert(0, str(lane.ROOT / "rtl" / "tb"))
    import calibrate
    from model.params import ParamsError
    bad = tmp_path / "bad.json"
    bad.write_text('{"corner": "tt"')
    with pytest.raises(ParamsError):
        calibrate.calibrate_many(bad, [0.25])
    with pytest.raises(ParamsError):
        calibrate.calibrate_many(tmp_path / "missing.json", [0.25])
    with pytest.raises(ValueError):
        calibrate.calibrate_many(synthetic_params, [1.0])
    with pytest.raises(ValueError):
        calibrate.calibrate_many(synthetic_params, [])
    with pytest.raises(ValueError):
        calibrate.calibrate_many(synthetic_params, [0.25], simulator="xcelium")


# READING THE RUN

def synthetic_plan(delay):
    plan = lane.Plan(0.1e-9, 8e-9)
    t = np.arange(plan.t_still_end, plan.t_still_end + 100 * UI, UI / 2)
    inst = t + 0.5 * UI
    bits = lane.far_bit_at(plan, inst, delay)
    values = np.where(bits == 1, 0.1, -0.1)
    return plan, inst, values, bits


def test_align_far_finds_the_delay_window():
    plan, inst, values, bits = synthetic_plan(1.3 * UI)
    delay, found = lane.align_far(plan, inst, values)
    # instants sit 0.14 and 0.64 UI into the far bits, so every delay in (1.14, 1.64] UI
    # assigns them alike
    assert 1.14 * UI < delay <= 1.64 * UI
    use = (found >= 0) & (bits >= 0)
    assert use.sum() > 150 and np.array_equal(found[use], bits[use])
    assert measure.eye_height(values[use], found[use]) == pytest.approx(0.2)


def test_align_far_refuses_no_bits():
    plan = lane.Plan(0.1e-9, 8e-9)
    with pytest.raises(measure.MeasureError):
        lane.align_far(plan, np.array([1e-9, 2e-9]), np.array([0.1, -0.1]))


class FakeRun:
    def __init__(self, t, fpad):
        self.t, self.w = t, {"v(fpad)": fpad}


def far_pad_run(plan, own_pulse, near_bits, t_near0):
    """The far pad: the far end's own transmit (own_pulse) and the near end's bits arriving 1.2 UI
    after they leave, 0.15 V each side of the mid level."""
    from model.cases import box
    from model.eye import superpose
    t = np.arange(11e-9, plan.t_end, 5e-12)
    near = superpose(box(0.3, 1.2, 2.2, 4), (t_near0, near_bits), t)
    own = superpose(own_pulse, (plan.t_far0 + lane.EDGE / 2, plan.far_sent), t)
    return FakeRun(t, 0.6 + own + near)


def test_far_receiver_subtracts_its_own_transmit():
    from model.cases import box
    plan = lane.Plan(0.1e-9, 8e-9, prbs_ui=150)
    own = box(0.5, 0.65, 1.65, 4) + box(0.1, 1.65, 2.65, 4)
    near_bits = prbs7(400, seed=0x3C).astype(int)
    run = far_pad_run(plan, own, near_bits, 8e-9)
    errors, compared, eye, _ = lane.near_to_far(plan, run, near_bits, 8e-9, own)
    assert errors == 0 and compared >= 127
    assert eye == pytest.approx(0.3, abs=1e-6)
    # no subtraction, or twice the own transmit subtracted, leaves the far end's bits on top;
    # their PRBS7 is the near end's at another shift, which the latency window leaves out
    for wrong in (0 * own, 2 * own):
        try:
            errors, _, eye, _ = lane.near_to_far(plan, run, near_bits, 8e-9, wrong)
        except measure.MeasureError:
            continue
        assert errors > 0 and eye < 0
    with pytest.raises(Exception):
        lane.near_to_far(plan, run, near_bits, 8e-9, own[:10])


def test_far_receiver_asks_for_the_rows_bits_unless_told_fewer():
    from model.cases import box
    own = box(0.5, 0.65, 1.65, 4) + box(0.1, 1.65, 2.65, 4)
    near_bits = prbs7(400, seed=0x3C).astype(int)
    plan = lane.Plan(0.1e-9, 8e-9, prbs_ui=lane.SHORT_PRBS_UI)
    run = far_pad_run(plan, own, near_bits, 8e-9)
    with pytest.raises(measure.MeasureError, match="no alignment"):
        lane.near_to_far(plan, run, near_bits, 8e-9, own)
    errors, compared, eye, _ = lane.near_to_far(plan, run, near_bits, 8e-9, own, least=lane.SHORT_LEAST_BITS)
    assert errors == 0 and lane.SHORT_LEAST_BITS <= compared < lane.LEAST_BITS
    assert eye == pytest.approx(0.3, abs=1e-6)


def test_rxd0_slicer_from_lag_and_parity():
    even = np.array([40, 42, 44, 46])
    # far bit n sits at stream position n + lag; rxd0 holds stream positions 0, 8, 16, ...
    assert lane.rxd0_slicer(-40, even) == "e"
    assert lane.rxd0_slicer(-41, even) == "o"
    assert lane.rxd0_slicer(-40, even + 1) == "o"
    assert lane.rxd0_slicer(-41, even + 1) == "e"
    with pytest.raises(measure.MeasureError):
        lane.rxd0_slicer(-40, np.array([40, 41]))


# EYE PLOT

def test_lane_eye_plot_marks_the_worse_slicer(tmp_path):
    t = np.arange(0.0, 40 * UI, 5e-12)
    bits = prbs7(40, seed=0x19)
    diff = (2 * bits[np.clip((t // UI).astype(int), 0, 39)] - 1) * 0.1
    e = UI * np.arange(4, 36, 2) + UI / 2
    o = UI * np.arange(5, 36, 2) + UI / 2
    slicers = {"e": (e, bits[(e // UI).astype(int)]), "o": (o, bits[(o // UI).astype(int)])}
    eyes = plots.lane_eye(tmp_path / "tt" / "eye.png", t, diff, slicers, "slicer input, lane at tt (schematic)")
    assert (tmp_path / "tt" / "eye.png").stat().st_size > 5000
    assert eyes["e"] == pytest.approx(0.2) and eyes["o"] == pytest.approx(0.2)
    with pytest.raises(ValueError):
        plots.lane_eye(tmp_path / "x.png", t, diff, {"e": (e, np.ones(len(e), int))}, "x")
    with pytest.raises(ValueError):
        plots.lane_eye(tmp_path / "x.png", t, diff, {}, "x")


# CPU SECONDS

def test_wait_cpu_counts_the_child_seconds():
    busy = "import time\nwhile time.process_time() < 0.3: pass"
    proc = subprocess.Popen([sys.executable, "-c", busy])
    assert wait_cpu(proc) == 0
    assert 0.3 <= proc.kusk_cpu < 0.6
    # a process reaped elsewhere keeps what it was given there
    assert wait_cpu(proc) == 0 and 0.3 <= proc.kusk_cpu < 0.6
