"""Swing, skew and power of the replica bench's run at the searched codes (testbenches/replica.sp)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import block_meas as m  # noqa: E402
from kusk.spice import SimError, read_wrdata  # noqa: E402,F401

# as the deck's .param and data source: static 1, then 0^6 1^6 from T1
T1 = 0.6e-9
UI = 625e-12
ORDER = "fr"
NAMES = ["v(pad)", "v(rep)", "v(vdr)", "i(vdr)"]


def figures(wave):
    t = wave["time"]
    pad, rep = wave["v(pad)"], wave["v(rep)"]

    # levels: settled 1 before the pattern starts, settled 0 just before the run of zeros ends
    high_at, low_at = T1, T1 + 6 * UI
    pad_mid, _ = m.mid_level(t, pad, low_at, high_at)
    rep_mid, _ = m.mid_level(t, rep, low_at, high_at)
    pad_edges = m.edges(t, pad, pad_mid, ORDER)
    m.edges(t, rep, rep_mid, ORDER)

    # skew: each node crossing its own mid level, which is the crossing after scaling rep onto the pad;
    # both edges follow six UI or more of one state
    every = m.partner_delays(t, pad_edges, rep, rep_mid, inverted=False, reach=UI / 2)

    # swing and power over the twelve UI of 0^6 1^6 from half a UI before the falling edge
    start = pad_edges[0][1] - UI / 2
    stop = start + 12 * UI
    ratio = m.span(t, rep, start, stop) / m.span(t, pad, start, stop)
    volts = float(m.sample(t, wave["v(vdr)"], [start])[0])
    power = m.mean_power(t, -wave["i(vdr)"], volts, start, stop)

    levels = {name: m.sample(t, v, [low_at, high_at]) for name, v in (("pad", pad), ("rep", rep))}
    return {
        "main_replica_skew_ps": m.worst_magnitude(every) * 1e12,
        "rep_swing_ratio": ratio,
        "x_swing_error_pct": 100 * abs(ratio - 1),
        "power_mw": power * 1e3,
    }, [d * 1e12 for d in every], levels


def main(folder):
    values, every, levels = figures(read_wrdata(m.named_file(folder, "replica_codes.txt", "replica_shp"), NAMES))
    for name, (low, high) in levels.items():
        print(f"{name} settled at {low:.4f} V (near 0) and {high:.4f} V (near 1)")
    print("rep crossing less the pad's, falling and rising edge (ps): " + " ".join(f"{d:.2f}" for d in every))
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    m.run_in_folder(main)
