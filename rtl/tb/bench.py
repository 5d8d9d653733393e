"""Closes the RTL's loops around the decision-level model: streams, host access, case setup."""

import re
from pathlib import Path

import numpy as np
from cocotb.triggers import FallingEdge, Timer
from cocotb.utils import get_sim_time

from model.decision import LEVELS, Codes, DecisionLane, Stream, residual_dc, synthetic

REG = {"control": 0x0, "mode": 0x1, "drv_z": 0x2, "trim": 0x3, "shp": 0x4, "os_e": 0x5,
       "os_o": 0x6, "dly": 0x7, "status": 0x8, "errors": 0x9, "seed": 0xA, "delay": 0xB,
       "strength": 0xC, "shape": 0xD, "residual": 0xE}
STATUS = {"done": 0, "echo_timeout": 1, "offset_timeout": 2, "buffer_flag": 3, "aligned": 4,
          "busy": 5, "in_turn": 6, "prbs_locked": 7, "prbs_lost": 8, "rx_drop": 9,
          "running": 10, "waking": 11}
SEEDS = {"a": 0x5B, "b": 0x26}      # lane_seed straps in tb_top
MARKER = 0xF2A4
MARKER_WORDS = 16
WAKE_WORDS = int(re.search(r"WAKE_WORDS = (\d+);",
                           (Path(__file__).resolve().parents[1] / "lane_pkg.sv").read_text())[1])
PERIOD_PS = 5000
LEVEL_OF_MODE = {1: 0.0, 2: 0.5}
NOISE_DRAWS = 4096
BIT_WEIGHTS = 1 << np.arange(8)


def bits_of(word, width=16):
    return [(word >> i) & 1 for i in range(width)]


BYTE_LEVELS = [bits_of(value, 8) for value in range(256)]


# MODEL AT BENCH SPEED
class BenchStream(Stream):
    """A model stream with a set lookup for its level check instead of numpy's, which also
    keeps the index of its last level other than mid."""

    allowed = frozenset(LEVELS)
    mid = frozenset([0.5])

    def __init__(self, name, still=False):
        super().__init__(name, still)
        self.last_driven = -1

    def append(self, levels):
        if not self.allowed.issuperset(levels):
            raise ValueError(f"{self.name}: levels must be 0, 0.5 or 1, got {levels}")
        count = len(levels)
        while self.size + count > len(self.data):
            self.data = np.concatenate([self.data, np.empty(len(self.data))])
        self.data[self.size:self.size + count] = levels
        if levels[-1] != 0.5:
            self.last_driven = self.size + count - 1
        elif not self.mid.issuperset(levels):
            self.last_driven = self.size + max(i for i, v in enumerate(levels) if v != 0.5)
        self.size += count
        self.still = False

    def quiet(self, first, last):
        """True when every level at first .. last is mid; raises for a bit not yet sent."""
        if self.still:
            return True
        if last >= self.size:
            raise IndexError(f"{self.name}: bit {last} asked for, only {self.size} sent")
        return self.last_driven < first


