"""Echo rejection of the hybrid bench's runs (testbenches/hybrid.sp), worst over the phase."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import block_meas as m  # noqa: E402
from kusk import hybrid_meas  # noqa: E402
from kusk.spice import read_wrdata  # noqa: E402

UI = 625e-12
NAMES = ["v(vsp)", "v(vsn)", "v(pad)", "v(rep)"]


def own_edges(run, name):
    """The pad's falling and rising crossings of its mid level in one pattern run."""
    mid = 0.5 * (run["v(pad)"].max() + run["v(pad)"].min())
    edges = [m.crossings(run["time"], run["v(pad)"], mid, edge) for edge in ("fall", "rise")]
    if any(len(e) != 1 for e in edges):
        raise m.MeasureError(f"{name} has not exactly one falling and one rising own edge")
    return [float(e[0]) for e in edges]


def probe_files(folder, code):
    """The four shape probes of the calibrated code's node level, by branch index. Any other probe
    file, or a missing one, is refused."""
    found = {}
    for path in folder.glob("hybrid_shp*.txt"):
        match = re.fullmatch(r"hybrid_shp(\d+)\.txt", path.name)
        if not match:
            raise m.MeasureError(f"unexpected shape probe file {path.name}")
        found[int(match[1])] = path
    level = code // 4
    wanted = [4 * level + index for index in range(4)]
    if sorted(found) != wanted:
        raise m.MeasureError(f"shape probes {sorted(found)} are not the four of node level {level}, {wanted}")
    return [found[shp] for shp in wanted]


def main(folder):
    off = read_wrdata(folder / "hybrid_off.txt", NAMES)
    cal_path = m.named_file(folder, "hybrid_codes.txt", "hybrid_shp")
    match = re.fullmatch(r"hybrid_shp(\d+)\.txt", cal_path.name)
    if not match:
        raise m.MeasureError(f"unexpected calibrated file {cal_path.name}")
    code = int(match[1])
    runs = [(read_wrdata(path, NAMES), path.name) for path in probe_files(folder, code)]
    probes = [(run["time"], run["v(vsp)"] - run["v(vsn)"], *own_edges(run, name)) for run, name in runs]
    cal = runs[code % 4][0]
    kick = read_wrdata(folder / "hybrid_kick.txt", ["v(vsp)", "v(vsn)", "v(cke)", "v(cko)"])

    # slicers' kick: each slicer at its own clock's rising edges, after its first clocked period. The
    # kick run is made at the deck's branch index only, and its bound is added at every phase
    level = 0.5 * kick["v(cke)"].max()
    spreads = []
    for node in ("v(cke)", "v(cko)"):
        rises = m.crossings(kick["time"], kick[node], level, "rise")[1:]
        if len(rises) < 2:
            raise m.MeasureError(f"the kick run clocked {node} fewer than three times")
        spreads.append(hybrid_meas.kick_bound(cal["time"], cal["v(vsp)"] - cal["v(vsn)"],
                                              kick["time"], kick["v(vsp)"] - kick["v(vsn)"], rises))
    kick_v = max(spreads)

    # the echo at the calibrated run's own edges, the residual at each phase's branch index
    db, cal_pp, off_pp, phase, index = hybrid_meas.phase_calibrated_rejection(
        off["time"], off["v(vsp)"] - off["v(vsn)"], own_edges(cal, cal_path.name), probes, UI, kick=kick_v)
    print(f"echo_rejection_db = {db:.4g}")
    print(f"residual_pp_mv = {(cal_pp - kick_v) * 1e3:.4g}")
    print(f"kick_mv = {kick_v * 1e3:.4g}")
    print(f"echo_off_pp_mv = {off_pp * 1e3:.4g}")
    print(f"worst_phase_ui = {phase:.4g}")
    print(f"worst_phase_shp = {4 * (code // 4) + index}")


if __name__ == "__main__":
    m.run_in_folder(main)
