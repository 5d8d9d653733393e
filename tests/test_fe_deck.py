import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "testbenches/fe.sp"
COPY = ["ibb", "xbp3", "xbn3", "xbp4", "xbn4", "xtxb", "xesdb", "xrepb", "xfeb", "xseb", "xsob", "xchb", "rfarb",
        "vfmid", "xfesdb"]
MAIN = ["xtx", "xesd", "xrep", "xfe", "xse", "xso", "xch", "xfar", "xfesd", "vsc", "vtrm", "vz3", "vz0", "vfac"]


def branches(text):
    """Each element line of a deck with the .if condition it sits under, or 'all'."""
    where, out = "all", {}
    for line in text.splitlines():
        words = line.split()
        word = words[0].lower() if words else ""
        if word == ".if":
            where = " ".join(words[1:])
        elif word == ".else":
            where = "not " + where
        elif word == ".endif":
            where = "all"
        elif word == ".control":
            break
        elif word and word[0] in "xvribc":
            if word in out:
                raise ValueError(f"{word} is defined twice")
            out[word] = where
    return out


def control(text):
    return text[text.index(".control"):text.index(".endc")]


def test_the_cm_copy_sits_only_in_the_own_edge_part():
    where = branches(DECK.read_text())
    assert all(where[name] == "(cmcopy == 1)" for name in COPY), {n: where.get(n) for n in COPY}
    assert all(where[name] == "all" for name in MAIN)
    assert re.search(r"^\.param .*\bcmcopy=0\b", DECK.read_text(), re.M)


def test_the_reset_comes_after_the_ac_runs_and_before_the_own_edges():
    text = control(DECK.read_text())
    reset = text.index("\nreset\n")
    assert "alterparam cmcopy=1" in text[:reset]
    assert text.rindex("\nac ", 0, reset) > text.index("\ndc vsc")
    assert text.index("\ntran ") > reset
    assert "\ndc " not in text[reset:] and "\nac " not in text[reset:]


def test_the_codes_are_set_again_after_the_reset():
    text = control(DECK.read_text())
    before, after = text.split("\nreset\n")
    for source, value in [("vz3", "$z3"), ("vz2", "$z2"), ("vz1", "$z1"), ("vz0", "$z0"), ("vtrm", "$trims")]:
        assert f"alter {source} dc = {value}" in before
        assert re.search(rf"^alter {source} dc = \{value}$", after, re.M), source
        assert after.index(f"alter {source}") < after.index("\ntran ")
    assert re.search(r"^option noopiter$", after, re.M)
    assert not re.search(r"^alter vsc", after, re.M)      # the own edges run at near 0, the default


def test_a_netlist_naming_an_element_twice_is_refused():
    text = DECK.read_text().replace("xchb padb fpadb chan1", "xch padb fpadb chan1")
    with pytest.raises(ValueError):
        branches(text)