class BenchLane(DecisionLane):
    """DecisionLane with the per-byte overhead taken out, for a byte every ck200 cycle.

    The slicer input is summed as DecisionLane.inputs sums it, by correlation with the reversed
    taps (which is how numpy convolves), and the noise comes from the same generator drawn
    ahead in blocks, so every decision equals the model's own. A far end parked mid adds exactly
    zero, so its sums are skipped. The codes are checked once each time they change.
    """

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.own = BenchStream("own")
        self.far_bits = BenchStream("far")
        self.aggressors = [BenchStream(f"aggressor {k}", still=True)
                           for k in range(len(self.aggressors))]
        self.checked = None
        self.echo_reversed = {}
        self.far_reversed = [self.far[s][::-1].copy() for s in (0, 1)]
        self.next_reversed = [taps[::-1].copy() for taps in self.next]
        self.threshold = {}

    @property
    def rng(self):
        return self.generator

    @rng.setter
    def rng(self, generator):
        self.generator = generator
        self.draws = np.empty(0)
        self.drawn = 0

    def noise_of(self, count):
        if self.drawn + count > len(self.draws):
            rest = self.draws[self.drawn:]
            fresh = self.generator.normal(0.0, self.noise, max(NOISE_DRAWS, count))
            self.draws = np.concatenate([rest, fresh])
            self.drawn = 0
        out = self.draws[self.drawn:self.drawn + count]
        self.drawn += count
        return out

    def checked_codes(self, codes):
        codes = Codes(**codes) if isinstance(codes, dict) else codes
        if codes is not self.checked:
            codes.check()
            self.checked = codes
        return codes

    def inputs(self, first_ui, count, codes):
        codes = self.checked_codes(codes)
        first, last = int(first_ui), int(first_ui) + int(count) - 1
        if not codes.fe_en:
            return np.zeros(count)

        # own echo
        key = (codes.rep_en, codes.trim, codes.shp)
        taps = self.echo_reversed.get(key)
        if taps is None:
            taps = self.echo_reversed[key] = self.echo_taps(codes)[::-1].copy()
        reach = len(taps) - 1
        own = self.own.span(first - self.own_latency - reach, last - self.own_latency)
        v = np.correlate(own - 0.5, taps, "valid")
        state = own[reach:]

        # far end
        far0, far1 = self.far_reversed
        reach = len(far0) - 1
        lead = self.far_main - self.far_latency
        if not self.far_bits.quiet(first + lead - reach, last + lead):
            far = self.far_bits.span(first + lead - reach, last + lead) - 0.5
            v += (1 - state) * np.correlate(far, far0, "valid")
            v += state * np.correlate(far, far1, "valid")

        # neighbours
        for stream, latency, taps in zip(self.aggressors, self.aggressor_latency,
                                         self.next_reversed):
            if not stream.still:
                reach = len(taps) - 1
                v += np.correlate(stream.span(first - latency - reach, last - latency) - 0.5,
                                  taps, "valid")
        return v

    def decide(self, first_ui, count, codes):
        codes = self.checked_codes(codes)
        v = self.inputs(first_ui, count, codes)
        if self.noise:
            v = v + self.noise_of(len(v))
        key = (int(first_ui) % 2, int(count), codes.os_e, codes.os_o)
        threshold = self.threshold.get(key)
        if threshold is None:
            u = np.arange(int(first_ui), int(first_ui) + int(count))
            threshold = np.where(u % 2 == 0, self.params.thresholds["e"][codes.os_e],
                                 self.params.thresholds["o"][codes.os_o])
            self.threshold[key] = threshold
        return (v > threshold).astype(int)

    def byte(self, index, codes):
        return int(self.decide(8 * int(index) + 1, 8, codes) @ BIT_WEIGHTS)


def doubled(word):
    out = []
    for b in bits_of(word):
        out += [b, b]
    return out


class Prbs7:
    """x^7 + x^6 + 1 with the newest bit in bit 0 of the state, as in the RTL."""

    def __init__(self, state=0x7F):
        self.state = state & 0x7F or 1

    def bit(self):
        new = ((self.state >> 6) ^ (self.state >> 5)) & 1
        self.state = ((self.state << 1) | new) & 0x7F
        return new

    def word(self):
        return sum(self.bit() << i for i in range(16))


# SOURCES
class Still:
    """A partner parked mid (0.5) or low (0)."""

    def __init__(self, level):
        self.level = level

    def next_byte(self):
        return [self.level] * 8

    def restart(self):
        pass


class DataSource:
    """A partner in data mode: `lead` words of zeros (its wait after idle), a marker burst, then
    PRBS7, each bit twice at half speed."""

    def __init__(self, half=False, state=0x35, lead=0):
        self.half = half
        self.prbs = Prbs7(state)
        self.restart(lead=lead)

    def restart(self, half=None, lead=0):
        if half is not None:
            self.half = half
        self.markers = MARKER_WORDS
        self.bits = [0] * (16 * lead)

    def next_byte(self):
        while len(self.bits) < 8:
            if self.markers:
                word = MARKER
                self.markers -= 1
            else:
                word = self.prbs.word()
            self.bits += doubled(word) if self.half else bits_of(word)
        out, self.bits = self.bits[:8], self.bits[8:]
        return out


class PatternSource:
    """A neighbour calibrating: 1^8 0^8 periods inverted by its own seeded PRBS7."""

    def __init__(self, seed):
        self.state = seed & 0x7F or 1
        self.bits = []

    def next_byte(self):
        if len(self.bits) < 8:
            invert = ((self.state >> 6) ^ (self.state >> 5)) & 1
            self.state = ((self.state << 1) | invert) & 0x7F
            self.bits += bits_of(0xFF00 if invert else 0x00FF)
        out, self.bits = self.bits[:8], self.bits[8:]
        return out


