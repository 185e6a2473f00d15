import json
import shutil

import pytest

from conftest import CASES
from scripts import datasheet

TABLE = """\
| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Margin |
|---|---|---|---|---|---|---|---|---|
| gain (dB) | wide | 21.0 | 20.5 | 18.5 | 22.0 | 19.0 | at least 18 | 0.500 |
| bandwidth (MHz) | wide | 40.0 | 41.0 | 32.0 | 54.0 | 39.0 | 30 to 55 | 1.00 |
| ratio (worst of 3 samples) | wide |  |  |  | 0.780 |  | at most 0.8 | 0.0200 |
| ratio (worst of 3 samples) | narrow |  |  |  | 0.790 |  | at most 0.8 | 0.0100 |
| noise (pA/rtHz) | narrow, 85 C | 7.00 |  | 7.50 |  | 6.50 | at most 14 | 6.50 |"""


CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")

MODEL_TABLE = """\
| Figure | Netlist | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Margin |
|---|---|---|---|---|---|---|---|---|
| wide bandwidth (MHz) | transistors | 40.3 | 41.4 | 31.3 | 50.4 | 39.4 |  |  |
| agreement (%) | model against transistors | 0.800 | 1.00 | 0.900 | 0.800 | 0.900 | at most 8 | 7.00 |
| window (MHz) | Verilog-A model | 40.0 | 41.0 | 31.0 | 50.0 | 39.0 | 30 to 55 | 1.00 |"""

MODE_TABLE = """\
| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Margin |
|---|---|---|---|---|---|---|---|---|
| switch_gain (%) | wide to narrow | 0 | 5.00 | -2.00 | -6.00 | -12.0 | within ±25 | 13.0 |
| switch_gain (%) | narrow to wide | 2.00 | 12.0 | 11.0 | -8.00 | -10.0 | within ±25 | 13.0 |
| restart (us) | wide | 0.500 | 0.400 | 0.600 | 0.400 | 0.500 | at most 1 | 0.400 |
| restart (us) | narrow | 0.600 | 0.500 | 1.20 | 0.400 | 0.600 | at most 1 | **-0.200 (missed)** |"""


def make_run(folder, values="datasheet_values.csv", command=True, config="datasheet_config.toml"):
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, folder / "spec" / "values.csv")
    if command:
        (folder / "command.txt").write_text(f"signoff sim -j 2 {CASES / config} ac loop --out {folder}\n")
    return folder


def make_mode_run(folder):
    """A run of the model and mode-change rows with the logs their benches print."""
    make_run(folder, "datasheet_modes.csv", config="datasheet_modes.toml")
    for index, corner in enumerate(CORNERS):
        path = folder / "spec" / "model" / corner
        path.mkdir(parents=True)
        transistors = (40.3, 41.4, 31.3, 50.4, 39.4)[index]
        (path / "command.log").write_text(f"fitting\nbw_model_mhz = 40\nbw_transistors_mhz = {transistors}\n")
        for key, sign in (("1", 1), ("0", -1)):
            path = folder / "spec" / "modeswitch" / f"{corner}_wide_{key}"
            path.mkdir(parents=True)
            (path / "post.log").write_text(f"gain_step_db = {sign * 12}\ncm_excursion_mv = {15 + index}\n")
            path = folder / "spec" / "noref" / f"{corner}_wide_{key}"
            path.mkdir(parents=True)
            (path / "post.log").write_text(f"restart_us = 0.5\nopen_level_mv = {index}.5\n")
    return folder


def test_known_table(tmp_path):
    run = datasheet.Run(make_run(tmp_path / "run"))
    assert datasheet.corner_table(run, datasheet.select(run)) == TABLE


def test_stretch_row_is_missed(tmp_path):
    run = datasheet.Run(make_run(tmp_path / "run"))
    table = datasheet.corner_table(run, datasheet.select(run, stretch=True))
    assert "| gain_stretch (dB) | wide | 21.0 |  |  |  |  | at least 24 | **-3.00 (missed)** |" in table


