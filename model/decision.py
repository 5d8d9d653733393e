"""Decision-level model of one end's receiver, for closing the logic's loops around it.

Bit streams hold levels rather than bits: a driver parked mid sends 0.5, which contributes
nothing because signals superpose as (level - 1/2) * pulse, and one parked low sends 0.
"""

from dataclasses import dataclass

import numpy as np

from model.params import (LaneParams, OS_CODES, SHP_CODES, STEPS, TRIM_CODES, UI,
                          ParamsError)

LEVELS = (0.0, 0.5, 1.0)


@dataclass(frozen=True)
class Codes:
    trim: int = 16
    shp: int = 2
    os_e: int = 16
    os_o: int = 16
    rep_en: int = 1
    fe_en: int = 1

    def check(self):
        for name, top in (("trim", TRIM_CODES), ("shp", SHP_CODES), ("os_e", OS_CODES),
                          ("os_o", OS_CODES), ("rep_en", 2), ("fe_en", 2)):
            value = getattr(self, name)
            if not isinstance(value, (int, np.integer)) or not 0 <= value < top:
                raise ValueError(f"{name} = {value!r} is not a code in 0..{top - 1}")
        return self


class Stream:
    """A growing record of bit levels; indices before the first bit read as parked mid, and so
    does every index of a still stream (an aggressor that nothing has been sent for)."""

    def __init__(self, name, still=False):
        self.name = name
        self.still = still
        self.data = np.empty(4096)
        self.size = 0

    def append(self, levels):
        levels = np.asarray(levels, dtype=float).ravel()
        if not np.all(np.isin(levels, LEVELS)):
            raise ValueError(f"{self.name}: levels must be 0, 0.5 or 1, got {levels}")
        while self.size + len(levels) > len(self.data):
            self.data = np.concatenate([self.data, np.empty(len(self.data))])
        self.data[self.size:self.size + len(levels)] = levels
        self.size += len(levels)
        self.still = False

    def span(self, first, last):
        """Levels at first .. last; raises for a bit not yet sent."""
        if self.still:
            return np.full(last - first + 1, 0.5)
        if last >= self.size:
            raise IndexError(f"{self.name}: bit {last} asked for, only {self.size} sent")
        if first >= 0:
            return self.data[first:last + 1]
        if last < 0:
            return np.full(last - first + 1, 0.5)
        return np.concatenate([np.full(-first, 0.5), self.data[:last + 1]])


def sampled(pulse, offset):
    """One sample a UI of a pulse, starting offset samples after its source's edge."""
    pulse = np.asarray(pulse, dtype=float)
    return pulse[offset::STEPS]


