import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import measure
from .prbs import prbs7
from .spice import ROOT, Sim, SimError, read_wrdata, wait_cpu

UI = 625e-12
TCK = 2 * UI                 # forwarded and transmit clocks: 800 MHz, half rate
EDGE = 60e-12                # bench sources' 0-100 % edge (about 36 ps 20-80 %)
T_RST = 0.75e-9 + UI / 2     # reset released in ck_tx's first low phase
ECHO_SETTLE_UI = 8           # own PRBS before the echo window: the echo pulse's length
STILL_UI = 32                # far end parked mid and neighbours still while the echo is read
PRBS_UI = 152                # far-end PRBS7: 127 compared bits, the deserialiser's latency and a byte of alignment
LEAVE_PARK_UI = 2            # the far end holds its first data bit this long after leaving park
SHORT_PRBS_UI = 40           # development runs only
LEAST_BITS = 127             # compared bits each way that the rows ask for
SHORT_LEAST_BITS = 16
# PRBS7 phases of the near end and of the far end and neighbours, in bits. They move on with
# every cut of the start-up, so that the echo and data windows keep their bits and the figures
# stay comparable from run to run.
NEAR_LEAD = 4
FAR_LEAD = 6
C_PAD = 150e-15              # pad + ESD at the far clock and the neighbours' ends (bench capacitors)
FAR_DTX_R = 200              # the partner's serialiser output stage behind its d_tx (as in the model)
TSTEP = "10p"
TMAX = "10p"
# The replica-off run reads an echo of about 880 mV pp, where a 20 ps step limit moved the tt
# figure by 0.04 dB (toward less rejection) and its sampling instants by up to 8.5 ps.
TMAX_OFF = "20p"
CALIBRATION_PHASES = 16
CALIBRATION_SEED = 1
SCAN_STEPS = 25
BLOCKS = ["ser8", "txdrv", "repdrv", "pad_esd", "fe", "slicer", "des28", "ckrx"]
NEIGHBOURS = ("nb1", "nb3", "fb1", "fb3")   # the model's order of NEXT pulses


# BENCH SOURCES

def pwl_bits(bits, t0, ui, v1, v0=0.0, edge=EDGE, idle=None):
    """PWL points for a bit stream starting at t0; -1 bits are parked at `idle` volts."""
    level = lambda b: idle if b < 0 else (v1 if b else v0)
    pts, last = [(0.0, level(bits[0]))], level(bits[0])
    for n, b in enumerate(bits):
        v = level(b)
        if v != last:
            t = t0 + n * ui
            pts += [(t, last), (t + edge, v)]
            last = v
    return pts


def _rising(pts):
    out, prev = [], -1.0
    for t, v in pts:
        t = max(t, prev + 1e-15)
        out.append((t, v))
        prev = t
    return out


def pwl_text(pts):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in _rising(pts)) + ")"


def time_source(name, node, pts):
    """A bench source of a piecewise-linear voltage, as a behavioural source of time. ngspice
    sets no breakpoints for it: a voltage source's corner would start the next step at a tenth
    of the last, and the lane's clocks, data and neighbours have about 16 corners a ns."""
    # The pwl function goes on along its first and last segments outside its points, so both
    # ends get a flat segment of 1 us.
    pts = _rising(pts)
    pts = [(pts[0][0] - 1e-6, pts[0][1])] + pts + [(pts[-1][0] + 1e-6, pts[-1][1])]
    return f"b{name} {node} 0 v=pwl(time, " + ", ".join(f"{t:.6e}, {v:.6g}" for t, v in pts) + ")"


def clock_points(t0, rise, fall, high, period, stop, vdd):
    """Points of a 0 / vdd clock whose first edge starts at t0, to stop and a period beyond."""
    pts, t = [(0.0, 0.0)], t0
    while t < stop + period:
        pts += [(t, 0.0), (t + rise, vdd), (t + rise + high, vdd), (t + rise + high + fall, 0.0)]
        t += period
    return pts


def static(name, node, high, r="1k"):
    """A control pin held by a bench source through a resistance."""
    level = "{vdd}" if high else "0"
    return f"v{name} {node}_s 0 {level}\nr{name} {node}_s {node} {r}"


def code_bits(code, width):
    if not 0 <= code < 2 ** width:
        raise ValueError(f"code {code} does not fit {width} bits")
    return [(code >> k) & 1 for k in range(width)]


