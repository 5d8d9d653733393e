"""Echo rejection of the hybrid bench's runs (testbenches/hybrid.sp), worst over the phase."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import block_meas as m  # noqa: E402
from kusk import hybrid_meas  # noqa: E402
from kusk.spice import read_wrdata  # noqa: E402

UI = 625e-12
NAMES = ["v(vsp)", "v(vsn)", "v(pad)", "v(rep)"]


def main(folder):
    off = read_wrdata(folder / "hybrid_off.txt", NAMES)
    cal = read_wrdata(m.named_file(folder, "hybrid_codes.txt", "hybrid_"), NAMES)
    kick = read_wrdata(folder / "hybrid_kick.txt", ["v(vsp)", "v(vsn)", "v(cke)", "v(cko)"])
    mid = 0.5 * (cal["v(pad)"].max() + cal["v(pad)"].min())
    edges = [m.crossings(cal["time"], cal["v(pad)"], mid, edge) for edge in ("fall", "rise")]
    if any(len(e) != 1 for e in edges):
        raise m.MeasureError("the calibrated run has not exactly one falling and one rising own edge")
    edges = [float(e[0]) for e in edges]

    # slicers' kick: each slicer at its own clock's rising edges, after its first clocked period
    level = 0.5 * kick["v(cke)"].max()
    spreads = []
    for node in ("v(cke)", "v(cko)"):
        rises = m.crossings(kick["time"], kick[node], level, "rise")[1:]
        if len(rises) < 2:
            raise m.MeasureError(f"the kick run clocked {node} fewer than three times")
        spreads.append(hybrid_meas.kick_bound(cal["time"], cal["v(vsp)"] - cal["v(vsn)"],
                                              kick["time"], kick["v(vsp)"] - kick["v(vsn)"], rises))
    kick_v = max(spreads)

    db, cal_pp, off_pp, phase = hybrid_meas.echo_rejection(
        off["time"], off["v(vsp)"] - off["v(vsn)"], cal["time"], cal["v(vsp)"] - cal["v(vsn)"], edges, UI,
        kick=kick_v)
    print(f"echo_rejection_db = {db:.4g}")
    print(f"residual_pp_mv = {(cal_pp - kick_v) * 1e3:.4g}")
    print(f"kick_mv = {kick_v * 1e3:.4g}")
    print(f"echo_off_pp_mv = {off_pp * 1e3:.4g}")
    print(f"worst_phase_ui = {phase:.4g}")


if __name__ == "__main__":
    m.run_in_folder(main)
