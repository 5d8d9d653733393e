"""The lane's parameters at one corner, as the block runs measure them.

Every pulse is the response at the slicer input (vsp - vsn, volts) to one bit of its source held
for one UI against all zeros, sampled STEPS times a UI from the source's own edge (index 0).
Signals superpose as sum over k of (b_k - 1/2) * pulse(t - k UI), so all-zeros and all-ones sit
symmetric about zero, the eye's centre line; thresholds are taken from that line.

The block runs record each step for a number of UI and take its final value from an operating
point; the pulse's last UI holds what the step still had to go (the tail lumped into one cursor),
so a static source's cursors add up to its DC step exactly.
"""

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

STEPS = 64          # samples a UI in every pulse
UI = 625e-12
TRIM_CODES = 32
SHP_CODES = 8
OS_CODES = 32
DLY_CODES = 128


class ParamsError(ValueError):
    """Parameters that are missing, garbled or of the wrong shape."""


@dataclass
class LaneParams:
    corner: str
    source: str                     # "schematic", "extracted" or "case" (typed in for a test)
    far_pulse: dict                 # {0: array, 1: array}: far end's pulse with the near end static 0 / 1
    echo_off_pulse: np.ndarray      # (SHP_CODES, n): near end's own pulse, replica off, fe at each shp code
    rep_pulse: np.ndarray           # (SHP_CODES, n): the replica's share in trim 16's strength, to be subtracted
    rep_gain: np.ndarray            # (TRIM_CODES,): replica strength per trim code over code 16's
    next_pulse: list                # one pulse per aggressor source (neighbours' two ends each)
    thresholds: dict                # {"e": (OS_CODES,), "o": (OS_CODES,)}: each slicer's threshold
                                    # per os code less the eye's centre line, so the front-end's
                                    # and the slicer's raw offsets are included (volts)
    delay: np.ndarray               # (DLY_CODES,): ckpad to ck_rx delay per dly code (seconds)
    duty_error: object = 0.0        # (DLY_CODES,): ck_rx_b's instant less ck_rx's, less one UI, per
                                    # dly code (seconds); a single value holds for every code
    fe_gain: dict = field(default_factory=dict)   # {0: gain, 1: gain}, near static 0 / 1
    figures: dict = field(default_factory=dict)   # other block figures, printed with the model's
    clock_flight: float = 0.0       # far clock source's edge to the clock pad's mid crossing (seconds)
    far_pad_pulse: object = None    # (n,) or None: the far end's own pulse at its pad (volts, from its
                                    # d_tx source's edge), for the lane bench's ideal far receiver

    def residual_pulse(self, trim, shp):
        """The calibrated echo's pulse at replica codes trim and shp."""
        return self.echo_off_pulse[shp] - self.rep_gain[trim] * self.rep_pulse[shp]

    def duty(self, dly=None):
        """O's instant less E's, less one UI, at delay code dly (seconds). Without a code, the
        median over the codes: a calibration at a relative phase does not know the code."""
        table = np.broadcast_to(np.asarray(self.duty_error, dtype=float), (DLY_CODES,))
        return float(np.median(table) if dly is None else table[dly])

    def check(self):
        """Raises ParamsError unless every array has its shape and holds numbers."""
        def finite(name, value, shape=None):
            try:
                value = np.asarray(value, dtype=float)
            except (TypeError, ValueError):
                raise ParamsError(f"{name} is not an array of numbers") from None
            if shape is not None and value.shape != shape:
                raise ParamsError(f"{name} has shape {value.shape}, not {shape}")
            if value.size == 0 or not np.all(np.isfinite(value)):
                raise ParamsError(f"{name} is empty or holds a value that is not a number")
            return value

        if sorted(self.far_pulse) != [0, 1]:
            raise ParamsError("far_pulse needs the near end's states 0 and 1")
        n = len(self.far_pulse[0])
        if n < 4 * STEPS or n % STEPS:
            raise ParamsError(f"pulses of {n} samples: at least 4 UI of {STEPS} samples each")
        for state in (0, 1):
            self.far_pulse[state] = finite(f"far_pulse[{state}]", self.far_pulse[state], (n,))
        self.echo_off_pulse = finite("echo_off_pulse", self.echo_off_pulse, (SHP_CODES, n))
        self.rep_pulse = finite("rep_pulse", self.rep_pulse, (SHP_CODES, n))
        self.rep_gain = finite("rep_gain", self.rep_gain, (TRIM_CODES,))
        self.next_pulse = [finite(f"next_pulse[{k}]", p, (n,)) for k, p in enumerate(self.next_pulse)]
        if sorted(self.thresholds) != ["e", "o"]:
            raise ParamsError("thresholds needs slicers e and o")
        for name in ("e", "o"):
            self.thresholds[name] = finite(f"thresholds[{name}]", self.thresholds[name], (OS_CODES,))
        self.delay = finite("delay", self.delay, (DLY_CODES,))
        duty = finite("duty_error", np.atleast_1d(np.asarray(self.duty_error, dtype=object)))
        if duty.shape not in ((1,), (DLY_CODES,)):
            raise ParamsError(f"duty_error has shape {duty.shape}, not one value or {DLY_CODES}")
        self.duty_error = np.full(DLY_CODES, duty[0]) if duty.size == 1 else duty
        finite("clock_flight", [self.clock_flight])
        if self.far_pad_pulse is not None:
            self.far_pad_pulse = finite("far_pad_pulse", self.far_pad_pulse, (n,))
        return self

    def to_json(self, path, generator):
        """Writes the parameters; the first key names the generator that made them."""
        data = {"generated_by": generator, "corner": self.corner, "source": self.source,
                "far_pulse": {str(k): list(map(float, v)) for k, v in self.far_pulse.items()},
                "echo_off_pulse": np.asarray(self.echo_off_pulse).tolist(),
                "rep_pulse": np.asarray(self.rep_pulse).tolist(),
                "rep_gain": list(map(float, self.rep_gain)),
                "next_pulse": [list(map(float, p)) for p in self.next_pulse],
                "thresholds": {k: list(map(float, v)) for k, v in self.thresholds.items()},
                "delay": list(map(float, self.delay)),
                "duty_error": [self.duty(dly) for dly in range(DLY_CODES)],
                "clock_flight": float(self.clock_flight),
                "fe_gain": {str(k): float(v) for k, v in self.fe_gain.items()},
                "figures": {k: float(v) for k, v in self.figures.items()}}
        if self.far_pad_pulse is not None:
            data["far_pad_pulse"] = list(map(float, self.far_pad_pulse))
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        try:
            data = json.loads(Path(path).read_text())
            params = cls(corner=data["corner"], source=data["source"],
                         far_pulse={int(k): v for k, v in data["far_pulse"].items()},
                         echo_off_pulse=data["echo_off_pulse"], rep_pulse=data["rep_pulse"],
                         rep_gain=data["rep_gain"], next_pulse=data["next_pulse"],
                         thresholds=data["thresholds"], delay=data["delay"],
                         duty_error=data["duty_error"], clock_flight=data["clock_flight"],
                         fe_gain={int(k): v for k, v in data.get("fe_gain", {}).items()},
                         figures=data.get("figures", {}), far_pad_pulse=data.get("far_pad_pulse"))
            return params.check()
        except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
            raise ParamsError(f"{path}: {error}") from None