class Plan:
    """The lane run's timeline and patterns, in seconds from t = 0.

    The far end's clock starts at t_far_clock and its data changes a quarter period later
    (quadrature). The near end's own PRBS starts at t_near0; the echo window follows once its
    echo has a full pulse of history, and the far end and the neighbours send from its end."""

    def __init__(self, t_far_clock, t_near0, prbs_ui=PRBS_UI):
        self.t_ck = 0.1e-9
        if not self.t_ck <= t_far_clock < self.t_ck + TCK:
            raise ValueError("the far clock must start within one period of ck_tx")
        self.t_far_clock = t_far_clock
        self.t_echo = t_near0 + ECHO_SETTLE_UI * UI
        self.t_still_end = self.t_echo + STILL_UI * UI
        self.t_end = self.t_still_end + prbs_ui * UI
        n_ui = int(math.ceil(self.t_end / UI)) + 2
        self.t_far0 = t_far_clock + UI / 2
        first = int(math.ceil((self.t_still_end - self.t_far0) / UI))
        # The far end leaves park at its bit `first` and holds its first data bit for
        # LEAVE_PARK_UI more, because its driver pulls the wrong way for about 300 ps while its
        # legs change mode. far_bits holds the bits compared (-1 where none is), far_sent what
        # the far end drives (-1 while parked) and far_dtx its d_tx.
        data = first + LEAVE_PARK_UI
        self.far_bits = prbs7(n_ui + FAR_LEAD, seed=0x5A)[FAR_LEAD:].astype(int)
        self.far_bits[:data] = -1
        self.far_sent = self.far_bits.copy()
        self.far_sent[first:data] = self.far_bits[data]
        self.far_dtx = self.far_sent.copy()
        self.far_dtx[:first] = self.far_bits[data]
        self.far_first = first
        self.t_far_switch = self.t_far0 + first * UI
        self.t_far_data = self.t_far0 + data * UI
        self.neighbours = []
        for k, seed in enumerate((0x13, 0x2F, 0x4C, 0x71)):
            bits = prbs7(n_ui + FAR_LEAD, seed=seed)[FAR_LEAD:].astype(int)
            bits[:first] = -1
            self.neighbours.append((self.t_far0 + (k + 1) * UI / 5, bits))


def far_clock_start(t_ck, own_edge, phase, path):
    """The far clock's start (where its source's first rising edge begins) within one UI after
    t_ck, such that slicer E samples `phase` UI after the near end's own d_tx edges. path is the
    time from the source's start to E's instants (modulo one UI will do)."""
    if not 0.0 <= phase < 1.0:
        raise ValueError(f"phase {phase} is not in [0, 1) UI")
    return t_ck + (own_edge + phase * UI - path - t_ck) % UI


def deck(plan, codes, txd_points, c_pad_metal, save, wave, replica=True):
    """The lane deck's body. With replica=False the replica is off (rep_en = 0) and the run
    ends with the echo window."""
    vdd = _vdd()
    s = [f".param cpm={c_pad_metal:g}",
         f'.include "{ROOT / "circuits/lane.sp"}"', f'.include "{ROOT / "channel/channel.sp"}"',
         f'.include "{ROOT / "model/decks/far_end.sp"}"', "vddip vdd 0 {vdd}", "vddb vddb 0 {vdd}", "iib vddb ibias 50u"]

    # near end's clock, reset and byte
    stop = plan.t_end if replica else plan.t_still_end
    s.append(time_source("ck", "ckts", clock_points(plan.t_ck, 30e-12, 30e-12, UI - 30e-12, TCK, stop, vdd)))
    s.append("rck ckts ck_tx 100")
    s.append("crst rst 0 2f")
    s.append(f"vrst rsts 0 pwl(0 {{vdd}} {T_RST:.4e} {{vdd}} {T_RST + 50e-12:.4e} 0)")
    s.append("rrst rsts rst 1k")
    for k in range(8):
        s.append(time_source(f"txd{k}", f"txds{k}", txd_points[k]))
        s.append(f"rtxd{k} txds{k} txd{k} 1k")

    # control pins and codes
    for name, node, high in (("sen", "ser_en", True), ("m1", "mode1", False), ("m0", "mode0", False),
                             ("fen", "fe_en", True), ("cken", "ck_en", True), ("repen", "rep_en", replica)):
        s.append(static(name, node, high))
    for name, width, pin in (("drv_z", 4, "drv_z"), ("trim", 5, "trim"), ("shp", 3, "shp"),
                             ("os_e", 5, "ose"), ("os_o", 5, "oso"), ("dly", 7, "dly")):
        for k, b in enumerate(code_bits(codes[name], width)):
            s.append(static(f"{pin}{k}", f"{pin}{k}", b))

    # far end: the partner's txdrv at the same drv_z code, its replica loading pg and ng, on a
    # supply of its own; parked mid until its first data bit, then in data mode
    park = pwl_text([(0.0, vdd), (plan.t_far_switch, vdd), (plan.t_far_switch + EDGE, 0.0)])
    s += ["vddf vddf 0 {vdd}", time_source("fd", "fdtxs", pwl_bits(plan.far_dtx, plan.t_far0, UI, vdd, 0)),
          f"rfd fdtxs fdtx {FAR_DTX_R}",
          f"vfm1 fm1s 0 {park}", "rfm1 fm1s fm1 1k", static("fm0", "fm0", False)]
    for k, b in enumerate(code_bits(codes["drv_z"], 4)):
        s.append(static(f"fz{k}", f"fz{k}", b))
    # The replica-off run ends while the far end is parked, and its replica is off in park, so
    # that run takes the driver alone and saves the replica's 164 transistors.
    if replica:
        s.append("xfar fdtx fm1 fm0 fz3 fz2 fz1 fz0 fpad vddf 0 far_end cpm={cpm}")
    else:
        s.append("xfar fdtx fm1 fm0 fz3 fz2 fz1 fz0 fpad fpg fng vddf 0 far_pad cpm={cpm}")

    # forwarded clock over its own copy of the line
    clock = clock_points(plan.t_far_clock, EDGE, EDGE, UI - EDGE, TCK, stop, vdd)
    s += [time_source("fck", "fcks", clock), "rfck fcks fckp 50", f"cfck fckp 0 {C_PAD:g}",
          "xchc ckpad fckp chan1", "cckm ckpad 0 {cpm}"]

    # channel and the near pad's metal
    s += ["xch nb1 pad nb3 fb1 fpad fb3 chan3", "cpadm pad 0 {cpm}"]

    # neighbours: duplex PRBS7 sources at both ends of both aggressor lines, resting low at first
    for k, (node, (t0, bits)) in enumerate(zip(NEIGHBOURS, plan.neighbours)):
        src = time_source(f"nb{k}", f"nbs{k}", pwl_bits(bits, t0, UI, vdd, 0, idle=0))
        s += [src, f"rnb{k} nbs{k} {node} 50", f"cnb{k} {node} 0 {C_PAD:g}"]

    pins = ([f"txd{k}" for k in range(8)] + ["ck_tx ser_en rst mode1 mode0"]
            + [f"drv_z{k}" for k in (3, 2, 1, 0)] + ["rep_en"] + [f"trim{k}" for k in (4, 3, 2, 1, 0)]
            + [f"shp{k}" for k in (2, 1, 0)] + ["fe_en ibias"] + [f"ose{k}" for k in (4, 3, 2, 1, 0)]
            + [f"oso{k}" for k in (4, 3, 2, 1, 0)] + ["ck_en"] + [f"dly{k}" for k in (6, 5, 4, 3, 2, 1, 0)]
            + ["pad ckpad"] + [f"rxd{k}" for k in range(8)] + ["ck200_rx ck200_tx ckw vdd 0"])
    s.append(f"xl {' '.join(pins)} lane")
    s += [f"crxd{k} rxd{k} 0 5f" for k in range(8)]
    s += ["cl200r ck200_rx 0 10f", "cl200t ck200_tx 0 10f", "clckw ckw 0 10f"]

    s.append(".options klu")
    s.append(f".tran {TSTEP} {stop:.6e} 0 {TMAX if replica else TMAX_OFF}")
    s += [".control", "set num_threads=1", "run", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
          f"wrdata {wave} " + " ".join(save), ".endc"]
    return "\n".join(s) + "\n"