def test_margin_signs():
    assert datasheet.margin({"name": "low", "min": 18}, 17) == pytest.approx(-1)
    assert datasheet.margin({"name": "high", "max": 0.8}, 0.9) == pytest.approx(-0.1)
    window = {"name": "window", "min": 30, "max": 55}
    assert datasheet.margin(window, 54) == pytest.approx(1)
    assert datasheet.margin(window, 31) == pytest.approx(1)
    assert datasheet.margin(window, 60) == pytest.approx(-5)


def test_worst_in_both_orders():
    row = {"name": "ratio", "max": 0.8}
    assert datasheet.worst(row, [0.70, 0.78]) == 0.78
    assert datasheet.worst(row, [0.78, 0.70]) == 0.78
    row = {"name": "gain", "min": 15}
    assert datasheet.worst(row, [18.4, 20.3]) == 18.4
    assert datasheet.worst(row, [20.3, 18.4]) == 18.4


def test_missing_corner_is_shown(tmp_path):
    folder = make_run(tmp_path / "run")
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("gain,slow_hot")))
    run = datasheet.Run(folder)
    table = datasheet.corner_table(run, datasheet.select(run))
    assert "| gain (dB) | wide | 21.0 | 20.5 | **no figure** | 22.0 | 19.0 | at least 18 | **incomplete** |" in table


def test_page_is_filled(tmp_path):
    make_run(tmp_path / "run")
    page = tmp_path / "page.md"
    shutil.copy(CASES / "datasheet_page.md", page)
    datasheet.main(["--run", str(tmp_path / "run"), str(page)])
    text = page.read_text()
    assert "old table" not in text
    assert TABLE in text
    assert text.startswith("# Test page\n\nText above.\n")
    assert text.endswith("<!-- END GENERATED corners -->\n\nText below.\n")


def test_missing_values_fail(tmp_path):
    folder = make_run(tmp_path / "run")
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="values.csv"):
        datasheet.Run(folder)


def test_missing_command_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="command.txt"):
        datasheet.Run(make_run(tmp_path / "run", command=False))


def test_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="twenty"):
        datasheet.Run(make_run(tmp_path / "run", values="datasheet_garbled.csv"))


def test_garbled_header_and_place_fail(tmp_path):
    folder = make_run(tmp_path / "run")
    values = folder / "spec" / "values.csv"
    values.write_text("row;where;value\ngain;typical;21\n")
    with pytest.raises(datasheet.DatasheetError, match="header"):
        datasheet.Run(folder)
    values.write_text("row,where,value,unit,netlist\ngain,nominal wide=1,21,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="corner"):
        datasheet.Run(folder)


def test_broken_page_fails(tmp_path):
    make_run(tmp_path / "run")
    page = tmp_path / "page.md"
    page.write_text("<!-- BEGIN GENERATED corners by scripts/datasheet.py -->\nno end\n")
    with pytest.raises(SystemExit, match="end marker"):
        datasheet.main(["--run", str(tmp_path / "run"), str(page)])
    assert page.read_text().endswith("no end\n")


def test_corner_table_leaves_out_model_and_modes(tmp_path):
    run = datasheet.Run(make_mode_run(tmp_path / "run"))
    table = datasheet.corner_table(run, datasheet.select(run))
    assert "| gain (dB) | wide |" in table
    assert "agreement" not in table and "restart" not in table


def test_model_table(tmp_path):
    run = datasheet.Run(make_mode_run(tmp_path / "run"))
    text = datasheet.section_model({"model": run})
    assert text.startswith("From `signoff sim -j 2 ")
    assert text.endswith(MODEL_TABLE)


def test_mode_table_and_records(tmp_path):
    run = datasheet.Run(make_mode_run(tmp_path / "run"))
    text = datasheet.section_modes({"modes": run})
    assert MODE_TABLE in text
    assert "| tone gain after the edge against before (dB) | modeswitch | wide to narrow | " \
           "12.0 | 12.0 | 12.0 | 12.0 | 12.0 |" in text
    assert "| tone gain after the edge against before (dB) | modeswitch | narrow to wide | " \
           "-12.0 | -12.0 | -12.0 | -12.0 | -12.0 |" in text
    assert "| output common mode while open (mV) | noref | narrow | 0.500 | 1.50 | 2.50 | 3.50 | 4.50 |" in text
    # overdrive was not in this run
    assert "| peak differential swing during the pulse (mV) | overdrive | wide | " \
           + " | ".join(["**no figure**"] * 5) + " |" in text


def test_mode_tables_in_both_orders(tmp_path):
    forward = datasheet.Run(make_mode_run(tmp_path / "forward"))
    folder = make_mode_run(tmp_path / "backward")
    values = folder / "spec" / "values.csv"
    header, *lines = values.read_text().splitlines(keepends=True)
    values.write_text(header + "".join(reversed(lines)))
    backward = datasheet.Run(folder)
    assert datasheet.section_modes({"modes": backward}).split("\n", 1)[1] \
        == datasheet.section_modes({"modes": forward}).split("\n", 1)[1]
    assert datasheet.section_model({"model": backward}).split("\n", 1)[1] \
        == datasheet.section_model({"model": forward}).split("\n", 1)[1]


def test_missing_model_corner_is_shown(tmp_path):
    folder = make_mode_run(tmp_path / "run")
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("agreement,slow_hot")))
    shutil.rmtree(folder / "spec" / "model" / "slow_hot")
    text = datasheet.section_model({"model": datasheet.Run(folder)})
    assert "| wide bandwidth (MHz) | transistors | 40.3 | 41.4 | **no figure** | 50.4 | 39.4 |  |  |" in text
    assert "| agreement (%) | model against transistors | 0.800 | 1.00 | **no figure** | 0.800 | 0.900 " \
           "| at most 8 | **incomplete** |" in text