class DecisionLane:
    """One end's receiver at a fixed relative phase of own edges to its sampling instants.

    phase is where the sampling instant of decision u falls within own bit u - own_latency,
    in UI from that bit's edge (0 <= phase < 1); far_latency is the far bit that decision u
    decides (u - far_latency), sampled at the far pulse's peak unless far_sample is given.
    Aggressor k is sent in own time with its own latency (default own_latency).
    """

    def __init__(self, params, phase=0.0, seed=1, noise=1.5e-3, own_latency=24,
                 far_latency=24, far_sample=None, aggressor_latency=None):
        if not isinstance(params, LaneParams):
            raise TypeError("params must be a LaneParams")
        params.check()
        if not 0.0 <= phase < 1.0:
            raise ValueError(f"phase {phase} is not in [0, 1) UI")
        if noise < 0:
            raise ValueError("noise must be non-negative")
        self.params = params
        self.phase = phase
        self.noise = noise
        self.rng = np.random.default_rng(seed)
        self.offset = min(int(round(phase * STEPS)), STEPS - 1)
        self.own_latency = int(own_latency)
        self.far_latency = int(far_latency)

        # far pulse at its sampling instant
        n = len(params.far_pulse[0])
        peak = int(np.argmax(params.far_pulse[0])) if far_sample is None else int(far_sample)
        if not 0 <= peak < n:
            raise ValueError(f"far_sample {peak} outside the pulse")
        self.far_main = peak // STEPS
        self.far = {s: sampled(params.far_pulse[s], peak % STEPS) for s in (0, 1)}

        self.own = Stream("own")
        self.far_bits = Stream("far")
        self.aggressors = [Stream(f"aggressor {k}", still=True) for k in range(len(params.next_pulse))]
        latency = own_latency if aggressor_latency is None else aggressor_latency
        self.aggressor_latency = ([int(latency)] * len(self.aggressors)
                                  if np.isscalar(latency) else [int(x) for x in latency])
        if len(self.aggressor_latency) != len(self.aggressors):
            raise ValueError("one aggressor latency per next pulse")
        self.next = [sampled(p, self.offset) for p in params.next_pulse]
        self.echo = {}

    # streams
    def send_own(self, levels):
        self.own.append(levels)

    def send_far(self, levels):
        self.far_bits.append(levels)

    def send_aggressor(self, k, levels):
        self.aggressors[k].append(levels)

    def echo_taps(self, codes):
        key = (codes.rep_en, codes.trim, codes.shp)
        if key not in self.echo:
            pulse = (self.params.residual_pulse(codes.trim, codes.shp) if codes.rep_en
                     else self.params.echo_off_pulse[codes.shp])
            self.echo[key] = sampled(pulse, self.offset)
        return self.echo[key]

    # slicer input
    def inputs(self, first_ui, count, codes):
        """Noiseless slicer input (volts) at UIs first_ui .. first_ui + count - 1."""
        codes = Codes(**codes) if isinstance(codes, dict) else codes
        codes.check()
        first, last = int(first_ui), int(first_ui) + int(count) - 1
        if not codes.fe_en:
            return np.zeros(count)

        # sums over taps as convolutions of each stream's span with its sampled pulse
        taps = self.echo_taps(codes)
        reach = len(taps) - 1
        own = self.own.span(first - self.own_latency - reach, last - self.own_latency)
        v = np.convolve(own - 0.5, taps, "valid")
        state = own[reach:]

        # far pulse at the near end's state at the instant (mid takes the mean)
        reach = len(self.far[0]) - 1
        lead = self.far_main - self.far_latency
        far = self.far_bits.span(first + lead - reach, last + lead) - 0.5
        v += (1 - state) * np.convolve(far, self.far[0], "valid")
        v += state * np.convolve(far, self.far[1], "valid")

        for stream, latency, taps in zip(self.aggressors, self.aggressor_latency, self.next):
            if not stream.still:
                reach = len(taps) - 1
                v += np.convolve(stream.span(first - latency - reach, last - latency) - 0.5,
                                 taps, "valid")
        return v

    def decide(self, first_ui, count, codes):
        """Decisions (0/1) at UIs first_ui.. ; E on even UIs, O on odd ones."""
        codes = Codes(**codes) if isinstance(codes, dict) else codes
        v = self.inputs(first_ui, count, codes)
        if self.noise:
            v = v + self.rng.normal(0.0, self.noise, len(v))
        u = np.arange(int(first_ui), int(first_ui) + int(count))
        threshold = np.where(u % 2 == 0, self.params.thresholds["e"][codes.os_e],
                             self.params.thresholds["o"][codes.os_o])
        return (v > threshold).astype(int)

    def byte(self, index, codes):
        """The deserialiser's byte: bit i is the decision at UI 8 * index + i + 1, so bit 0
        (first in time) comes from slicer O and the odd bits from slicer E."""
        bits = self.decide(8 * int(index) + 1, 8, codes)
        return int(sum(int(b) << i for i, b in enumerate(bits)))


# SYNTHETIC PARAMETERS

BRANCHES = 4               # branch indices in shp[1:0]


def shp_ratio(branch):
    """Time constant of the replica's slow part over nominal at a branch index: x0.75 to x1.35 in
    4 geometric steps. Fractional indices are taken on the same curve."""
    return 0.75 * (1.35 / 0.75) ** (np.asarray(branch, dtype=float) / (BRANCHES - 1))