SAVE = ["v(xl.vsp)", "v(xl.vsn)", "v(xl.ck_rx)", "v(xl.ck_rx_b)", "v(xl.d_tx)", "v(pad)",
        "v(fpad)", "v(ck200_rx)", "i(vddip)"] + [f"v(rxd{k})" for k in range(8)]
SAVE_OFF = ["v(xl.vsp)", "v(xl.vsn)", "v(xl.ck_rx)", "v(xl.ck_rx_b)"]


# SERIALISER AND CLOCK TIMING

def timing_run(sim, dly, c_pad_metal):
    """A short run of the serialiser sending 0x55, so that d_tx toggles every UI, beside the
    forwarded clock's path (line, pad, clock receiver at code dly, its loads as in the lane).
    Returns ck200_tx's first rising edge after reset, where d_tx's crossings sit in the UI, and
    the time from the far clock source's start to slicer E's instants, modulo one UI."""
    t_src = 0.1e-9
    vdd, stop = _vdd(), 13.5e-9
    body = [f".param cpm={c_pad_metal:g}", f'.include "{ROOT / "channel/channel.sp"}"', "vdd vdd 0 {vdd}",
            time_source("ck", "ckts", clock_points(t_src, 30e-12, 30e-12, UI - 30e-12, TCK, stop, vdd)),
            "rck ckts ck_tx 100",
            f"vrst rsts 0 pwl(0 {{vdd}} {T_RST:.4e} {{vdd}} {T_RST + 50e-12:.4e} 0)", "rrst rsts rst 1k",
            "crst rst 0 2f"]
    body += [f"vt{k} txd{k} 0 {'{vdd}' if k % 2 == 0 else 0}" for k in range(8)] + ["ven ser_en 0 {vdd}"]
    body += ["xs " + " ".join(f"txd{k}" for k in range(8)) + " ck_tx ser_en rst d_tx d_tx_b ck200_tx ckw vdd 0 ser8",
             "cd d_tx 0 14f      $ the driver's input and route (estimate)",
             "c2 ck200_tx 0 10f", "cw ckw 0 10f"]

    # forwarded clock into the receiver, loaded as in the lane
    body += [time_source("fck", "fcks", clock_points(t_src, EDGE, EDGE, UI - EDGE, TCK, stop, vdd)),
             "rfck fcks fckp 50", f"cfck fckp 0 {C_PAD:g}", "xchc ckpad fckp chan1",
             "xckesd ckpad vdd 0 pad_esd", "cckm ckpad 0 {cpm}", static("cken", "ck_en", True)]
    for k, b in enumerate(code_bits(dly, 7)):
        body.append(static(f"dly{k}", f"dly{k}", b))
    body += ["xck ckpad ck_en dly6 dly5 dly4 dly3 dly2 dly1 dly0 ck_rx ck_rx_b vdd 0 ckrx",
             "csle ck_rx 0 15f      $ slicer E's clock input (estimate)",
             "cdes ck_rx 0 5f       $ des28's clock inverter, 1u/2u (estimate)",
             "cwck ck_rx 0 5f       $ wire load (estimate), as in the lane top",
             "cslo ck_rx_b 0 15f    $ slicer O's clock input (estimate)",
             "cwckb ck_rx_b 0 4f    $ wire load (estimate), as in the lane top"]
    body += [".options klu", f".tran {TSTEP} {stop:.4e} 0 {TMAX}", ".control", "set num_threads=1", "run",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
             "wrdata timing.txt v(ck200_tx) v(d_tx) v(ck_rx)", ".endc"]
    sim.run("timing", "\n".join(body))
    return timing_edges(sim.folder / "timing.txt", t_src)


