"""Known answers for the trim and shape searches of the hybrid, replica and hybrid_ac decks: each
deck's own search rule is run in ngspice on synthetic differences in place of its probes."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECKS = ["hybrid.sp", "replica.sp", "hybrid_ac.sp"]

# each rule runs from the bracket update to the choice between the two codes around the sign change
SHAPE = ("  if dsh[bi] > 0\n", "      let bi = lo\n    end\n  end\nend\n")
TRIM = ("  if dtr[cc] < 0\n", "      let trim = lo\n    end\n  end\nend\n")
LEVEL = ("let lev = 0\n", "  let lev = 1\nend\n")
SHAPE_START = "let dsh = vector(4)\nlet lo = -1\nlet hi = 4\nlet bi = 2\nlet prev = -1\nlet probes = 0\n"
TRIM_START = "let dtr = vector(32)\nlet lo = -1\nlet hi = 32\nlet cc = {}\nlet prev = -1\nlet probes = 0\n"
# first trim probe: the hybrid bench starts where tt and its mismatch samples land
FIRST_TRIM = {"hybrid.sp": 18, "replica.sp": 16, "hybrid_ac.sp": 16}


def rule(deck, marks):
    text = (ROOT / "testbenches" / deck).read_text()
    start = text.index(marks[0])
    return text[start:text.index(marks[1], start) + len(marks[1])]


def starts(deck):
    """The deck's search starts (first codes and open brackets), as the tests assume them."""
    text = (ROOT / "testbenches" / deck).read_text()
    return all(re.search(rf"(?m)^let {name} = {value}$", text)
               for name, value in (("bi", 2), ("hi", 4), ("cc", FIRST_TRIM[deck]), ("hi", 32), ("lo", -1),
                                   ("prev", -1)))


def search(deck, kind, values):
    """Runs one deck's rule on `values` (the difference at every code, mV); returns the probed
    codes and the final code."""
    if kind == "shape":
        start, loop, probe, name = SHAPE_START, "bi", "dsh[bi]", "bi"
        body = rule(deck, SHAPE)
    else:
        start, loop, probe, name = TRIM_START.format(FIRST_TRIM[deck]), "cc", "dtr[cc]", "trim"
        body = rule(deck, TRIM)
    truth = [f"let truth = vector({len(values)})"] + [f"let truth[{k}] = {v:.6g}" for k, v in enumerate(values)]
    text = "\n".join([
        "* search rule", "r1 a 0 1", "v1 a 0 1", ".control", *truth, start.rstrip("\n"),
        "while hi - lo > 1", f"  let {probe} = truth[{loop}]", f'  echo "probe $&{loop}"',
        body.rstrip("\n"), f'echo "final $&{name}"', "quit", ".endc", ".end", ""])
    out = subprocess.run(["ngspice", "-b"], input=text, capture_output=True, text=True, timeout=60)
    probes = [int(x) for x in re.findall(r"(?m)^probe (-?\d+)", out.stdout)]
    final = re.findall(r"(?m)^final (-?\d+)", out.stdout)
    assert len(final) == 1, out.stdout + out.stderr
    return probes, int(final[0])


def line(slope, zero, count):
    return [slope * (code - zero) for code in range(count)]


@pytest.mark.parametrize("deck", DECKS)
def test_every_deck_shares_the_search_rules(deck):
    assert starts(deck)
    assert rule(deck, SHAPE) == rule("hybrid.sp", SHAPE)
    assert rule(deck, TRIM) == rule("hybrid.sp", TRIM)
    assert rule(deck, LEVEL) == rule("hybrid.sp", LEVEL)


@pytest.mark.parametrize("deck", DECKS)
def test_shape_search_keeps_the_better_index_in_both_orders(deck):
    # zero at 1.6: +4 mV at index 2 beats -6 mV at index 1; at 1.4 the order turns
    assert search(deck, "shape", line(10, 1.6, 4)) == ([2, 1], 2)
    assert search(deck, "shape", line(10, 1.4, 4)) == ([2, 1], 1)
    # a slope twice the first guess lands on the same indices
    assert search(deck, "shape", line(20, 1.6, 4)) == ([2, 1], 2)


def test_shape_search_ends_and_a_bent_curve():
    assert search("hybrid.sp", "shape", line(10, -3, 4)) == ([2, 0], 0)
    assert search("hybrid.sp", "shape", line(10, 10, 4)) == ([2, 3], 3)
    # the fast corner's differences with the partner's driver as far end (mV)
    assert search("hybrid.sp", "shape", [-52.0, -33.5, -14.5, 2.2]) == ([2, 3], 3)


def test_node_level_follows_the_replica_scale():
    # 29 + trim enabled replica legs against 148 + 5 drv_z main legs, above 34/125 = 0.272
    text = (ROOT / "testbenches" / "hybrid.sp").read_text()
    block = text[text.index("let lev = 0\n"):text.index("let lo = -1\nlet hi = 4\n")]
    for trim, zc, level in ((22, 8, 0), (23, 8, 1), (14, 2, 1), (13, 2, 0), (28, 15, 0), (31, 15, 0)):
        deck = "\n".join(["* level", "r1 a 0 1", "v1 a 0 1", ".control", f"let trim = {trim}",
                          f"let zc = {zc}", block.rstrip("\n"), 'echo "level $&lev"', "quit", ".endc",
                          ".end", ""])
        out = subprocess.run(["ngspice", "-b"], input=deck, capture_output=True, text=True, timeout=60)
        found = re.findall(r"(?m)^level (\d)", out.stdout)
        assert found == [str(level)], (trim, zc, out.stdout + out.stderr)


@pytest.mark.parametrize("deck", DECKS)
def test_trim_search_keeps_the_better_code_in_both_orders(deck):
    # c1 - c0 falls 6 mV a code: zero at 18.6 keeps 19 (-2.4 mV against +3.6 mV), at 18.4 keeps 18
    probes = [18, 19] if FIRST_TRIM[deck] == 18 else [16, 18, 19]
    assert search(deck, "trim", line(-6, 18.6, 32)) == (probes, 19)
    assert search(deck, "trim", line(-6, 18.4, 32)) == (probes, 18)
    # from below and from above the start: the slow corner's 28 and a sample's 17
    assert search(deck, "trim", line(-6, 28.3, 32))[1] == 28
    assert search(deck, "trim", line(-6, 16.8, 32))[1] == 17


def test_trim_search_ends():
    assert search("hybrid.sp", "trim", line(-6, 40, 32)) == ([18, 31], 31)
    assert search("hybrid.sp", "trim", line(-6, -5, 32)) == ([18, 0], 0)
    assert search("replica.sp", "trim", line(-6, 40, 32)) == ([16, 31], 31)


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