def synthetic(corner="tt", ui_span=32, far_main=0.2, far_cursor=0.7, far_delay=0.5,
              fe_ratio=0.95, echo_pp=0.7, echo_delay=0.6, edge=0.15, slow_part=0.2,
              tau_channel=1.5, match_trim=17.3, match_shp=1.5, rep_step=0.022,
              dac_step=3.3e-3, offset_e=12e-3, offset_o=-7e-3, next_pp=15e-3,
              aggressors=2, fe_gain=1.4, drv_z=None):
    """A small LaneParams from typed figures, in volts at the slicer input and UI.

    The far pulse is a first-order step's one-UI difference whose peak is far_main, with
    far_cursor of the step reached in one UI; far_pulse[1] is fe_ratio of far_pulse[0].
    The echo's step rises with time constant edge to all but slow_part of its swing and creeps
    up the rest with tau_channel, as an echo whose share E(f) falls with frequency does; its
    all-ones to all-zeros swing is echo_pp. The replica copies it with its slow part settling
    with tau_channel * shp_ratio(shp & 3) / shp_ratio(match_shp), at strength
    1 + rep_step * (trim - 16) scaled so that match_trim matches exactly. match_shp is a branch
    index and may lie outside 0..3. The node level shp[2] leaves every pulse as it is. Thresholds
    step dac_step a code from each slicer's raw offset at code 16. Each aggressor's pulse is a
    bipolar glitch of next_pp peak to peak on own edges. drv_z, when given, is recorded as the
    block runs' drv_z_code.

    A higher branch index is a slower replica, as in the circuit, where it switches in more
    branch capacitance. Above the matching index the replica lags the pad after every own edge,
    and below it the replica leads, so the residual after an edge grows on either side of the
    match.
    """
    n = ui_span * STEPS
    t = np.arange(n) / STEPS

    def after(t0):
        return np.clip(t - t0, 0.0, None)

    tau_far = -1.0 / np.log(1.0 - far_cursor)
    amplitude = far_main / far_cursor
    step = amplitude * (1.0 - np.exp(-after(far_delay) / tau_far))
    far0 = step - np.concatenate([np.zeros(STEPS), step[:-STEPS]])

    def echo_step(tau_decay, swing):
        s = after(echo_delay)
        return swing * (1.0 - slow_part * np.exp(-s / tau_decay)) * (1.0 - np.exp(-s / edge))

    def pulse_of(step_response):
        return step_response - np.concatenate([np.zeros(STEPS), step_response[:-STEPS]])

    echo = pulse_of(echo_step(tau_channel, echo_pp))
    strength = 1.0 + rep_step * (match_trim - 16)
    replica = [pulse_of(echo_step(tau_channel * shp_ratio(k % BRANCHES) / shp_ratio(match_shp),
                                  echo_pp / strength)) for k in range(SHP_CODES)]

    glitch = np.where((t >= echo_delay) & (t < echo_delay + 0.4), 1.0, 0.0)
    glitch = 0.5 * next_pp * (glitch - np.roll(glitch, STEPS))
    codes = np.arange(OS_CODES) - 16
    params = LaneParams(
        corner=corner, source="case",
        far_pulse={0: far0, 1: fe_ratio * far0},
        echo_off_pulse=np.tile(echo, (SHP_CODES, 1)),
        rep_pulse=np.array(replica),
        rep_gain=1.0 + rep_step * (np.arange(TRIM_CODES) - 16),
        next_pulse=[glitch.copy() for _ in range(aggressors)],
        thresholds={"e": offset_e + dac_step * codes, "o": offset_o + dac_step * codes},
        delay=np.linspace(0.0, 700e-12, 128),
        fe_gain={0: fe_gain, 1: fe_gain * fe_ratio},
        figures={"match_trim": match_trim, "match_shp": match_shp, "dac_step_mv": dac_step * 1e3})
    if drv_z is not None:
        params.figures["drv_z_code"] = drv_z
    return params.check()


def residual_dc(params, trim, shp):
    """Static residual echo: slicer input with the near end at all ones less all zeros."""
    return float(np.sum(params.residual_pulse(trim, shp)[::STEPS]))


def load(path):
    """LaneParams from a JSON file; ParamsError for a missing or garbled one."""
    return LaneParams.from_json(path)


__all__ = ["Codes", "DecisionLane", "Stream", "synthetic", "shp_ratio", "residual_dc", "load",
           "ParamsError", "UI"]
