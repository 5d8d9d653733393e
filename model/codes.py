"""Calibration on the model: the codes that the lane's echo and offset loops reach at one
relative phase of own edges to sampling instants.

codes_by_search is a stand-in for the logic's own loops run on the model. It follows the same
steps (strength by static thresholds, then shape, then strength again from the held trim, then
each slicer's offset at near static 1 and 0) without noise: a threshold is the fractional DAC
code where the slicer's threshold meets the level, as the ones-density refinement finds it.
Each strength run sets the node level shp[2] from its trim and drv_z, and the shape step tries
every branch index shp[1:0] and keeps the one whose swings around the echo's crossing vary least.
"""

import numpy as np

from .params import OS_CODES, STEPS, TRIM_CODES, UI
from .pda import at_age, distortion

ITERATIONS = 64          # echo loop limit (each loop), as the logic's
PATTERN_HALF = 8         # shape pattern 1^8 0^8
START_SHP = 2            # SHP's reset value: node level 0, branch index 2
START_TRIM = 16
BRANCHES = 4             # branch indices in shp[1:0]
MIN_REJECTION_DB = 24    # a shape end flags only past this
DRV_Z_RESET = 8

# node level rule, as in rtl/lane_pkg.sv
REPLICA_LEGS = 29
DRIVER_LEGS = 148
DRIVER_LEGS_PER_CODE = 5
SCALE_NUMERATOR = 34
SCALE_DENOMINATOR = 125


def drv_z_of(params):
    """The DRV_Z code that the calibration runs at: the block runs' code, else the reset value."""
    code = params.figures.get("drv_z_code", DRV_Z_RESET)
    if not float(code).is_integer() or not 0 <= code <= 15:
        raise ValueError(f"drv_z_code {code!r} is not a code in 0..15")
    return int(code)


def node_level(trim, drv_z):
    """shp[2]: 1 when the replica's scale (29 + trim) / (148 + 5 drv_z) is above 34 / 125."""
    replica = (REPLICA_LEGS + int(trim)) * SCALE_DENOMINATOR
    driver = (DRIVER_LEGS + DRIVER_LEGS_PER_CODE * int(drv_z)) * SCALE_NUMERATOR
    return int(replica > driver)


def static_level(residual, state):
    """Slicer-input level with the far end at mid and the near end static 0 or 1."""
    # a static source's cursors add up to the pulse's area in UI
    return (state - 0.5) * residual.sum() / STEPS


def code_of(thresholds, level):
    """Fractional code where the slicer's threshold meets `level` (its 50 %-ones point). A level
    outside the DAC's reach saturates at the end code it presses against."""
    thresholds = np.asarray(thresholds, dtype=float)
    above = level - thresholds
    change = np.flatnonzero(np.sign(above[1:]) != np.sign(above[:-1]))
    if change.size == 0:
        return float(np.argmin(np.abs(above)))
    c = change[0]
    return float(c + above[c] / (above[c] - above[c + 1]))


def saturated(code):
    return code <= 0 or code >= OS_CODES - 1


def pattern_level(residual, position):
    """Level `position` UI after a rising own edge of the periodic pattern 1^8 0^8."""
    n_ui = len(residual) // STEPS
    k = np.arange(int(np.floor(position)) - n_ui - 1, int(np.floor(position)) + 1)
    bits = (np.mod(k, 2 * PATTERN_HALF) < PATTERN_HALF).astype(float)
    return float(((bits - 0.5) * at_age(residual, position - k)).sum())


def own_phases(params, phase):
    """Each slicer's instant after own edges (UI): E at `phase`, O one UI and the duty error later
    (the median over the delay codes, since the search runs before a code is chosen)."""
    return {"e": phase, "o": phase + params.duty() / UI}


def echo_crossing(params, shp):
    """Age (UI) where the replica-off echo crosses mid after a rising own edge of the pattern, as
    the logic's edge alignment finds it."""
    ages = np.arange(PATTERN_HALF * STEPS) / STEPS
    levels = np.array([pattern_level(params.echo_off_pulse[shp], x) for x in ages])
    changed = np.flatnonzero(np.sign(levels) != np.sign(levels[0]))
    if changed.size == 0:
        raise ValueError(f"the replica-off echo at shp {shp} does not cross mid")
    return float(ages[changed[0]])


