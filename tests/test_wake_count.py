import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TB = str(ROOT / "rtl" / "tb")
if TB not in sys.path:
    sys.path.insert(0, TB)

import wake  # noqa: E402
from wake import WakeError, first_clean_word  # noqa: E402

SENT = [0x1000 + 7 * k for k in range(80)]


def stream(first_cycle, words, garbled=()):
    """The aligner's words one a word clock from first_cycle, with the named ones flipped."""
    return [(first_cycle + k, w ^ (1 if k in garbled else 0)) for k, w in enumerate(words)]


def test_known_count():
    received = stream(140, SENT[:40])
    assert first_clean_word(100, received, SENT, tail=32) == 40


def test_half_rate_words_two_clocks_apart():
    received = [(140 + 2 * k, w) for k, w in enumerate(SENT[:40])]
    assert first_clean_word(100, received, SENT, tail=32) == 40


def test_garbled_words_before_the_clean_run_are_skipped():
    received = stream(140, SENT[:40], garbled={0, 2})
    assert first_clean_word(100, received, SENT, tail=32) == 43


def test_a_later_error_moves_the_count_past_it():
    received = stream(140, SENT[:60], garbled={10})
    assert first_clean_word(100, received, SENT, tail=32) == 51


def test_a_rotated_stream_is_not_clean():
    rotated = [((w << 3) | (w >> 13)) & 0xFFFF for w in SENT[:40]]
    with pytest.raises(WakeError):
        first_clean_word(100, stream(140, rotated), SENT, tail=32)


def test_too_short_a_clean_run_fails():
    with pytest.raises(WakeError):
        first_clean_word(100, stream(140, SENT[:31]), SENT, tail=32)


def test_a_count_past_the_limit_fails():
    received = stream(140, SENT[:40])
    assert first_clean_word(100, received, SENT, tail=32, limit=40) == 40
    with pytest.raises(WakeError):
        first_clean_word(100, received, SENT, tail=32, limit=39)


def test_missing_and_garbled_records_fail():
    with pytest.raises(WakeError):
        first_clean_word(100, [], SENT)
    with pytest.raises(WakeError):
        first_clean_word(100, stream(140, SENT[:40]), [])
    with pytest.raises(WakeError):
        first_clean_word(100, [(150, 1), (150, 2)] + stream(151, SENT[:40]), SENT)
    with pytest.raises(WakeError):
        first_clean_word(200, stream(140, SENT[:40]), SENT, tail=32)
    with pytest.raises((ValueError, TypeError)):
        first_clean_word(100, [(140, "x")] * 40, SENT)


def test_worst_in_both_orders():
    assert wake.worst([35, 51]) == 51
    assert wake.worst([51, 35]) == 51
    for garbled in ([], ["end a: no word"], [-1], [3.5]):
        with pytest.raises(WakeError):
            wake.worst(garbled)


def test_idle_lengths_take_every_buffer_position():
    lengths = wake.idle_lengths(40)
    assert len(lengths) == wake.SPACINGS
    assert sorted((2 * words + extra) % wake.SPACINGS for words, extra in lengths) == list(range(8))


def results(full=35, half=51, stopped=range(84, 92)):
    both = [s for s in stopped for _ in range(2)]
    both += both[:16 - len(both)]
    return {"linked": 1, "full": [full] * 16, "half": [half] * 16,
            "full_stopped": both, "half_stopped": both}


def test_check_counts_known_answer():
    found = results()
    found["full"][5] = 38
    found["half"][0] = 60
    assert wake.check_counts(found) == {"wake_words_full": 38, "wake_words_half": 60}


def test_check_counts_refuses_a_failed_or_missing_wake():
    found = results()
    found["half"][3] = "end b: no error-free aligned word"
    with pytest.raises(WakeError, match="half rate"):
        wake.check_counts(found)
    found = results()
    del found["full"]
    with pytest.raises(WakeError):
        wake.check_counts(found)
    found = results()
    found["linked"] = 0
    with pytest.raises(WakeError):
        wake.check_counts(found)
    found = results()
    found["full"] = found["full"][:8]
    with pytest.raises(WakeError):
        wake.check_counts(found)


def test_check_counts_refuses_stopped_cycles_that_miss_a_position():
    with pytest.raises(WakeError, match="buffer positions"):
        wake.check_counts(results(stopped=[84, 84, 86, 86, 88, 88, 90, 90]))
