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
        crossings_report.report(tmp_path, config, printed, tmp_path, printed)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[corner]\nname = ")
    with pytest.raises(crossings_report.tomllib.TOMLDecodeError):
        crossings_report.report(tmp_path, garbled, printed, tmp_path, printed)


def trim_log(*cases):
    return "".join(f"bridge_scale = {scale}\ntrim_code = {code}\ntrim_f0_khz = {f0}\n"
                   f"trim_error_pct = {100 * (f0 / 250 - 1):.4f}\nf0_code0_khz = 305.0\nf0_code511_khz = 124.0\n"
                   for scale, code, f0 in cases)


def test_trim_cases_pairs_values_in_order(tmp_path):
    write_run(tmp_path / "a", trim_log((1.13, 77, 249.855), (0.87, 17, 249.713)), "command.log")
    figures, error = crossings_report.read_run(tmp_path / "a")
    assert error is None
    cases = crossings_report.trim_cases(figures)
    assert [(case["bridge_scale"], case["trim_code"]) for case in cases] == [(1.13, 77), (0.87, 17)]
    assert cases[1]["trim_error_pct"] == pytest.approx(-0.1148)
    figures["trim_code"].pop()
    with pytest.raises(ValueError, match="unevenly"):
        crossings_report.trim_cases(figures)


def test_report_judges_trim_cases(tmp_path):
    config = Path(__file__).resolve().parents[1] / "crossings" / "crossings.toml"
    corners = [corner["name"] for corner in crossings_report.load_config(config)[0]]
    write_run(tmp_path / "blocks" / "spec" / "bias" / "sf_27c_1v62", "ib1_ua = 10.0\n")
    for corner in corners:
        cases = [(1.13, 300, 250.1), (0.87, 200, 249.9)]
        if corner == "ss_0c_1v62":
            cases = [(1.13, 77, 249.855), (0.87, 0, 262.0)]
        if corner == "ff_70c_1v98":
            cases = [(1.13, 500, 250.6), (0.87, 450, 250.0)]
        if corner != "fs_27c_1v62":
            write_run(tmp_path / "trim" / "spec" / "trim_range" / corner, trim_log(*cases), "command.log")
    printed = tmp_path / "printed.log"
    printed.write_text("")
    text = crossings_report.report(tmp_path / "blocks", config, printed, tmp_path / "trim", printed)

    section = text.split("Trim range")[1].split("Misses")[0]
    assert "     - 0 (miss)\n     - 262.000\n     - +4.800 (miss)" in section
    assert "     - 77\n     - 249.855\n     - -0.058\n" in section
    assert "     - 500\n     - 250.600\n     - +0.240 (miss)" in section
    assert section.count("(miss)") == 3
    assert "The run at fs_27c_1v62 failed: ``no log``." in section
    misses = text.split("Misses")[1]
    assert "``trim_range.trim_code``" in misses and "``trim_range.trim_error_pct``" in misses
    assert "   * - ``trim_range``\n     - run failed\n     -\n     - fs_27c_1v62" in misses
