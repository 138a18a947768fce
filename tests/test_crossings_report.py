import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "crossings_report.py"
spec = importlib.util.spec_from_file_location("crossings_report", SCRIPT)
crossings_report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings_report)

ROW_MAX = {"name": "delay", "figure": "comparator.cmp_delay_ns", "max": 50, "unit": "ns"}
ROW_BAND = {"name": "bias", "figure": "bias.ib1_ua", "min": 9.5, "max": 10.5, "unit": "uA"}


def write_run(folder, text, name="run.log"):
    folder.mkdir(parents=True)
    (folder / name).write_text(text)


def test_read_run_keeps_every_value(tmp_path):
    write_run(tmp_path / "a", "gain_db = 7.06e+01\nDoing analysis at TEMP = 27.0\n"
                              "q_delay = 7.3e-10 targ= 1e-06 trig= 9e-07\nv(out) = 0.8\ngain_db = 77.4\n")
    figures, error = crossings_report.read_run(tmp_path / "a")
    assert figures == {"gain_db": [70.6, 77.4], "q_delay": [7.3e-10]}
    assert error is None


def test_read_run_reports_missing_and_broken_runs(tmp_path):
    assert crossings_report.read_run(tmp_path / "none") == ({}, "no log")
    write_run(tmp_path / "b", "x = 1\ndoAnalyses: Timestep too small\n")
    assert crossings_report.read_run(tmp_path / "b")[1] == "doAnalyses: Timestep too small"
    write_run(tmp_path / "c", "resonator: trim_117: exit code 1\n", "command.log")
    assert crossings_report.read_run(tmp_path / "c") == ({}, "no figure printed")


def test_excess_on_either_side():
    assert crossings_report.excess(10.0, ROW_BAND) == 0
    assert crossings_report.excess(9.0, ROW_BAND) == pytest.approx(0.5)
    assert crossings_report.excess(11.5, ROW_BAND) == pytest.approx(1.0)
    assert crossings_report.excess(-60.0, ROW_MAX) == 0


@pytest.mark.parametrize("values", [[10.7, 9.1, 10.0], [9.1, 10.7, 10.0]])
def test_judge_picks_farthest_value_in_either_order(values):
    runs = {("bias", "x"): ({"ib1_ua": values}, None), ("comparator", "x"): ({"cmp_delay_ns": [1.0]}, None)}
    misses = crossings_report.judge(runs, [ROW_BAND, ROW_MAX])
    assert [(bench, name, corner, worst) for bench, name, corner, _, worst in misses] == [
        ("bias", "ib1_ua", "x", 9.1)]


def test_judge_skips_stretch_rows_and_other_benches():
    runs = {("bias", "x"): ({"ib1_ua": [12.0]}, None)}
    assert crossings_report.judge(runs, [ROW_BAND | {"stretch": True}, ROW_MAX]) == []


def test_sim_failures_reads_failed_runs_only():
    printed = ("bias sf_27c_1v62: ib1_ua=9.91, vcm_v=0.8\n"
               "resonator ff_70c_1v62_low: the command of bench resonator exited with 1: no peak\n"
               "row bias_current_1, met on the schematic: 9.9 uA\n")
    assert crossings_report.sim_failures(printed, ["bias", "resonator"]) == {
        ("resonator", "ff_70c_1v62_low"): "the command of bench resonator exited with 1: no peak"}


def test_report_fails_without_runs_or_with_garbled_config(tmp_path):
    printed = tmp_path / "printed.log"
    printed.write_text("")
    config = Path(__file__).resolve().parents[1] / "crossings" / "crossings.toml"
    with pytest.raises(ValueError):
        crossings_report.report(tmp_path, config, printed)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(crossings_report.tomllib.TOMLDecodeError):
        crossings_report.report(tmp_path, garbled, printed)
