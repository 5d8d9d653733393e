#!/usr/bin/env python3
"""Fit the replica's node and branch capacitance to the slicer-input residual, and read the banks.

Run from the project root with a model header (the first lines of a `signoff sim` run.sp, up to
`.param vdd`) and SPICE_USERINIT_DIR pointing at a folder with the kit's .spiceinit:

    python3 tools/fit_replica.py search --header HEADER --drvz 8 --trim 19 [--node 46 --branch 219] [--far spec]
    python3 tools/fit_replica.py banks --header HEADER

`search` runs the hybrid bench's circuit with the replica's banks replaced by one node capacitor
and one branch capacitor (drawn values in fF), and the front-end's copy of the branch by a capacitor
of a 6.75th of it, and walks both on a shrinking grid toward the smallest worst-phase residual at
the slicer input. The far end is the bench's driver parked mid, or with --far spec the
specification's far end (vdd/2 through 50 ohm with 150 fF). `banks` prints the effective node and
branch capacitance of circuits/repdrv.sp's banks and the front-end's copy at each shp code, open
steps included, at 1 GHz.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kusk import hybrid_meas, measure  # noqa: E402
from kusk.spice import read_wrdata  # noqa: E402

UI = 625e-12
SAVE = ["v(vsp)", "v(vsn)", "v(pad)"]


def mim_side(c_ff):
    """Side in um of a square cap_cmim of c_ff (1.5 fF/um2 and 0.04 fF/um of edge)."""
    return (-0.16 + math.sqrt(0.16 ** 2 + 6.0 * c_ff)) / 3.0


def plain_replica(node_ff, branch_ff):
    """circuits/repdrv.sp with one node and one branch capacitor in place of the banks."""
    text = (ROOT / "circuits/repdrv.sp").read_text()
    start = text.index("xdec shp2 shp1 shp0")
    end = text.index(".ends repdrv\n")
    node, branch = mim_side(node_ff), mim_side(branch_ff)
    plain = (f"xc2 me vss cap_cmim w={branch:.3f}u l={branch:.3f}u\n"
             f"xcn rep vss cap_cmim w={node:.3f}u l={node:.3f}u\n")
    return text[:start] + plain + text[end:]


def plain_fe(branch_ff):
    """circuits/fe.sp with one capacitor of a 6.75th of the branch in place of its copy of the bank."""
    text = (ROOT / "circuits/fe.sp").read_text()
    side = mim_side(branch_ff / 6.75)
    bank = "xbank me shp2 shp1 shp0 vdd vss fe_shpbank"
    if bank not in text:
        sys.exit("circuits/fe.sp has no branch bank to replace")
    return text.replace(bank, f"xcbe me vss cap_cmim w={side:.3f}u l={side:.3f}u")


def bench_body(drvz, trim, replica_on, far_model):
    """The hybrid bench's circuit at fixed codes, without its control block."""
    deck = (ROOT / "testbenches/hybrid.sp").read_text()
    net = deck[deck.index("\n") + 1:deck.index(".control")]
    for old, new in ((".param cz=7 cf=7 ct=16 cs=3 cren=1 ckick=0",
                      f".param cz={drvz} cf={drvz} ct={trim} cs=0 cren={1 if replica_on else 0} ckick=0"),
                     ("farm=0\n", f"farm={far_model}\n")):
        if old not in net:
            sys.exit(f"testbenches/hybrid.sp has no line with '{old.strip()}'")
        net = net.replace(old, new)
    return net


def run_deck(text, folder, name):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    res = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    out = Path(folder) / f"{name}.txt"
    if res.returncode != 0 or not out.exists():
        sys.exit(f"ngspice failed on {name}:\n" + res.stdout[-2000:] + res.stderr[-2000:])
    return read_wrdata(out, SAVE)


def transient(header, cells, body, folder, name):
    text = (f"* {name}\n.include {header}\n{cells}\n.include {ROOT / 'channel/channel.sp'}\n{body}\n"
            ".control\ntran 5p 9.2n 0 20p\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
            f"wrdata {name}.txt {' '.join(SAVE)}\nquit\n.endc\n.end\n")
    return run_deck(text, folder, name)


def worst_residual(cal, off):
    mid = 0.5 * (cal["v(pad)"].max() + cal["v(pad)"].min())
    edges = [float(measure.crossings(cal["time"], cal["v(pad)"], mid, e)[0]) for e in ("fall", "rise")]
    _, cal_pp, off_pp, _ = hybrid_meas.echo_rejection(
        off["time"], off["v(vsp)"] - off["v(vsn)"], cal["time"], cal["v(vsp)"] - cal["v(vsn)"], edges, UI)
    return cal_pp, off_pp


