import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "testbenches/delay.sp"
PERIOD = 1.25e-9
T0 = 5e-9
VS = 1.2


def window_block():
    """The delay deck's window plan and counter waveforms, as written in the deck."""
    text = DECK.read_text()
    start = text.rindex("\n", 0, text.index("WINDOWS")) + 1
    stop = text.rindex("\n", 0, text.index("let tstop = ws[128]")) + 1
    return text[start:stop]


def plan(tmp_path, d0, settle=1.466e-9):
    """Runs the deck's window block on code 0's delay d0 with seven bare sources in place of the
    register bits; returns the window starts, the bad count and the sources' waveforms."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the path")
    sources = "".join(f"vd{b} a{b} 0 pwl(0 0 1 0)\nr{b} a{b} 0 1k\n" for b in range(7))
    deck = (
        "delay bench windows\n" + sources + ".control\n"
        f"let tp = {PERIOD}\nlet tw = 5*tp\nlet t0 = {T0}\nlet vs = {VS}\nlet bad = 0\n"
        f"let tl = {T0 + settle}\nlet dl = vector(128)*0\nlet dl[0] = {d0}\n"
        "let ws = vector(129)*0\nlet ws[0] = t0\nlet ws[1] = t0 + tw\n"
        + window_block()
        + "echo \"bad $&bad\"\n"
        "let k = 0\nwhile k < 129\n  let w = ws[k]\n  echo \"ws $&k $&w\"\n  let k = k + 1\nend\n"
        "tran 50p 800n\nset wr_singlescale\nset wr_vecnames\n"
        "wrdata bits.txt " + " ".join(f"v(a{b})" for b in range(7)) + "\nquit\n.endc\n.end\n"
    )
    (tmp_path / "windows.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "windows.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    starts, bad = {}, None
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "ws":
            starts[int(float(words[1]))] = float(words[2])
        elif len(words) == 2 and words[0] == "bad":
            bad = int(float(words[1]))
    if bad is None or sorted(starts) != list(range(129)):
        raise RuntimeError(f"the window block did not run:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    bits = tmp_path / "bits.txt"
    wave = np.loadtxt(bits, skiprows=1) if bits.is_file() else None
    return np.array([starts[k] for k in range(129)]), bad, wave


def periods(starts):
    return np.round(np.diff(starts) / PERIOD).astype(int)


def test_windows_at_a_tt_delay(tmp_path):
    # settling 1.466 ns, tail 0.75 ns and 50 ps over the bound: four periods while
    # 1.722 ns * (1 + 0.75 k/127) stays under 2.734 ns (k <= 99), five after
    starts, bad, _ = plan(tmp_path, 1.722e-9)
    assert bad == 0
    n = periods(starts)
    assert n[0] == 5
    assert (n[1:100] == 4).all() and (n[100:] == 5).all()
    assert starts[128] == pytest.approx(681.25e-9, abs=1e-13)


def test_windows_never_exceed_five_periods(tmp_path):
    # a slow code 0 (2.5 ns): four periods up to code 15, then five, although the bound asks
    # for six from code 101 on
    starts, bad, _ = plan(tmp_path, 2.5e-9)
    assert bad == 0
    n = periods(starts)
    assert (n[1:16] == 4).all() and (n[16:] == 5).all()
    assert starts[128] == pytest.approx(786.25e-9, abs=1e-13)


def test_half_the_delay_gives_shorter_windows(tmp_path):
    starts, _, _ = plan(tmp_path, 0.861e-9)
    n = periods(starts)
    assert (n[1:123] == 3).all() and (n[123:] == 4).all()


def test_counter_waveforms_step_at_each_window(tmp_path):
    starts, _, wave = plan(tmp_path, 1.722e-9)
    t = wave[:, 0]
    for k in range(1, 128):
        before = [np.interp(starts[k] - 50e-12, t, wave[:, 1 + b]) for b in range(7)]
        after = [np.interp(starts[k] + 200e-12, t, wave[:, 1 + b]) for b in range(7)]
        assert before == pytest.approx([VS * ((k - 1) >> b & 1) for b in range(7)], abs=1e-6), k
        assert after == pytest.approx([VS * (k >> b & 1) for b in range(7)], abs=1e-6), k


@pytest.mark.parametrize("d0", [-1.0, 0.0, 5.5e-9])
def test_implausible_code_0_delay_is_refused(tmp_path, d0):
    _, bad, _ = plan(tmp_path, d0)
    assert bad >= 1
