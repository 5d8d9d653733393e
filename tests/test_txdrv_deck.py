import re
from pathlib import Path

import numpy as np
import pytest

from scripts import load

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "testbenches/txdrv.sp"
UI = 625e-12


txdrv = load("txdrv_post")


def branches(text):
    """Each element line of a deck with the branch of the .if it sits in: 'all', 'if' or 'else'."""
    where, out = "all", {}
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".if":
            where = "if"
        elif word == ".else":
            where = "else"
        elif word == ".endif":
            where = "all"
        elif word == ".control":
            break
        elif word and word[0] in "xvribc":
            out[word] = where
    return out


def control(text):
    return text[text.index(".control"):text.index(".endc")]


def pattern_stop(text):
    found = re.findall(r"^tran \S+ (\S+)n 0 \S+$", control(text), re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} pattern runs in the deck")
    return float(found[0]) * 1e-9


def run_wave(first, stop, ramp=100e-12):
    """The deck's pattern with its first pad crossing at `first`, sampled up to `stop`."""
    t = np.arange(0, stop + 0.5e-12, 1e-12)
    pad = np.full_like(t, 0.2)
    ref = np.full_like(t, 1.1)
    for k, when in enumerate(first + UI * np.array([0, 3, 5, 6])):
        sign = 1 if k % 2 == 0 else -1
        pad += 0.8 * sign * np.clip((t - when + ramp / 2) / ramp, 0, 1)
        ref -= 0.92 * sign * np.clip((t - when - 5e-12 + 30e-12) / 60e-12, 0, 1)
    current = -(1e-4 + 4e-3 * (pad - 0.2) / 0.8)
    return {"time": t, "v(pad)": pad, "v(tx_ref)": ref, "v(vdt)": np.full_like(t, 1.2), "i(vdt)": current}


def test_pattern_run_holds_the_windows_of_a_late_first_edge():
    # the first pad crossing came 0.54 ns after T0 at ss_hot; 0.6 ns leaves room for slower crossings
    stop = pattern_stop(DECK.read_text())
    values, every = txdrv.figures(run_wave(txdrv.T0 + 0.6e-9, stop))
    assert values["edge_rise_ps"] == pytest.approx(60, abs=0.5)
    assert values["tx_ref_error_ps"] == pytest.approx(5, abs=0.1)
    assert every == pytest.approx([5, 5, 5, 5], abs=0.1)
    assert values["power_mw"] == pytest.approx(1.2 * (0.1 + 0.5 * 4.0), rel=2e-3)


def test_a_run_cut_short_is_refused():
    stop = pattern_stop(DECK.read_text())
    with pytest.raises(txdrv.m.MeasureError):
        txdrv.figures(run_wave(txdrv.T0 + 0.6e-9, stop - 0.3e-9))


def test_copies_and_near_end_sit_in_separate_parts():
    where = branches(DECK.read_text())
    assert where["xtxa"] == where["xtxb"] == "if"
    assert where["xtx"] == where["xrep"] == where["xfe"] == where["xfar"] == where["xch"] == "else"
    assert where["vzc"] == "all"


def test_the_code_is_set_again_after_the_reset():
    text = control(DECK.read_text())
    after = text[text.index("\nreset\n"):]
    assert "alterparam part=2" in text[:text.index("\nreset\n")]
    assert re.search(r"^alter vzc dc = \$bests$", after, re.M)
    assert after.index("alter vzc") < after.index("\ntran ")


def test_a_deck_without_its_pattern_run_is_refused():
    text = DECK.read_text().replace("tran 5p", "* tran 5p")
    with pytest.raises(ValueError):
        pattern_stop(text)