def timing_edges(path, t_src=0.1e-9):
    """What timing_run returns, from its waveform file."""
    w = read_wrdata(path, ["v(ck200_tx)", "v(d_tx)", "v(ck_rx)"])
    t, half = w["time"], _vdd() / 2
    rises = measure.crossings(t, w["v(ck200_tx)"], half, "rise")
    rises = rises[rises > T_RST]
    if len(rises) < 2:
        raise SimError("the serialiser gave no ck200_tx after reset")
    late = t > rises[0] + 2 * TCK
    edges = np.concatenate([measure.crossings(t[late], w["v(d_tx)"][late], half, edge) for edge in ("rise", "fall")])
    if len(edges) < 8:
        raise SimError("the serialiser's d_tx does not toggle on 0x55")
    sampling = measure.crossings(t, w["v(ck_rx)"], half, "rise")
    sampling = sampling[sampling > 8e-9]      # after the receiver's coupling has settled
    if len(sampling) < 4:
        raise SimError("the clock receiver gave no ck_rx edges")
    path = (measure.grid_phase(sampling, UI) - t_src) % UI
    return rises[0], measure.grid_phase(edges, UI), path


def txd_sources(t_first_rise, t_end, near_bits, vdd):
    """PWL points for txd0..7. The serialiser samples txd on ck200_tx's falling edges; word w
    changes on the w-th rising edge counted from the first after reset (w = 0), so it is
    sampled half a period later with half a period of set-up and hold. Returns (points of each
    source, bits sent in order)."""
    period = 4 * TCK
    words = int((t_end - t_first_rise) / period) + 2
    bits = near_bits[: 8 * words].reshape(words, 8)
    sources = []
    for k in range(8):
        pts, last = [(0.0, 0.0)], 0.0
        for w in range(words):
            v = vdd * bits[w, k]
            t = t_first_rise + w * period
            if v != last:
                pts += [(t, last), (t + 50e-12, v)]
                last = v
        sources.append(pts)
    return sources, bits.reshape(-1)


# CALIBRATION BY THE LOGIC

def nearest_phase(grid, phase):
    """Index of the grid phase nearest `phase` around the UI circle; a tie goes to the smaller
    phase."""
    grid = np.asarray(grid, dtype=float)
    if grid.size == 0 or not np.isfinite(phase):
        raise ValueError("no calibrated phase to choose from")
    distance = np.abs((grid - phase + 0.5) % 1.0 - 0.5)
    ties = np.flatnonzero(np.isclose(distance, distance.min(), atol=1e-12))
    return int(ties[np.argmin(grid[ties])])


