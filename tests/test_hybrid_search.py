"""Known answers for the trim and shape searches of the hybrid, replica and hybrid_ac decks: each
deck's own search rule is run in ngspice on synthetic values in place of its probes."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["hybrid.sp", "replica.sp", "hybrid_ac.sp"]

# the shape rule in three parts: the probe order up to the probe's code, the reading of its four
# swings, and from the total variation to the choice of the branch index
SHAPE_ORDER = ("compose order values 2 3 1 0\n", "  let ss = 4*lev + bi\n")
SHAPE_READ = ("  meas tran tfall when", "  let sw[3] = $swings[4]\n")
SHAPE = ("  let tv[bi] = ", "let shp = 4*lev + bi\n")
# the trim rule runs from the bracket update to the choice between the two codes around the sign change
TRIM = ("  if dtr[cc] < 0\n", "      let trim = lo\n    end\n  end\nend\n")
LEVEL = ("let lev = 0\n", "  let lev = 1\nend\n")
TRIM_START = "let dtr = vector(32)\nlet lo = -1\nlet hi = 32\nlet cc = {}\nlet prev = -1\nlet probes = 0\n"
# first trim probe: the hybrid bench starts where tt and its mismatch samples land
FIRST_TRIM = {"hybrid.sp": 18, "replica.sp": 16, "hybrid_ac.sp": 16}


def rule(deck, marks):
    text = (ROOT / "testbenches" / deck).read_text()
    start = text.index(marks[0])
    return text[start:text.index(marks[1], start) + len(marks[1])]


def starts(deck):
    """The deck's trim search starts (first code and open bracket), as the tests assume them."""
    text = (ROOT / "testbenches" / deck).read_text()
    return all(re.search(rf"(?m)^let {name} = {value}$", text)
               for name, value in (("cc", FIRST_TRIM[deck]), ("hi", 32), ("lo", -1), ("prev", -1)))


def ngspice(lines):
    deck = "\n".join(["* search rule", "r1 a 0 1", "v1 a 0 1", ".control", *lines, "quit", ".endc", ".end", ""])
    return subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=60)


def search(deck, values):
    """Runs one deck's trim rule on `values` (c1 - c0 at every code, mV); returns the probed codes and
    the final code."""
    truth = [f"let truth = vector({len(values)})"] + [f"let truth[{k}] = {v:.6g}" for k, v in enumerate(values)]
    out = ngspice([*truth, TRIM_START.format(FIRST_TRIM[deck]).rstrip("\n"), "while hi - lo > 1",
                   "  let dtr[cc] = truth[cc]", '  echo "probe $&cc"', rule(deck, TRIM).rstrip("\n"),
                   'echo "final $&trim"'])
    probes = [int(x) for x in re.findall(r"(?m)^probe (-?\d+)", out.stdout)]
    final = re.findall(r"(?m)^final (-?\d+)", out.stdout)
    assert len(final) == 1, out.stdout + out.stderr
    return probes, int(final[0])


def shape(deck, swings, level=0, trim=18):
    """Runs one deck's shape rule on `swings` (the four swings of every branch index, mV); returns the
    probed indices, each probe's printed total variation by index and the final shp code."""
    truth = ["let truth = vector(16)"] + [f"let truth[{4 * b + k}] = {v:.6g}"
                                          for b, four in enumerate(swings) for k, v in enumerate(four)]
    feed = [f"  let sw[{k}] = truth[4*bi + {k}]" for k in range(4)]
    out = ngspice([*truth, f"let lev = {level}", f"let trim = {trim}", rule(deck, SHAPE_ORDER).rstrip("\n"),
                   '  echo "probe $&bi"', *feed, rule(deck, SHAPE).rstrip("\n"), 'echo "final $&shp"'])
    probes = [int(x) for x in re.findall(r"(?m)^probe (-?\d+)", out.stdout)]
    printed = {int(code) % 4: float(value) for code, value in
               re.findall(r"(?m)^shp (\d+): total variation (\S+) mV at trim \d+$", out.stdout)}
    final = re.findall(r"(?m)^final (-?\d+)", out.stdout)
    assert len(final) == 1, out.stdout + out.stderr
    return probes, printed, int(final[0])


