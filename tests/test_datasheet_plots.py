import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "datasheet_plots.py"
spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
datasheet_plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet_plots)


def test_trim_curve_orders_codes_numerically():
    values = {"f0_code64_khz": 339.5, "q_code64": -425.3, "f0_code0_khz": 360.1, "q_code0": -306.7,
              "f0_code511_khz": 183.7, "q_code511": 220.0}
    codes, f0, quality = datasheet_plots.trim_curve(values)
    assert codes == [0, 64, 511]
    assert f0 == [360.1, 339.5, 183.7]
    assert quality == [-306.7, -425.3, 220.0]


def test_trim_curve_fails_on_missing_q_or_rising_f0():
    with pytest.raises(ValueError):
        datasheet_plots.trim_curve({"f0_code0_khz": 360.1, "q_code0": 1.0, "f0_code511_khz": 339.5})
    with pytest.raises(ValueError):
        datasheet_plots.trim_curve({"f0_code0_khz": 339.5, "q_code0": 1.0, "f0_code511_khz": 360.1, "q_code511": 1.0})
    with pytest.raises(ValueError):
        datasheet_plots.trim_curve({"f0_code0_khz": 360.1, "q_code0": 1.0})


def test_trim_curve_fails_on_an_eight_bit_sweep():
    values = {"f0_code0_khz": 360.1, "q_code0": 1.0, "f0_code255_khz": 250.0, "q_code255": 1.0}
    with pytest.raises(ValueError, match="not 0 to 511"):
        datasheet_plots.trim_curve(values)
    values |= {"f0_code511_khz": 183.7, "q_code511": 1.0}
    assert datasheet_plots.trim_curve(values)[0] == [0, 255, 511]


def test_read_figures_and_block_table(tmp_path):
    rows = "".join(f"{row}_ua = {index}.5\n" for index, row in enumerate(datasheet_plots.ROWS))
    (tmp_path / "command.log").write_text("trim_code = 117\n" + rows)
    table = datasheet_plots.block_table(datasheet_plots.read_figures(tmp_path))
    assert list(table) == list(datasheet_plots.ROWS)
    assert table["ota1"] == 2.5


def test_read_figures_fails_on_missing_garbled_or_broken_runs(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet_plots.read_figures(tmp_path)
    (tmp_path / "command.log").write_text("block_current: see the log\n")
    with pytest.raises(ValueError):
        datasheet_plots.read_figures(tmp_path)
    (tmp_path / "command.log").write_text("bias_ua = 1.0\ndoAnalyses: Timestep too small\n")
    with pytest.raises(RuntimeError):
        datasheet_plots.read_figures(tmp_path)
    (tmp_path / "command.log").write_text("bias_ua = 1.0\n")
    with pytest.raises(ValueError):
        datasheet_plots.block_table(datasheet_plots.read_figures(tmp_path))