class LogicCalibration:
    """calibrate(params, phase) for the model: the RTL's calibration turn in Verilator around the
    decision-level model. The first call builds the RTL once and runs `phases` phases a UI, split
    over `parallel` simulations of that build (the turn repeated with a reset per phase); every
    other phase takes the codes of the nearest calibrated one."""

    def __init__(self, folder, phases=CALIBRATION_PHASES, seed=CALIBRATION_SEED, parallel=2,
                 simulator="verilator"):
        self.folder = Path(folder)
        self.grid = [j / phases for j in range(phases)]
        self.seed, self.parallel, self.simulator = seed, parallel, simulator
        self.found = None
        self.cpu = 0.0
        self.params_path = self.folder / "lane_params.json"
        self.build_dir = None
        self.building = None

    def __call__(self, params, phase):
        if self.found is None:
            self.found = self.run(params, self.grid)
        return dict(self.found[nearest_phase(self.grid, phase)])

    def at(self, params, phase):
        """The codes of a turn at exactly this phase (a grid phase is not run again)."""
        for j, grid in enumerate(self.grid):
            if self.found is not None and abs(grid - phase) < 1e-12:
                return dict(self.found[j])
        return self.run(params, [phase])[0]

    def start_build(self):
        """Starts the RTL's build, so that it can run beside the block runs; build() waits for it."""
        self.folder.mkdir(parents=True, exist_ok=True)
        folder = self.folder / f"{self.simulator}_build"
        command = [sys.executable, str(ROOT / "rtl/tb/calibrate.py"), "--simulator", self.simulator,
                   "--build-only", str(folder)]
        log = open(self.folder / "build.out", "w")
        self.building = (subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log, folder)

    def build(self):
        if self.building is None:
            self.start_build()
        proc, log, folder = self.building
        self.building = None
        wait_cpu(proc)
        log.close()
        self.cpu += proc.kusk_cpu
        if proc.returncode != 0:
            raise SimError(f"the logic's {self.simulator} build failed (exit {proc.returncode});"
                           f" see {folder.name}.log and build.out")
        self.build_dir = folder

    def run(self, params, phases):
        self.folder.mkdir(parents=True, exist_ok=True)
        params.to_json(self.params_path, "kusk/lane.py")
        if self.build_dir is None:
            self.build()
        parts = [phases[k::self.parallel] for k in range(self.parallel)]
        parts = [p for p in parts if p]
        procs = []
        for k, part in enumerate(parts):
            out = self.folder / f"calibration_{len(phases)}_{k}.json"
            out.unlink(missing_ok=True)
            command = [sys.executable, str(ROOT / "rtl/tb/calibrate.py"), str(self.params_path),
                       "--seed", str(self.seed), "--json", str(out), "--simulator", self.simulator,
                       "--build", str(self.build_dir)]
            command += [arg for p in part for arg in ("--phase", repr(float(p)))]
            log = open(self.folder / f"calibration_{len(phases)}_{k}.log", "w")
            procs.append((subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log, out))
        found = {}
        for proc, log, out in procs:
            wait_cpu(proc)
            log.close()
            self.cpu += proc.kusk_cpu
            if not out.is_file():
                raise SimError(f"the logic's calibration wrote no codes (exit {proc.returncode}); see {log.name}")
            for codes in json.loads(out.read_text()):
                found[float(codes["phase"])] = codes
        missing = [p for p in phases if float(p) not in found]
        if missing:
            raise SimError(f"the logic's calibration gave no codes at phases {missing}")
        return [found[float(p)] for p in phases]


# READING THE RUN

class Run:
    def __init__(self, path, names=SAVE):
        self.w = read_wrdata(path, names)
        self.t = self.w["time"]
        self.diff = self.w["v(xl.vsp)"] - self.w["v(xl.vsn)"]

    def instants(self):
        """Sampling instants of slicer E (ck_rx rising) and O (ck_rx_b rising), at mid-supply."""
        e = measure.crossings(self.t, self.w["v(xl.ck_rx)"], _vdd() / 2, "rise")
        o = measure.crossings(self.t, self.w["v(xl.ck_rx_b)"], _vdd() / 2, "rise")
        return e, o


def far_bit_at(plan, times, delay):
    """The far end's bit whose UI, delayed by `delay`, holds each instant (-1 when parked)."""
    n = far_index(plan, times, delay)
    ok = (n >= 0) & (n < len(plan.far_bits))
    out = np.full(len(n), -1)
    out[ok] = plan.far_bits[n[ok]]
    return out


def far_index(plan, times, delay):
    return np.floor((np.asarray(times, dtype=float) - plan.t_far0 - delay) / UI).astype(int)


def align_far(plan, times, values):
    """The channel-and-front-end delay that best explains the samples' signs (searched over
    three UI in 1/25 UI steps); returns (delay, bits)."""
    best = None
    for delay in np.arange(0, 3 * UI, UI / 25):
        bits = far_bit_at(plan, times, delay)
        use = bits >= 0
        if use.sum() < 16:
            continue
        v, b = values[use], bits[use]
        agree = np.mean((v > v.mean()) == (b == 1))
        if best is None or agree > best[0]:
            best = (agree, delay)
    if best is None:
        raise measure.MeasureError("no far-end bits fall on the sampling instants")
    return best[1], far_bit_at(plan, times, best[1])


def near_to_far(plan, run, near_bits, t_near0, own_pulse, least=LEAST_BITS):
    """The far end's ideal receiver while both ends send: fpad less the far end's own transmit
    (its pad pulse from the model's block runs superposed on the bits it sent), sampled once a
    UI at its best phase, against the near end's bits. Both ends send PRBS7, one sequence at two
    shifts, so the alignment is searched only over the near end's latency (0 to 16 UI after
    t_near0 + k UI for bit k): a receiver that saw the far end's own bits can't pass for one that
    saw the near end's. Returns (errors, compared, eye V, phase s)."""
    from model.eye import superpose
    start = plan.t_far_data + 2 * UI
    n = int((run.t[-1] - start) / UI) - 2
    skip = int(round((start - t_near0) / UI))
    far = (plan.t_far0 + EDGE / 2, plan.far_sent)
    best = None
    for phase in np.arange(0, UI, UI / 25):
        times = start + phase + UI * np.arange(n)
        v = measure.sample(run.t, run.w["v(fpad)"], times) - superpose(own_pulse, far, times)
        rx = (v > np.median(v)).astype(int)
        try:
            _, _, lag = measure.compare_bits(near_bits, rx, range(-skip - 2, -skip + 16), least=least)
        except measure.MeasureError:
            continue
        j = np.arange(max(0, lag), min(len(rx), len(near_bits) + lag))
        sent = near_bits[j - lag]
        eye = measure.eye_height(v[j], sent)
        threshold = 0.5 * (v[j][sent == 1].mean() + v[j][sent == 0].mean())
        errors = int(((v[j] > threshold).astype(int) != sent).sum())
        if best is None or eye > best[2]:
            best = (errors, len(j), eye, phase)
    if best is None:
        raise measure.MeasureError("the far end's receiver found no alignment with the near end's bits")
    return best


