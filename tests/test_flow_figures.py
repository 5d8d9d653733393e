"""Known answers for the figures of the stock flow's reports (flow/figures.py)."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# ---- SLACK -----------------------------------------------------------------------------------

def test_worst_setup_at_slow_and_hold_at_fast():
    setup, hold = figures.slacks(case("corners_slow_setup.rpt"), case("finish_slow_setup.rpt"))
    assert setup == pytest.approx(0.412)
    assert hold == pytest.approx(0.052)


def test_worst_setup_at_fast_and_hold_at_slow():
    setup, hold = figures.slacks(case("corners_fast_setup.rpt"), case("finish_fast_setup.rpt"))
    assert setup == pytest.approx(0.233)
    assert hold == pytest.approx(0.094)


def test_missing_corner_fails():
    with pytest.raises(figures.FlowError, match="-corner fast"):
        figures.slacks(case("corners_no_fast.rpt"), case("finish_slow_setup.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(figures.FlowError, match="0.4l2"):
        figures.slacks(case("corners_garbled.rpt"), case("finish_slow_setup.rpt"))


def test_corner_report_of_another_run_fails():
    with pytest.raises(figures.FlowError, match="not the final report"):
        figures.slacks(case("corners_slow_setup.rpt"), case("finish_fast_setup.rpt"))


def test_final_report_without_worst_slack_fails():
    stock = case("finish_slow_setup.rpt").replace("report_worst_slack", "report_tns")
    with pytest.raises(figures.FlowError, match="report_worst_slack"):
        figures.slacks(case("corners_slow_setup.rpt"), stock)


def test_missing_hold_line_fails():
    corners = case("corners_slow_setup.rpt").replace("worst slack min 0.187\n", "")
    with pytest.raises(figures.FlowError, match="no worst slack min"):
        figures.slacks(corners, case("finish_slow_setup.rpt"))


# ---- ROUTE -----------------------------------------------------------------------------------

def test_drc_entries_counted():
    assert figures.drc_violations(case("drc_two.rpt"), case("route.log")) == 2


def test_clean_drc_report_is_zero():
    log = case("route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert figures.drc_violations("", log) == 0


def test_empty_drc_report_against_a_count_fails():
    with pytest.raises(figures.FlowError, match="last count 2"):
        figures.drc_violations("", case("route.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(figures.FlowError, match="unparsed"):
        figures.drc_violations(case("drc_two.rpt") + "Shor t on Metal2\n", case("route.log"))


def test_drc_report_cut_inside_an_entry_fails():
    text = "\n".join(case("drc_two.rpt").splitlines()[:-1])
    with pytest.raises(figures.FlowError, match="inside an entry"):
        figures.drc_violations(text, case("route.log"))


def test_route_log_without_count_fails():
    log = "\n".join(line for line in case("route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(figures.FlowError, match="no count"):
        figures.drc_violations(case("drc_two.rpt"), log)


def test_antenna_nets_of_the_last_check():
    assert figures.antenna_violations(case("route.log")) == 3


def test_missing_antenna_check_fails():
    log = "\n".join(line for line in case("route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(figures.FlowError, match="no antenna check"):
        figures.antenna_violations(log)


def test_garbled_antenna_count_fails():
    log = case("route.log").replace("Found 3 net violations", "Found 3x net violations")
    with pytest.raises(figures.FlowError, match="3x"):
        figures.antenna_violations(log)


# ---- AREA ------------------------------------------------------------------------------------

def test_area_and_utilisation():
    area, utilisation = figures.design_area(case("report.log"))
    assert area == pytest.approx(174812)
    assert utilisation == pytest.approx(44)


def test_cell_count_leaves_out_fill():
    assert figures.cell_count(case("report.log")) == 12150


def test_cell_report_with_wrong_total_fails():
    text = case("report.log").replace("Total                                 19862", "Total                                 19872")
    with pytest.raises(figures.FlowError, match="add up"):
        figures.cell_count(text)


def test_missing_design_area_fails():
    text = "\n".join(line for line in case("report.log").splitlines() if not line.startswith("Design area"))
    with pytest.raises(figures.FlowError, match="design area"):
        figures.design_area(text)


# ---- WHOLE BENCH -----------------------------------------------------------------------------

@pytest.fixture
def work(tmp_path):
    reports = tmp_path / "reports" / figures.PLACE
    logs = tmp_path / "logs" / figures.PLACE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "corners_slow_setup.rpt", reports / "6_finish_corners.rpt")
    shutil.copy(CASES / "finish_slow_setup.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "drc_two.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "report.log", logs / "6_report.log")
    return tmp_path


def test_bench_prints_every_figure(work, capsys):
    assert figures.main([str(work)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"setup_slack_ns": "0.412", "hold_slack_ns": "0.052", "route_violations": "5",
                       "cell_count": "12150", "area_um2": "174812", "utilisation_pct": "44"}


def test_bench_without_drc_report_prints_nothing(work, capsys):
    (work / "reports" / figures.PLACE / "5_route_drc.rpt").unlink()
    assert figures.main([str(work)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "5_route_drc.rpt" in captured.err