def line(slope, zero, count):
    return [slope * (code - zero) for code in range(count)]


@pytest.mark.parametrize("deck", DECKS)
def test_every_deck_shares_the_search_rules(deck):
    assert starts(deck)
    for marks in (SHAPE_ORDER, SHAPE_READ, SHAPE, TRIM, LEVEL):
        assert rule(deck, marks) == rule("hybrid.sp", marks)


def flat(levels):
    """Four equal swings per index: the total variation is twice the swing."""
    return [[level] * 4 for level in levels]


@pytest.mark.parametrize("deck", DECKS)
def test_shape_probes_every_index_in_order(deck):
    swings = [[1, 3, -2, 0.5], [0, 4, 0, 0], [-2, -2, -2, -2], [0.5, 1, 1.5, 2.5]]
    probes, printed, final = shape(deck, swings)
    assert probes == [2, 3, 1, 0]
    # by hand, with zero before the first swing and after the last
    assert printed == pytest.approx({0: 11.0, 1: 8.0, 2: 4.0, 3: 5.0}, abs=1e-4)
    assert final == 2
    assert shape(deck, swings, level=1)[2] == 6


@pytest.mark.parametrize("deck", DECKS)
def test_shape_keeps_the_least_variation_in_both_orders(deck):
    assert shape(deck, flat([9, 1.5, 2.5, 7]))[2] == 1
    assert shape(deck, flat([9, 2.5, 1.5, 7]))[2] == 2
    assert shape(deck, flat([1, 2, 3, 4]))[2] == 0
    assert shape(deck, flat([4, 3, 2, 1]))[2] == 3
    # a negative swing counts by its size
    assert shape(deck, flat([5, -1, 2, 3]))[2] == 1
    assert shape(deck, flat([-1, 5, 2, 3]))[2] == 0


def test_shape_weighs_the_variation_not_the_largest_swing():
    # a steady 5 mV (10 mV in all) against a swing through 4 and -4 mV (16 mV)
    swings = [[5, 5, 5, 5], [0, 4, -4, 0], [9, 9, 9, 9], [9, 9, 9, 9]]
    assert shape("hybrid.sp", swings)[2] == 0
    assert shape("hybrid.sp", [swings[1], swings[0], *swings[2:]])[2] == 1


@pytest.mark.parametrize("deck", DECKS)
def test_shape_tie_keeps_the_lower_index(deck):
    assert shape(deck, flat([3, 1, 1, 3]))[2] == 1
    assert shape(deck, flat([1, 4, 4, 1]))[2] == 0
    assert shape(deck, flat([5, 5, 1, 1]))[2] == 2
    assert shape(deck, flat([2, 2, 2, 2]), level=1)[2] == 4


def read_swings(pad, vsp):
    """The shape rule's reading and choice on a pattern run whose pad and slicer input follow the
    given pwl points (s, V), the same run for every probe."""
    def pwl(points):
        return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    lines = ["* pattern", f"vpad pad 0 pwl({pwl(pad)})", f"vsp vsp 0 pwl({pwl(vsp)})", "vsn vsn 0 0.3",
             "rpad pad 0 1k", ".control", "let half = 0.6", "let ui = 625e-12", "let trim = 18", "let lev = 0",
             rule("hybrid.sp", SHAPE_ORDER).rstrip("\n"), "  tran 5p 8n 0 5p",
             rule("hybrid.sp", SHAPE_READ).rstrip("\n"), rule("hybrid.sp", SHAPE).rstrip("\n"),
             'echo "final $&shp"', "quit", ".endc", ".end", ""]
    return subprocess.run(["ngspice", "-b"], input="\n".join(lines), capture_output=True, text=True, timeout=60)