def far_to_near(plan, run, least=LEAST_BITS):
    """rxd bytes read 20 ps before each ck200_rx rising edge, rxd0 first, against the far end's
    PRBS. Returns (errors, compared, lag): stream bit j is the far end's bit j - lag."""
    edges = measure.crossings(run.t, run.w["v(ck200_rx)"], _vdd() / 2, "rise")
    edges = edges[edges > T_RST + 4 * TCK] - 20e-12
    rxd = np.array([measure.sample(run.t, run.w[f"v(rxd{k})"], edges) for k in range(8)])
    stream = (rxd.T.reshape(-1) > _vdd() / 2).astype(int)
    first = int((edges[0] - plan.t_far0) / UI)
    return measure.compare_bits(plan.far_bits, stream, range(-first - 8, -first + 64), least=least)


def rxd0_slicer(lag, e_indices):
    """Which slicer ('e' or 'o') decided rxd bit 0, from the alignment lag of the rxd stream
    and the far-bit indices that slicer E's instants decide (they share one parity)."""
    parities = set(int(n) % 2 for n in np.asarray(e_indices))
    if len(parities) != 1:
        raise measure.MeasureError("slicer E's instants decide far bits of both parities")
    return "e" if (-int(lag)) % 2 == parities.pop() else "o"


# FIGURES OF THE LANE RUN