def cells_text(replica, fe):
    inc = [f".include {ROOT / 'circuits' / name}.sp" for name in ("txdrv", "pad_esd", "slicer")]
    return "\n".join(inc) + "\n" + replica + "\n" + fe


def search(args):
    with tempfile.TemporaryDirectory() as folder:
        header = os.path.abspath(args.header)
        far = 1 if args.far == "spec" else 0
        off = transient(header, cells_text(plain_replica(args.node, args.branch), plain_fe(args.branch)),
                        bench_body(args.drvz, args.trim, False, far), folder, "off")
        cache = {}

        def residual(point):
            key = (round(point[0], 1), round(point[1], 1))
            if key not in cache:
                cal = transient(header, cells_text(plain_replica(*key), plain_fe(key[1])),
                                bench_body(args.drvz, args.trim, True, far), folder, f"n{key[0]}_b{key[1]}")
                cache[key] = worst_residual(cal, off)[0]
                print(f"node {key[0]} fF, branch {key[1]} fF: {cache[key] * 1e3:.2f} mV pp", flush=True)
            return cache[key]

        point, steps = [args.node, args.branch], [12.0, 20.0]
        best = residual(point)
        while steps[0] >= 3:
            moved = False
            for axis in (0, 1):
                for sign in (1, -1):
                    trial = list(point)
                    trial[axis] = max(0.0, trial[axis] + sign * steps[axis])
                    value = residual(trial)
                    if value < best:
                        best, point, moved = value, trial, True
            if not moved:
                steps = [s / 2 for s in steps]
        print(f"best: node {point[0]} fF, branch {point[1]} fF, {best * 1e3:.2f} mV pp")


def banks(args):
    header = os.path.abspath(args.header)
    with tempfile.TemporaryDirectory() as folder:
        for code in range(8):
            bits = [(code >> k) & 1 for k in (2, 1, 0)]
            text = (f"* banks at code {code}\n.include {header}\n.include {ROOT / 'circuits/repdrv.sp'}\n"
                    f".include {ROOT / 'circuits/fe.sp'}\nvdd vdd 0 {{vdd}}\n"
                    + "".join(f"vs{k} s{k} 0 {{vdd*{b}}}\n" for k, b in zip((2, 1, 0), bits))
                    + "vbm bm 0 {vdd/2}\nx1 s2 s1 s0 t1 t2 t3 ln la lb vdd 0 repdrv_decode\n"
                    "vr r 0 dc 0.6 ac 1\nvm m 0 dc 0.6 ac 1\nvf f 0 dc 0.6 ac 1\n"
                    "xn r ln la lb bm vdd 0 repdrv_nodebank\n"
                    "xb m t1 t2 t3 ln bm vdd 0 repdrv_bank\n"
                    "xf f s2 s1 s0 vdd 0 fe_shpbank\n"
                    ".control\nac lin 1 1e9 1e9\nlet cn = -imag(i(vr))/(2*pi*1e9)*1e15\n"
                    "let cb = -imag(i(vm))/(2*pi*1e9)*1e15\nlet cf = -imag(i(vf))/(2*pi*1e9)*1e15\n"
                    "print cn cb cf\nquit\n.endc\n.end\n")
            deck = Path(folder) / "banks.sp"
            deck.write_text(text)
            res = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
            found = dict(re.findall(r"^(c[nbf]) = ([-\d.e+]+)", res.stdout, re.M))
            if res.returncode != 0 or set(found) != {"cn", "cb", "cf"}:
                sys.exit("ngspice failed on the banks:\n" + res.stdout[-2000:] + res.stderr[-2000:])
            print(f"shp {code}: node {float(found['cn']):.1f} fF, branch {float(found['cb']):.1f} fF, "
                  f"front-end copy {float(found['cf']):.2f} fF (x 6.75 = {6.75 * float(found['cf']):.1f})")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="what", required=True)
    s = sub.add_parser("search")
    s.add_argument("--header", required=True)
    s.add_argument("--drvz", type=int, required=True, help="drv_z code of both drivers")
    s.add_argument("--trim", type=int, required=True, help="replica trim code")
    s.add_argument("--node", type=float, default=46.0, help="start, fF")
    s.add_argument("--branch", type=float, default=219.0, help="start, fF")
    s.add_argument("--far", choices=("driver", "spec"), default="driver", help="far end of the bench")
    b = sub.add_parser("banks")
    b.add_argument("--header", required=True)
    args = ap.parse_args()
    search(args) if args.what == "search" else banks(args)


if __name__ == "__main__":
    main()