def test_run_without_mode_values_says_so(tmp_path):
    folder = make_mode_run(tmp_path / "run")
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith("restart,")))
    text = datasheet.section_modes({"modes": datasheet.Run(folder)})
    assert "No value in this run: `restart`." in text


def test_garbled_record_fails(tmp_path):
    folder = make_mode_run(tmp_path / "run")
    (folder / "spec" / "noref" / "fast_hot_wide_0" / "post.log").write_text("open_level_mv = high\n")
    with pytest.raises(datasheet.DatasheetError, match="open_level_mv"):
        datasheet.section_modes({"modes": datasheet.Run(folder)})
    (folder / "spec" / "noref" / "fast_hot_wide_0" / "post.log").write_text("open_level_mv = nan\n")
    with pytest.raises(datasheet.DatasheetError, match="not finite"):
        datasheet.section_modes({"modes": datasheet.Run(folder)})


def test_config_without_model_rows_fails(tmp_path):
    run = datasheet.Run(make_run(tmp_path / "run"))
    with pytest.raises(datasheet.DatasheetError, match="bench model"):
        datasheet.section_model({"model": run})
    with pytest.raises(datasheet.DatasheetError, match="modeswitch"):
        datasheet.section_modes({"modes": run})


def test_page_takes_model_and_modes_from_their_own_run(tmp_path):
    make_run(tmp_path / "run")
    make_mode_run(tmp_path / "new")
    page = tmp_path / "page.md"
    page.write_text("".join(f"<!-- BEGIN GENERATED {name} by scripts/datasheet.py -->\n"
                            f"<!-- END GENERATED {name} -->\n" for name in ("model", "corners")))
    datasheet.main(["--run", str(tmp_path / "run"), "--model-run", str(tmp_path / "new"), str(page)])
    text = page.read_text()
    assert MODEL_TABLE in text and TABLE in text


# AREA
def test_area_known_answer():
    text = datasheet.section_area(CASES / "datasheet_report.json")
    assert text.endswith("| Block | Area (µm²) |\n|---|---|\n| ota_core | 1234 |")


def test_area_without_report():
    assert datasheet.section_area(None).startswith("No report")


@pytest.mark.parametrize("figures, match", [
    ({}, "no figure"),
    ({"ota_core.area_um2": "large"}, "not an area"),
    ({"ota_core.area_um2": -1.0}, "not an area"),
    ({"ota_core.area_um2": {"value": 1234.5}}, "not an area"),
])
def test_area_bad_figure_fails(tmp_path, figures, match):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": figures}))
    with pytest.raises(datasheet.DatasheetError, match=match):
        datasheet.section_area(report)


def test_area_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        datasheet.section_area(tmp_path / "report.json")
    (tmp_path / "report.json").write_text('{"figures": {"ota_core.area_um2": 12')
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        datasheet.section_area(tmp_path / "report.json")
