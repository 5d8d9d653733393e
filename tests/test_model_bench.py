import pytest

from model import bench


class _Params:
    def to_json(self, path, generator):
        path.write_text("{}\n")


def _bench(monkeypatch, tmp_path, wake):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.Sim, "from_env", staticmethod(lambda name: None))
    monkeypatch.setattr(bench, "run_model",
                        lambda sim, corner: (_Params(), {"voltage_margin_mv": -70.5, "timing_margin_ui": 0.25}))
    monkeypatch.setattr(bench, "wake_figures", wake)


def test_margins_printed_with_the_wake_counts(monkeypatch, tmp_path, capsys):
    _bench(monkeypatch, tmp_path, lambda *a: {"wake_words_full": 35, "wake_words_half": 51})
    assert bench.main() == 0
    out = capsys.readouterr().out
    assert "voltage_margin_mv = -70.5\n" in out
    assert "wake_words_full = 35\n" in out and "wake_words_half = 51\n" in out


def test_a_wake_without_a_clean_word_leaves_only_the_wake_counts_out(monkeypatch, tmp_path, capsys):
    def no_word(*args):
        raise bench.WakeError("full rate: end a: no error-free aligned word")
    _bench(monkeypatch, tmp_path, no_word)
    assert bench.main() == 0
    captured = capsys.readouterr()
    assert "voltage_margin_mv = -70.5\n" in captured.out
    assert "wake_words" not in captured.out
    assert "no error-free aligned word" in captured.err


def test_a_failed_wake_simulation_fails_the_bench(monkeypatch, tmp_path):
    def crashed(*args):
        raise RuntimeError("cocotb: 1 of 1 tests failed")
    _bench(monkeypatch, tmp_path, crashed)
    with pytest.raises(RuntimeError):
        bench.main()
