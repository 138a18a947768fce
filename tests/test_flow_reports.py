import json
import pathlib

import pytest

from giabandpassfir.flow_reports import ReportError, corner_slacks, main, route_violations, worst_slacks

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def sta_log(folder, corner, setup, hold):
    path = folder / f"sta_{corner}.log"
    path.write_text(f"OpenROAD banner\ncorner {corner}\nworst slack max {setup}\nworst slack min {hold}\n")
    return path


# known answers from a run of the flow

def test_route_violations_of_a_clean_run():
    assert route_violations(CASES / "flow_route.json") == 0


def test_slacks_of_a_run():
    assert corner_slacks((CASES / "flow_sta_slow.log").read_text()) == ("slow", 397.7838, 0.5969)
    setup, hold = worst_slacks([CASES / "flow_sta_slow.log", CASES / "flow_sta_fast.log"])
    assert setup == pytest.approx(397.7838)
    assert hold == pytest.approx(0.1826)


def test_route_violations_reads_the_final_count_not_an_iteration(tmp_path):
    path = tmp_path / "route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 40, "detailedroute__route__drc_errors": 7}))
    assert route_violations(path) == 7


# worst of both corners, whichever comes first

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slacks_take_the_smaller_of_each(tmp_path, order):
    values = {"slow": (12.5, 0.9), "fast": (40.0, -0.25)}
    paths = [sta_log(tmp_path, corner, *values[corner]) for corner in order]
    assert worst_slacks(paths) == (12.5, -0.25)


# reports that must not give a figure

@pytest.mark.parametrize("text", [
    "",
    "corner slow\nworst slack max 1.0\n",
    "corner slow\nworst slack max 1.0\nworst slack min\n",
    "corner slow\nworst slack max one\nworst slack min 0.2\n",
    "corner slow\nworst slack max 1.0\nworst slack min 0.2\nworst slack min 0.1\n",
    "worst slack max 1.0\nworst slack min 0.2\n",
    "corner slow\nworst slack max nan\nworst slack min 0.2\n",
    "corner slow\nworst slack max INF\nworst slack min 0.2\n",
])
def test_garbled_timing_report_raises(text):
    with pytest.raises(ReportError):
        corner_slacks(text)


def test_missing_or_repeated_timing_reports_raise(tmp_path):
    with pytest.raises(ReportError):
        worst_slacks([])
    with pytest.raises(ReportError):
        worst_slacks([tmp_path / "absent.log"])
    with pytest.raises(ReportError):
        worst_slacks([sta_log(tmp_path, "slow", 1, 1), sta_log(tmp_path, "slow", 2, 2)])


@pytest.mark.parametrize("text", ["", "{", "[]", '{"detailedroute__route__wirelength": 516}',
                                  '{"detailedroute__route__drc_errors": "0"}',
                                  '{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": 0.0}'])
def test_garbled_route_report_raises(tmp_path, text):
    path = tmp_path / "route.json"
    path.write_text(text)
    with pytest.raises(ReportError):
        route_violations(path)


def test_missing_route_report_raises(tmp_path):
    with pytest.raises(ReportError):
        route_violations(tmp_path / "absent.json")


def test_command_prints_no_figure_when_a_report_is_missing(tmp_path, capsys):
    assert main([str(CASES / "flow_route.json"), str(CASES / "flow_sta_slow.log"), str(tmp_path / "absent.log")]) == 1
    assert capsys.readouterr().out == ""


def test_command_prints_the_figures(capsys):
    assert main([str(CASES / "flow_route.json"), str(CASES / "flow_sta_slow.log"), str(CASES / "flow_sta_fast.log")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0", "setup_slack_ns = 397.7838", "hold_slack_ns = 0.1826"]
