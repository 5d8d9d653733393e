import fcntl
import shutil

import pytest

from kusk.spice import Sim, SimError, read_wrdata, run_key

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

BODY = """v1 in 0 {{vdd}}
x1 in out half
.include "{load}"
.tran 0.1n 2n
.control
run
set wr_singlescale
set wr_vecnames
wrdata divider.txt v(out)
let vout = v(out)[length(v(out)) - 1]
echo "vout = $&vout"
.endc
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    monkeypatch.delenv("KUSK_SPICE_CACHE", raising=False)
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.2\n")
    (tmp_path / "cells_a.spice").write_text("* The cells of bench lane\n.subckt half a b\nr1 a b 1k\n.ends\n")
    (tmp_path / "cells_b.spice").write_text("* The cells of bench model\n.subckt half a b\nr1 a b 1k\n.ends\n")
    (tmp_path / "load.sp").write_text("* the divider's lower half\nr2 out 0 1k\n")
    return tmp_path


def sim(corner, bench, cells="cells_a.spice"):
    return Sim(corner / "header.spice", corner / cells, corner / bench, cache=corner / "cache")


def body(corner):
    return BODY.format(load=corner / "load.sp")


def test_second_bench_takes_the_run_from_the_cache(corner):
    lane, model = sim(corner, "lane"), sim(corner, "model", "cells_b.spice")
    first = lane.start("divider", body(corner))
    assert lane.finish(first) == {"vout": pytest.approx(0.6)}
    assert not first.cached and first.cpu > 0 and lane.hits == []

    second = model.start("divider", body(corner))
    assert model.finish(second) == {"vout": pytest.approx(0.6)}
    assert second.cached and second.cpu == 0.0 and model.cpu["divider"] == 0.0
    assert model.hits == ["divider"]
    assert (corner / "model/divider.txt").read_text() == (corner / "lane/divider.txt").read_text()
    assert read_wrdata(corner / "model/divider.txt", ["v(out)"])["v(out)"][-1] == pytest.approx(0.6)
    assert not (corner / "lane/divider.run").exists()


def test_a_changed_include_is_run_again(corner):
    lane, model = sim(corner, "lane"), sim(corner, "model")
    lane.run("divider", body(corner))
    (corner / "load.sp").write_text("* the divider's lower half\nr2 out 0 3k\n")
    run = model.start("divider", body(corner))
    assert model.finish(run) == {"vout": pytest.approx(0.9)}
    assert not run.cached and model.hits == []


def test_the_key_follows_contents_not_comments(corner):
    text = lambda cells, header="header.spice": (f'* divider\n.include "{corner / header}"\n'
                                                 f'.include "{corner / cells}"\n' + body(corner))
    base = run_key(text("cells_a.spice"), corner)
    assert run_key(text("cells_b.spice"), corner) == base
    (corner / "header2.spice").write_text("* tt\n.param vdd=1.3\n")
    assert run_key(text("cells_a.spice", "header2.spice"), corner) != base
    assert run_key(text("cells_a.spice").replace("0.1n 2n", "0.1n 3n"), corner) != base


def test_a_failed_run_is_never_cached(corner):
    lane, model = sim(corner, "lane"), sim(corner, "model")
    broken = body(corner).replace("x1 in out half", "x1 in out nosuch")
    with pytest.raises(SimError, match="divider failed"):
        lane.run("divider", broken)
    assert not any(p.is_dir() and p.name != "locks" for p in (corner / "cache").iterdir())
    run = model.start("divider", broken)
    with pytest.raises(SimError):
        model.finish(run)
    assert not run.cached and run.cpu > 0


def test_a_run_waits_while_another_bench_holds_its_key(corner):
    lane, model = sim(corner, "lane"), sim(corner, "model")
    key = run_key(lane.deck_text("divider", body(corner)), lane.folder)
    (corner / "cache/locks").mkdir(parents=True)
    holder = open(corner / f"cache/locks/{key}.lock", "w")
    fcntl.flock(holder, fcntl.LOCK_EX)
    run = lane.start("divider", body(corner))
    assert run.proc is None and not run.poll() and not run.poll()
    fcntl.flock(holder, fcntl.LOCK_UN)
    holder.close()
    lane.finish(run)
    assert not run.cached
    again = model.start("divider", body(corner))
    assert again.poll() and again.cached
    model.finish(again)


def test_the_cache_can_be_turned_off(corner, monkeypatch):
    sim(corner, "lane").run("divider", body(corner))
    monkeypatch.setenv("KUSK_SPICE_CACHE", "off")
    model = sim(corner, "model")
    run = model.start("divider", body(corner))
    model.finish(run)
    assert model.cache is None and not run.cached and run.cpu > 0


def test_a_missing_output_file_in_the_cache_runs_again(corner):
    lane, model = sim(corner, "lane"), sim(corner, "model")
    run = lane.start("divider", body(corner))
    lane.finish(run)
    (corner / "cache" / run.key / "divider.txt").unlink()
    again = model.start("divider", body(corner))
    model.finish(again)
    assert not again.cached and (corner / "model/divider.txt").is_file()


def test_a_missing_header_is_refused(corner):
    with pytest.raises(SimError, match="model header"):
        Sim(corner / "nothing.spice", corner / "cells_a.spice", corner / "lane")


def test_a_deck_that_sources_a_file_is_not_cached(corner):
    lane = sim(corner, "lane")
    run = lane.start("divider", body(corner).replace(".control\n", ".control\nsource nothing.cir\n", 1))
    assert run.key is None
    with pytest.raises(SimError):
        lane.finish(run)
    assert not (corner / "cache").exists()


def test_a_sim_without_a_cache_folder_runs_every_time(corner):
    for bench in ("lane", "model"):
        plain = Sim(corner / "header.spice", corner / "cells_a.spice", corner / bench)
        run = plain.start("divider", body(corner))
        assert plain.finish(run) == {"vout": pytest.approx(0.6)}
        assert run.key is None and not run.cached and run.cpu > 0
    assert not (corner / "cache").exists()