def test_shape_reads_the_swings_around_each_crossing():
    # pad crossings at 1.025 ns (falling) and 4.775 ns (rising); the slicer input holds a level from
    # 0.2 UI before to 0.2 UI after each reading at -0.75, 0.25, 1.25 and 2.25 UI
    ui, fall, rise = 625e-12, 1.025e-9, 4.775e-9
    pad = [(0, 1.2), (1.0e-9, 1.2), (1.05e-9, 0.0), (4.75e-9, 0.0), (4.8e-9, 1.2), (8e-9, 1.2)]
    after_fall = [0.0, -0.020, -0.006, -0.001]
    after_rise = [0.0005, 0.024, 0.004, 0.002]
    points = []
    for edge, values in ((fall, after_fall), (rise, after_rise)):
        for k, value in enumerate(values):
            at = edge + (k - 0.75) * ui
            points += [(at - 0.2 * ui, 0.3 + value), (at + 0.2 * ui, 0.3 + value)]
    points = [(0, 0.3)] + points + [(8e-9, 0.3)]
    out = read_swings(pad, points)
    printed = re.findall(r"(?m)^shp (\d+): total variation (\S+) mV at trim 18$", out.stdout)
    assert [int(code) for code, _ in printed] == [2, 3, 1, 0], out.stdout + out.stderr
    # swings 0.5, 44, 10 and 3 mV: 0.5 + 43.5 + 34 + 7 + 3
    assert all(float(value) == pytest.approx(88.0, abs=0.01) for _, value in printed)
    assert re.findall(r"(?m)^final (\d+)$", out.stdout) == ["0"]


def test_shape_reading_before_the_run_is_an_error():
    # a falling crossing at 0.225 ns puts the first reading at -0.24 ns; ngspice reports the failed
    # measure, on which sign-off voids the run
    pad = [(0, 1.2), (0.2e-9, 1.2), (0.25e-9, 0.0), (4.75e-9, 0.0), (4.8e-9, 1.2), (8e-9, 1.2)]
    out = read_swings(pad, [(0, 0.3), (8e-9, 0.3)])
    assert re.search(r"(?m)^ meas tran vfall find vdiff at=-2\.4\d*e-10 failed!$", out.stdout), out.stdout
    assert "Error: measure  vfall  find(AT) : out of interval" in out.stderr


def test_node_level_follows_the_replica_scale():
    # 29 + trim enabled replica legs against 148 + 5 drv_z main legs, above 34/125 = 0.272
    block = rule("hybrid.sp", LEVEL)
    for trim, zc, level in ((22, 8, 0), (23, 8, 1), (14, 2, 1), (13, 2, 0), (28, 15, 0), (31, 15, 0)):
        out = ngspice([f"let trim = {trim}", f"let zc = {zc}", block.rstrip("\n"), 'echo "level $&lev"'])
        found = re.findall(r"(?m)^level (\d)", out.stdout)
        assert found == [str(level)], (trim, zc, out.stdout + out.stderr)


@pytest.mark.parametrize("deck", DECKS)
def test_trim_search_keeps_the_better_code_in_both_orders(deck):
    # c1 - c0 falls 6 mV a code: zero at 18.6 keeps 19 (-2.4 mV against +3.6 mV), at 18.4 keeps 18
    probes = [18, 19] if FIRST_TRIM[deck] == 18 else [16, 18, 19]
    assert search(deck, line(-6, 18.6, 32)) == (probes, 19)
    assert search(deck, line(-6, 18.4, 32)) == (probes, 18)
    # from below and from above the start: the slow corner's 28 and a sample's 17
    assert search(deck, line(-6, 28.3, 32))[1] == 28
    assert search(deck, line(-6, 16.8, 32))[1] == 17


def test_trim_search_ends():
    assert search("hybrid.sp", line(-6, 40, 32)) == ([18, 31], 31)
    assert search("hybrid.sp", line(-6, -5, 32)) == ([18, 0], 0)
    assert search("replica.sp", line(-6, 40, 32)) == ([16, 31], 31)


@pytest.mark.parametrize("deck", DECKS)
def test_every_analysis_counts_its_points(deck):
    # an aborted analysis still leaves a plot, so a retry keyed on a new plot never runs
    lines = (ROOT / "testbenches" / deck).read_text().splitlines()
    analyses = [k for k, text in enumerate(lines)
                if re.match(r"\s*(op\s*$|dc |tran )", text) and not text.strip().startswith("dc vsc 0 31")]
    assert analyses
    for k in analyses:
        assert lines[k + 1].strip() == "set runplot = $curplot", (deck, lines[k])
    assert not any("strcmp fresh" in text for text in lines)
