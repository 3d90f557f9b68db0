from pathlib import Path

import pytest

from kabru import flow, measure
from kabru.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# corner report

@pytest.mark.parametrize("name", ["flow_corners_slow_first.rpt", "flow_corners_fast_first.rpt"])
def test_corners_known_answer(name):
    figures = flow.parse_corners(case(name))
    assert figures["slow"] == {"setup": 9.8765, "hold": 0.5123, "sampler_setup": 9.9012, "power": pytest.approx(2.5021e-4),
                               "sequential": pytest.approx(7.2610e-5), "combinational": pytest.approx(1.4660e-4),
                               "clock": pytest.approx(3.1000e-5)}
    assert figures["fast"] == {"setup": 16.2345, "hold": -0.0421, "sampler_setup": 16.3456, "power": pytest.approx(3.7129e-4),
                               "sequential": pytest.approx(1.0960e-4), "combinational": pytest.approx(2.1600e-4),
                               "clock": pytest.approx(4.5800e-5)}


@pytest.mark.parametrize("name", ["flow_corners_slow_first.rpt", "flow_corners_fast_first.rpt"])
def test_worst_over_corners(name):
    worst = flow.worst(flow.parse_corners(case(name)))
    assert worst["setup"] == (9.8765, "slow")
    assert worst["hold"] == (-0.0421, "fast")
    assert worst["power"][1] == "fast"
    assert 1e6 * worst["power"][0] == pytest.approx(371.29)


@pytest.mark.parametrize("name", [
    "flow_corners_no_slow.rpt",
    "flow_corners_no_hold.rpt",
    "flow_corners_garbled.rpt",
    "flow_corners_unconstrained.rpt",
])
def test_corners_refused(name):
    with pytest.raises(MeasurementError):
        flow.parse_corners(case(name))


def test_corner_without_sampler_slack_refused():
    text = case("flow_corners_fast_first.rpt").replace("sampler slack max 9.9012\n", "")
    with pytest.raises(MeasurementError, match="corner slow has no sampler_setup"):
        flow.parse_corners(text)


def test_corner_without_clock_group_refused():
    with pytest.raises(MeasurementError, match="clock"):
        flow.parse_corners(case("flow_corners_no_clock.rpt"))


def test_groups_short_of_total_refused():
    text = case("flow_corners_slow_first.rpt").replace("Clock                2.0300e-05 1.0700e-05 1.8100e-11 3.1000e-05",
                                                       "Clock                1.0300e-05 1.0700e-05 1.8100e-11 2.1000e-05")
    with pytest.raises(MeasurementError, match="add up"):
        flow.parse_corners(text)


def test_unknown_group_refused():
    text = case("flow_corners_slow_first.rpt").replace("Macro ", "Memory", 1)
    with pytest.raises(MeasurementError, match="Memory"):
        flow.parse_corners(text)


def test_group_twice_refused():
    text = case("flow_corners_slow_first.rpt")
    row = "Clock                2.0300e-05 1.0700e-05 1.8100e-11 3.1000e-05  12.4%\n"
    with pytest.raises(MeasurementError, match="second clock"):
        flow.parse_corners(text.replace(row, row + row, 1))


def test_corner_twice_refused():
    text = case("flow_corners_slow_first.rpt")
    with pytest.raises(MeasurementError, match="twice"):
        flow.parse_corners(text + text)


def test_empty_corner_report_refused():
    with pytest.raises(MeasurementError):
        flow.parse_corners("")


# router

def test_route_violations_counted():
    assert flow.count_route_violations(case("flow_route_drc_two.rpt")) == 2
    assert flow.count_route_violations(case("flow_route_drc_clean.rpt")) == 0


def test_route_report_garbled():
    with pytest.raises(MeasurementError):
        flow.count_route_violations(case("flow_route_drc_garbled.rpt"))


def test_route_detail_without_violation_refused():
    with pytest.raises(MeasurementError):
        flow.count_route_violations("\tsrcs: net:_042_\n")


def test_router_log_last_count():
    assert flow.router_final_count(case("flow_route_log.txt")) == 2


def test_router_log_without_count():
    with pytest.raises(MeasurementError):
        flow.router_final_count("[INFO DRT-0195] Start 1st optimization iteration.\n")


def test_missing_report(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_text(tmp_path / "5_route_drc.rpt")


# activity annotation

def test_annotation_clean():
    assert flow.parse_annotation(case("flow_activity_clean.rpt")) == (515, 0)


def test_annotation_unannotated_listed():
    assert flow.parse_annotation(case("flow_activity_two.rpt")) == (513, 2)


@pytest.mark.parametrize("name", [
    "flow_activity_miscounted.rpt",
    "flow_activity_stated.rpt",
    "flow_activity_no_vcd.rpt",
    "flow_activity_no_list.rpt",
    "flow_activity_garbled.rpt",
])
def test_annotation_refused(name):
    with pytest.raises(MeasurementError):
        flow.parse_annotation(case(name))


def test_empty_annotation_refused():
    with pytest.raises(MeasurementError):
        flow.parse_annotation("")


# figures of the activity run

def test_activity_figures():
    figures = flow.parse_figures(case("flow_activity_log.txt"), ["recorded_clocks", "checked_codes", "failures"])
    assert (figures["recorded_clocks"], figures["checked_codes"], figures["failures"]) == (2000, 2011, 0)


def test_activity_figure_missing():
    text = case("flow_activity_log.txt").replace("failures = 0\n", "")
    with pytest.raises(MeasurementError, match="failures"):
        flow.parse_figures(text, ["recorded_clocks", "failures"])


def test_activity_figure_twice():
    text = case("flow_activity_log.txt")
    with pytest.raises(MeasurementError, match="twice"):
        flow.parse_figures(text + text, ["failures"])


# work folder

def test_work_folder_follows_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.work_folder() == tmp_path / "flow"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert flow.work_folder() == flow.ROOT / "build" / "flow"


# synthesis statistics

def test_synth_stat():
    assert flow.parse_synth_stat(case("flow_synth_stat.txt")) == (40, 14)


def test_synth_stat_rows_short_of_total():
    with pytest.raises(MeasurementError):
        flow.parse_synth_stat(case("flow_synth_stat_short.txt"))


# runner

def test_flow_without_makefile(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(MeasurementError, match="Makefile"):
        flow.run_flow(tmp_path / "work")


def test_flow_without_flow_home(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(MeasurementError, match="FLOW_HOME"):
        flow.run_flow(tmp_path / "work")