def crossing_positions(params, phase, crossing):
    """The four instants the logic reads around the echo's crossing, in time order: the last
    before it and three after. Returns (slicer, age) pairs."""
    instants = []
    for name, parity in (("e", 0), ("o", 1)):
        first = own_phases(params, phase)[name] + parity
        instants += [(first + 2 * m, name) for m in range(-1, PATTERN_HALF // 2)]
    instants.sort()
    after = next(k for k, (age, _) in enumerate(instants) if age >= crossing)
    if after < 1 or after + 2 >= len(instants):
        raise ValueError(f"the crossing at {crossing:.3f} UI leaves no room for the four positions")
    return [(name, age) for age, name in instants[after - 1:after + 3]]


def shape_variation(params, residual, positions):
    """Total variation, in DAC codes, of the offset-free swings (rising less falling threshold) at
    the four positions, with zero before and after for the matched static levels."""
    swings = [0.0]
    for name, age in positions:
        thr = params.thresholds[name]
        rising = code_of(thr, pattern_level(residual, age))
        falling = code_of(thr, pattern_level(residual, age + PATTERN_HALF))
        swings.append(rising - falling)
    swings.append(0.0)
    return float(np.abs(np.diff(swings)).sum())


def _walk(measure, start, last, direction):
    """Steps a code from `start` until the measure changes sign between neighbouring codes, keeping
    the code of the smaller magnitude. As in the RTL, a zero reads as the sign that steps the code
    up, and as the other sign at the last code, so a run takes one code more past a zero and ends
    on a change. Returns (code, flag, steps)."""
    def sign(value, at):
        if value != 0:
            return np.sign(value)
        return -direction if at == last else direction

    code, value = start, measure(start)
    for steps in range(1, ITERATIONS + 1):
        if value is None:
            return code, True, steps
        nxt = code + (1 if sign(value, code) * direction > 0 else -1)
        if not 0 <= nxt <= last:
            return code, True, steps
        new = measure(nxt)
        if new is None:
            return code, True, steps
        if sign(new, nxt) != sign(value, code):
            return (nxt if abs(new) < abs(value) else code), False, steps
        code, value = nxt, new
    return code, True, ITERATIONS


def codes_by_search(params, phase):
    """Codes (trim, shp, os_e, os_o) and flags at the relative phase `phase` (UI, E's instant after
    the near end's own edges)."""
    thr_e = params.thresholds["e"]
    drv_z = drv_z_of(params)

    def split(trim, shp):
        r = params.residual_pulse(trim, shp)
        c1 = code_of(thr_e, static_level(r, 1))
        c0 = code_of(thr_e, static_level(r, 0))
        if saturated(c1) and saturated(c0) and (c1 > 0) == (c0 > 0):
            return None
        return c1 - c0

    # a stronger replica lowers c1 - c0 when its share has the echo's sign
    share = np.sign(params.rep_pulse[START_SHP].sum() * (params.rep_gain[-1] - params.rep_gain[0]))
    trim, flag_trim, steps = _walk(lambda t: split(t, START_SHP), START_TRIM, TRIM_CODES - 1, share)

    # every branch index at the node level the trim asks for, the least variation kept (the
    # lower index on a tie); an end index flags past the echo budget
    held = trim
    level = node_level(held, drv_z)
    positions = crossing_positions(params, phase, echo_crossing(params, 4 * level + START_SHP % BRANCHES))
    variation = [shape_variation(params, params.residual_pulse(held, 4 * level + b), positions)
                 for b in range(BRANCHES)]
    branch = int(np.argmin(variation))
    steps_shp = BRANCHES
    flag_shp = (branch in (0, BRANCHES - 1)
                and rejection_db(params, held, 4 * level + branch, phase) < MIN_REJECTION_DB)

    trim, flag_again, steps_again = _walk(lambda t: split(t, 4 * level + branch), held,
                                          TRIM_CODES - 1, share)
    shp = 4 * node_level(trim, drv_z) + branch

    r = params.residual_pulse(trim, shp)
    codes = {"trim": trim, "shp": shp}
    offset_timeout = False
    for name in ("e", "o"):
        c1 = code_of(params.thresholds[name], static_level(r, 1))
        c0 = code_of(params.thresholds[name], static_level(r, 0))
        if saturated(c1) and saturated(c0) and (c1 > 0) == (c0 > 0):
            offset_timeout = True
        codes[f"os_{name}"] = int(np.clip(np.floor((c1 + c0) / 2 + 0.5), 0, OS_CODES - 1))
    codes["echo_timeout"] = bool(flag_trim or flag_shp or flag_again)
    codes["offset_timeout"] = offset_timeout
    codes["echo_steps"] = steps + steps_shp + steps_again
    return codes


def rejection_db(params, trim, shp, phase):
    """Replica off against calibrated, peak-to-peak at the worse slicer's instant (model)."""
    worst = np.inf
    for name, tau in own_phases(params, phase).items():
        off = distortion(params.echo_off_pulse[shp], tau)
        cal = distortion(params.residual_pulse(trim, shp), tau)
        worst = min(worst, 20 * np.log10(off / cal) if cal > 0 else np.inf)
    return float(worst)