# ONE END
class End:
    """One lane end in the testbench with the decision-level model of its receiver."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.analog = getattr(dut, f"analog_{name}")
        self.rxd = getattr(dut, f"rxd_{name}")
        self.ck200_tx = getattr(dut, f"ck200_tx_{name}")
        self.ck200_rx = getattr(dut, f"ck200_rx_{name}")
        self.ckw = getattr(dut, f"ckw_{name}")
        self.reg_addr = getattr(dut, f"reg_addr_{name}")
        self.reg_wdata = getattr(dut, f"reg_wdata_{name}")
        self.reg_we = getattr(dut, f"reg_we_{name}")
        self.reg_rdata = getattr(dut, f"reg_rdata_{name}")
        self.model = None
        self.far = Still(0.5)
        self.partner = None
        self.aggressors = []
        self.codes = Codes()
        self.levels = []
        self.mode = 1
        self.tx_count = 0
        self.rx_index = None
        self.last_rx = None
        self.flips = {}
        self.on_restart = None
        self.garble = None
        self.watch = None
        self.tasks = []

    def attach(self, params, phase=0.25, seed=1, noise=1.5e-3, own_latency=8, far_latency=32):
        self.model = BenchLane(params, phase=phase, seed=seed, noise=noise,
                               own_latency=own_latency, far_latency=far_latency)
        self.rx_index = None
        self.last_rx = None

    async def transmit(self):
        codes_of_bits = {}
        while True:
            await FallingEdge(self.ck200_tx)
            value = int(self.analog.value)
            self.mode = (value >> 8) & 3
            if self.mode == 0:
                levels = BYTE_LEVELS[value & 0xFF]
            elif self.mode in LEVEL_OF_MODE:
                levels = [LEVEL_OF_MODE[self.mode]] * 8
            else:
                raise RuntimeError(f"end {self.name}: driver off, which the model does not cover")
            codes = codes_of_bits.get(value >> 10)
            if codes is None:
                codes = Codes(trim=(value >> 10) & 31, shp=(value >> 15) & 7,
                              os_e=(value >> 18) & 31, os_o=(value >> 23) & 31,
                              rep_en=(value >> 28) & 1, fe_en=(value >> 29) & 1)
                codes_of_bits[value >> 10] = codes
            self.codes = codes
            self.levels = levels
            if self.watch is not None:
                self.watch(self)
            if self.model is not None:
                self.model.send_own(levels)
                if self.partner is None:
                    self.model.send_far(self.far.next_byte())
                for k, source in enumerate(self.aggressors):
                    self.model.send_aggressor(k, source.next_byte())
            if self.partner is not None and self.partner.model is not None:
                self.partner.model.send_far(levels)
            self.tx_count += 1

    async def receive(self):
        written = None
        while True:
            await FallingEdge(self.ck200_rx)
            now = get_sim_time("ps")
            if self.last_rx is None or now - self.last_rx > PERIOD_PS + PERIOD_PS // 2:
                if self.on_restart is not None:
                    self.on_restart(self)
                self.rx_index = self.tx_count - 3
            else:
                self.rx_index += 1
            self.last_rx = now
            if self.model is None:
                continue
            byte = self.model.byte(self.rx_index, self.codes) ^ self.flips.pop(self.rx_index, 0)
            if self.garble is not None:
                byte = self.garble(byte)

            # rxd holds between writes, so an unchanged byte is not written again
            if byte != written:
                self.rxd.value = byte
                written = byte

    # host port
    async def write(self, name, value):
        await FallingEdge(self.ckw)
        self.reg_addr.value = REG[name]
        self.reg_wdata.value = value
        self.reg_we.value = 1
        await FallingEdge(self.ckw)
        self.reg_we.value = 0

    async def read(self, name):
        await FallingEdge(self.ckw)
        self.reg_addr.value = REG[name]
        await Timer(1, unit="ns")
        return int(self.reg_rdata.value)

    async def status(self):
        value = await self.read("status")
        flags = {k: (value >> bit) & 1 for k, bit in STATUS.items()}
        flags["slip"] = value >> 12
        return flags

    async def wait_for(self, flag, limit_words, value=1):
        """Polls a status bit every 256 word clocks; False after limit_words."""
        waited = 0
        while waited < limit_words:
            await Timer(256 * 2 * PERIOD_PS, unit="ps")
            waited += 256
            if (await self.status())[flag] == value:
                return True
        return False

    async def mode_word(self, half=False, idle=False, park=0, host=False):
        await self.write("mode", int(half) | int(idle) << 1 | park << 2 | int(host) << 4)


# EXPECTED CODES
def best_trim(params, shp):
    residual = [abs(residual_dc(params, t, shp)) for t in range(32)]
    return int(np.argmin(residual)), residual


def ideal_os(params, slicer):
    """Code whose threshold is nearest the midpoint of the static-1 and static-0 inputs; with
    the far end parked mid that midpoint is zero whatever the residual."""
    return int(np.argmin(np.abs(params.thresholds[slicer])))


def corner_params(figures):
    return synthetic(**figures)