def analyse(plan, run, off_run, params, codes, near_sent, t_near0, least=LEAST_BITS):
    """The lane's figures from its run and the replica-off run, with at least `least` bits
    compared each way. Returns (figures, slicers): slicers holds each slicer's instants while the
    far end sends and the far bits they decide."""
    from model.eye import error_pct, model_eye
    vdd = _vdd()
    e, o = run.instants()
    inst = np.sort(np.concatenate([e, o]))

    # echo: both slicers' instants in the echo window, replica off against calibrated
    window = (plan.t_echo, plan.t_still_end)
    inst_off = np.sort(np.concatenate(off_run.instants()))
    off = inst_off[(inst_off >= window[0]) & (inst_off < window[1])]
    cal = inst[(inst >= window[0]) & (inst < window[1])]
    v_off, v_cal = measure.sample(off_run.t, off_run.diff, off), measure.sample(run.t, run.diff, cal)
    echo_db = measure.echo_rejection_db(v_off, v_cal)

    # eye: each slicer's samples while the far end sends, classified by the far bit sent
    sending = lambda times: times[(times > plan.t_still_end) & (times < run.t[-1] - UI)]
    far_inst = sending(inst)
    delay, _ = align_far(plan, far_inst, measure.sample(run.t, run.diff, far_inst))
    eyes, deciding = {}, {}
    for name, times in (("e", sending(e)), ("o", sending(o))):
        bits = far_bit_at(plan, times, delay)
        deciding[name] = times[bits >= 0]
        eyes[name] = measure.eye_height(measure.sample(run.t, run.diff, deciding[name]), bits[bits >= 0])
    eye = measure.worst(eyes["e"], eyes["o"])

    # scan: the same eye with both slicers' instants moved across the UI
    offsets = (np.arange(SCAN_STEPS) - SCAN_STEPS // 2) * UI / SCAN_STEPS
    scan_times = [sending(e)[2:-2], sending(o)[2:-2]]
    scan = measure.eye_scan(run.t, run.diff, scan_times, lambda t: far_bit_at(plan, t, delay), offsets)

    # the model's eye at the same instants and sequences
    dtx = run.w["v(xl.d_tx)"]
    near_sequence = measure.bit_sequence(run.t, dtx, vdd / 2, UI)
    neighbours = [(t0 + EDGE / 2, np.where(bits < 0, 0, bits)) for t0, bits in plan.neighbours]
    model_worst, model_eyes = model_eye(params, codes, deciding, (plan.t_far0 + EDGE / 2, plan.far_sent),
                                        near_sequence, neighbours)

    # errors both ways
    if params.far_pad_pulse is None:
        raise SimError("the model's block runs gave no far-end pad pulse for the far receiver")
    err_nf, bits_nf, eye_far, _ = near_to_far(plan, run, near_sent, t_near0, params.far_pad_pulse, least)
    err_fn, bits_fn, lag_fn = far_to_near(plan, run, least)
    rxd0 = rxd0_slicer(lag_fn, far_index(plan, sending(e), delay))

    # energy: the slice's supply while both directions run
    power = measure.mean_power(run.t, -run.w["i(vddip)"], vdd, plan.t_still_end, run.t[-1]) + 50e-6 * vdd

    # relative phase of own d_tx edges to the sampling instants
    edges = np.concatenate([measure.crossings(run.t, dtx, vdd / 2, edge) for edge in ("rise", "fall")])
    edges = edges[edges > plan.t_echo]
    after = lambda times: times[times > plan.t_echo]

    figures = {
        "errors": err_nf + err_fn, "bits_each": min(bits_nf, bits_fn),
        "errors_near_to_far": err_nf, "bits_near_to_far": bits_nf,
        "errors_far_to_near": err_fn, "bits_far_to_near": bits_fn,
        "rxd0_from_slicer_o": int(rxd0 == "o"),
        "echo_rejection_db": echo_db,
        "echo_off_pp_mv": 1e3 * np.ptp(v_off), "echo_cal_pp_mv": 1e3 * np.ptp(v_cal),
        "eye_height_mv": 1e3 * eye, "eye_e_mv": 1e3 * eyes["e"], "eye_o_mv": 1e3 * eyes["o"],
        "eye_model_mv": 1e3 * model_worst, "eye_model_e_mv": 1e3 * model_eyes["e"],
        "eye_model_o_mv": 1e3 * model_eyes["o"], "eye_model_error_pct": error_pct(model_worst, eye),
        "scan_eye_best_mv": 1e3 * scan.max(), "scan_best_offset_ps": 1e12 * offsets[int(np.argmax(scan))],
        "scan_open_ui": float((scan > 0).sum()) / SCAN_STEPS,
        "far_rx_eye_mv": 1e3 * eye_far,
        "energy_pj_per_bit": power / 1.6e9 * 1e12, "power_mw": power * 1e3,
        "own_edge_to_sample_ui": measure.relative_phase(edges, after(e), UI),
        "own_edge_to_sample_o_ui": measure.relative_phase(edges, after(o), UI),
    }
    slicers = {name: (sending(times), far_bit_at(plan, sending(times), delay)) for name, times in (("e", e), ("o", o))}
    return figures, slicers


# MAIN

def main(argv=None):
    ap = argparse.ArgumentParser(description="The transistor lane at one corner: block runs, the model, "
                                             "the logic's calibration on it, then PRBS7 both ways.")
    ap.add_argument("--header", help="development only: a model header for a run by hand (else $SIGNOFF_HEADER)")
    ap.add_argument("--stand-in", help="development only, with --header: blocks to take from standins, comma-separated")
    ap.add_argument("--short", action="store_true",
                    help=f"development only: {SHORT_PRBS_UI} UI of far-end PRBS, compared from {SHORT_LEAST_BITS} "
                         "bits each way, too few for the rows")
    ap.add_argument("--plots", help="folder for the eye plot (also $KUSK_PLOTS); one subfolder a corner")
    args = ap.parse_args(argv)
    started = time.time()
    sim = _simulator(args)
    corner = os.environ.get("SIGNOFF_CORNER", "dev")
    vdd = _vdd()

    # BLOCK RUNS, MODEL AND THE LOGIC'S CALIBRATION
    from model.bench import run_model
    calibration = LogicCalibration(sim.folder / "logic")
    calibration.start_build()
    model_sim = Sim(sim.header, sim.netlist, sim.folder / "model")
    # the lane wakes no end, so it skips the wake's settling runs
    params, model_figures = run_model(model_sim, corner, calibrate=calibration, wake=False)
    worst_phase = float(model_figures["echo_worst_phase_ui"])
    found = calibration.at(params, worst_phase)
    if not found["done"]:
        raise SimError(f"the logic's calibration did not finish at phase {worst_phase:.4g} UI")
    codes = {"trim": int(found["trim"]), "shp": int(found["shp"]), "os_e": int(found["os_e"]),
             "os_o": int(found["os_o"]), "drv_z": int(model_figures["drv_z_code"]),
             "dly": int(model_figures["dly_code"])}
    c_pad_metal = 1e-15 * float(model_figures["c_pad_metal_ff"])

    # FAR CLOCK PHASE
    t_first, own_edge, path = timing_run(sim, codes["dly"], c_pad_metal)
    t_near0 = t_first + 4 * TCK   # the first word's bits leave no earlier than one word later
    t_far_clock = far_clock_start(0.1e-9, own_edge, worst_phase, path)
    path_model = EDGE / 2 + params.clock_flight + params.delay[codes["dly"]]
    plan = Plan(t_far_clock, t_near0, SHORT_PRBS_UI if args.short else PRBS_UI)

    # LANE, AND BESIDE IT THE SAME START WITH THE REPLICA OFF TO THE END OF THE ECHO WINDOW
    txd, near_sent = txd_sources(t_first, plan.t_end, prbs7(4096 + NEAR_LEAD, seed=0x3C)[NEAR_LEAD:].astype(int), vdd)
    procs = [sim.start("lane", deck(plan, codes, txd, c_pad_metal, SAVE, "lane.txt")),
             sim.start("echo_off", deck(plan, codes, txd, c_pad_metal, SAVE_OFF, "echo_off.txt", replica=False))]
    try:
        for proc in procs:
            sim.finish(proc)
    finally:
        for proc in procs:
            proc.kill()
    run, off_run = Run(sim.folder / "lane.txt"), Run(sim.folder / "echo_off.txt", SAVE_OFF)
    least = SHORT_LEAST_BITS if args.short else LEAST_BITS
    figures, slicers = analyse(plan, run, off_run, params, codes, near_sent, t_near0, least)

    lane_ui = plan.t_end / UI
    cpu_lane, cpu_off = sim.cpu["lane"], sim.cpu["echo_off"]
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.update({
        "model_worst_phase_ui": worst_phase,
        "far_clock_shift_ps": 1e12 * (plan.t_far_clock - plan.t_ck),
        "clock_path_model_error_ps": 1e12 * ((path_model - path + UI / 2) % UI - UI / 2),
        "neighbours_still_ui": STILL_UI,
        "codes_from_logic": 1, "calibration_phases": CALIBRATION_PHASES,
        "calibration_echo_timeout": int(found["echo_timeout"]),
        "calibration_offset_timeout": int(found["offset_timeout"]),
        "calibration_echo_timeout_phases": sum(int(c["echo_timeout"]) for c in calibration.found),
        "calibration_unfinished_phases": sum(not c["done"] for c in calibration.found),
        "drv_z_code": codes["drv_z"], "rep_trim_code": codes["trim"], "shp_code": codes["shp"],
        "os_e_code": codes["os_e"], "os_o_code": codes["os_o"], "dly_code": codes["dly"],
        "lane_ui": lane_ui, "cpu_s_per_bit": cpu_lane / lane_ui,
        "cpu_lane_s": cpu_lane, "cpu_echo_off_s": cpu_off, "cpu_timing_s": sim.cpu["timing"],
        "cpu_block_runs_s": float(model_figures["block_runs_cpu_s"]), "cpu_calibration_s": calibration.cpu,
        "cpu_s": own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime,
        "wall_s": time.time() - started,
    })
    for name, value in figures.items():
        print(f"{name} = {float(value):.6g}")

    plots_dir = args.plots or os.environ.get("KUSK_PLOTS")
    if plots_dir:
        from . import plots
        plots.lane_eye(ROOT / plots_dir / corner / "eye.png", run.t, run.diff, slicers,
                       title=f"slicer input, lane at {corner} (schematic)")
    return 0


def _simulator(args):
    stand_ins = set(filter(None, (args.stand_in or "").split(",")))
    if not args.header:
        if stand_ins:
            raise SimError("behavioural stand-ins are for development runs with --header only")
        return Sim.from_env("lane")

    # A development run by hand: the given model header, the named blocks as behavioural
    # stand-ins and the rest from circuits/. ser8 has no stand-in because the behavioural one
    # never sent its bits in order.
    unknown = stand_ins - (set(BLOCKS) - {"ser8"})
    if unknown:
        raise SimError(f"no stand-in for: {', '.join(sorted(unknown))}")
    folder = ROOT / "build/lane_dev"
    folder.mkdir(parents=True, exist_ok=True)
    parts = [(ROOT / "standins/common.sp").read_text()]
    parts += [(ROOT / ("standins" if b in stand_ins else "circuits") / f"{b}.sp").read_text() for b in BLOCKS]
    (folder / "cells.spice").write_text("\n".join(parts))
    _DEV_HEADER.append(args.header)

    # The sign-off command gives ngspice the kit's device models and the project's root on its
    # source path through an init file; a run by hand writes its own.
    if not os.environ.get("SPICE_USERINIT_DIR"):
        osdi = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        if not osdi.is_dir():
            raise SimError("no ngspice device models: set PDK_ROOT or SPICE_USERINIT_DIR")
        init = folder / "spice"
        init.mkdir(exist_ok=True)
        lines = ["set num_threads=1"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
        lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
        (init / ".spiceinit").write_text("\n".join(lines) + "\n")
        os.environ["SPICE_USERINIT_DIR"] = str(init)
    return Sim(Path(args.header).resolve(), folder / "cells.spice", folder)


def _vdd():
    """The corner's supply: from the sign-off command, or from a development header."""
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    if _DEV_HEADER:
        found = re.search(r"(?m)^\.param vdd=([\d.]+)", Path(_DEV_HEADER[0]).read_text())
        if found:
            return float(found[1])
    raise SimError("the corner's supply is unknown (no $SIGNOFF_VDD and no .param vdd in the header)")


_DEV_HEADER = []


if __name__ == "__main__":
    from model.eye import EyeError
    from model.params import ParamsError
    from model.pda import AnalysisError
    try:
        sys.exit(main())
    except (SimError, measure.MeasureError, EyeError, ParamsError, AnalysisError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
