import json
import shutil

import pytest

from conftest import CASES
from scripts import datasheet

TABLE = """\
| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| gain (dB) | wide | 21.0 | 20.5 | 18.5 | 22.0 | 19.0 | at least 18 | slow_hot, 1.08 V, 85 C | 0.500 |
| bandwidth (MHz) | wide | 40.0 | 41.0 | 32.0 | 54.0 | 39.0 | 30 to 55 | fast_cold, 1.32 V, -40 C | 1.00 |
| ratio (worst of 3 samples) | wide |  |  |  | 0.780 |  | at most 0.8 | fast_cold, 1.32 V, -40 C, sample 2 | 0.0200 |
| ratio (worst of 3 samples) | narrow |  |  |  | 0.790 |  | at most 0.8 | fast_cold, 1.32 V, -40 C, sample 1 | 0.0100 |
| noise (pA/rtHz) | narrow, 85 C | 7.00 |  | 7.50 |  | 6.50 | at most 14 | slow_hot, 1.08 V, 85 C | 6.50 |"""

RANGE_TABLE = """\
| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| ratio_range | wide | 0.790 (1.32 V) | 0.810 (1.32 V) | 0.770 (1.08 V) | 0.740 (1.08 V) | 0.730 (1.32 V) \
| at most 0.8 | slow_cold, 1.32 V, -40 C | **-0.0100 (missed)** |
| ratio_range | narrow | 0.770 (1.32 V) | 0.790 (1.32 V) | 0.740 (1.08 V) | 0.710 (1.08 V) \
| 0.690 (1.08 V) **1 of 2 points** | at most 0.8 | slow_cold, 1.32 V, -40 C | **incomplete** |
| ratio_range_27c | wide, 27 C |  | 0.795 (1.32 V) |  | 0.750 (1.08 V) |  | at most 0.8 | slow_cold, 1.32 V, 27 C \
| 0.00500 |"""


CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")

MODEL_TABLE = """\
| Figure | Netlist | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| wide bandwidth (MHz) | transistors | 40.3 | 41.4 | 31.3 | 50.4 | 39.4 |  |  |  |
| agreement (%) | model against transistors, wide | 0.800 | 1.00 | 0.900 | 0.800 | 0.900 | at most 8 \
| slow_cold, 1.08 V, -40 C | 7.00 |
| window (MHz) | Verilog-A model, wide | 40.0 | 41.0 | 31.0 | 50.0 | 39.0 | 30 to 55 | slow_hot, 1.08 V, 85 C | 1.00 |"""

MODE_TABLE = """\
| Row | Range | typical | slow_cold | slow_hot | fast_cold | fast_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|---|---|---|
| switch_gain (%) | wide to narrow | 0 | 5.00 | -2.00 | -6.00 | -12.0 | within ±25 | fast_hot, 1.32 V, 85 C | 13.0 |
| switch_gain (%) | narrow to wide | 2.00 | 12.0 | 11.0 | -8.00 | -10.0 | within ±25 | slow_cold, 1.08 V, -40 C | 13.0 |
| restart (us) | wide | 0.500 | 0.400 | 0.600 | 0.400 | 0.500 | at most 1 | slow_hot, 1.08 V, 85 C | 0.400 |
| restart (us) | narrow | 0.600 | 0.500 | 1.20 | 0.400 | 0.600 | at most 1 | slow_hot, 1.08 V, 85 C \
| **-0.200 (missed)** |"""


def make_run(folder, values="datasheet_values.csv", command=True, config="datasheet_config.toml"):
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, folder / "spec" / "values.csv")
    if command:
        (folder / "command.txt").write_text(f"signoff sim -j 2 {CASES / config} ac loop --out {folder}\n")
        (folder / "commit.txt").write_text("1a2b3c4\n")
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
    assert datasheet.corner_table(run, datasheet.select(run, supply=False)) == TABLE


def test_range_table_names_worst_points(tmp_path):
    run = datasheet.Run(make_run(tmp_path / "run"))
    assert datasheet.corner_table(run, datasheet.select(run, supply=True)) == RANGE_TABLE


def test_range_table_in_both_orders(tmp_path):
    forward = datasheet.Run(make_run(tmp_path / "forward"))
    folder = make_run(tmp_path / "backward")
    values = folder / "spec" / "values.csv"
    header, *lines = values.read_text().splitlines(keepends=True)
    values.write_text(header + "".join(reversed(lines)))
    backward = datasheet.Run(folder)
    for supply in (True, False):
        assert datasheet.corner_table(backward, datasheet.select(backward, supply=supply)) \
            == datasheet.corner_table(forward, datasheet.select(forward, supply=supply))


def test_range_section_names_its_run(tmp_path):
    run = datasheet.Run(make_run(tmp_path / "run"))
    text = datasheet.section_range({"run": run})
    assert text.startswith("From `signoff sim -j 2 ")
    assert " at commit 1a2b3c4, " in text.split("\n")[0]
    assert text.endswith(RANGE_TABLE)


def test_dirty_commit_is_named(tmp_path):
    folder = make_run(tmp_path / "run")
    (folder / "commit.txt").write_text("1a2b3c4-dirty\n")
    assert " at commit 1a2b3c4 with uncommitted changes, " in datasheet.source(datasheet.Run(folder))


def test_stretch_row_is_missed(tmp_path):
    run = datasheet.Run(make_run(tmp_path / "run"))
    table = datasheet.corner_table(run, datasheet.select(run, stretch=True))
    assert "| gain_stretch (dB) | wide | 21.0 |  |  |  |  | at least 24 | typical, 1.2 V, 27 C " \
           "| **-3.00 (missed)** |" in table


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
    assert "| gain (dB) | wide | 21.0 | 20.5 | **no figure** | 22.0 | 19.0 | at least 18 " \
           "| fast_hot, 1.32 V, 85 C | **incomplete** |" in table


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


@pytest.mark.parametrize("text", [None, "\n"])
def test_missing_or_empty_commit_fails(tmp_path, text):
    folder = make_run(tmp_path / "run")
    if text is None:
        (folder / "commit.txt").unlink()
    else:
        (folder / "commit.txt").write_text(text)
    with pytest.raises(datasheet.DatasheetError, match="commit.txt"):
        datasheet.Run(folder)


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
    assert "| wide bandwidth (MHz) | transistors | 40.3 | 41.4 | **no figure** | 50.4 | 39.4 |  |  |  |" in text
    assert "| agreement (%) | model against transistors, wide | 0.800 | 1.00 | **no figure** | 0.800 | 0.900 " \
           "| at most 8 | slow_cold, 1.08 V, -40 C | **incomplete** |" in text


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
    text = datasheet.section_area([CASES / "datasheet_report.json"])
    assert text.endswith("| Block | Area (µm²) |\n|---|---|\n| ota_core | 1234 |")


def test_area_lists_every_report_in_order(tmp_path):
    first, second = tmp_path / "a.json", tmp_path / "b.json"
    first.write_text(json.dumps({"figures": {"bias.area_um2": 3000.4, "bias.wiring_fF": 5.0}}))
    second.write_text(json.dumps({"figures": {"adavir_tia.area_um2": 250000}}))
    text = datasheet.section_area([second, first])
    assert text.endswith("| adavir_tia | 250000 |\n| bias | 3000 |")


def test_area_without_report():
    assert datasheet.section_area([]).startswith("No report")


@pytest.mark.parametrize("figures, match", [
    ({}, "no figure"),
    ({"ota_core.wiring_fF": 12.0}, "no figure"),
    ({"ota_core.area_um2": "large"}, "not an area"),
    ({"ota_core.area_um2": -1.0}, "not an area"),
    ({"ota_core.area_um2": {"value": 1234.5}}, "not an area"),
])
def test_area_bad_figure_fails(tmp_path, figures, match):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": figures}))
    with pytest.raises(datasheet.DatasheetError, match=match):
        datasheet.section_area([report])


def test_area_missing_or_garbled_report_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        datasheet.section_area([tmp_path / "report.json"])
    (tmp_path / "report.json").write_text('{"figures": {"ota_core.area_um2": 12')
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        datasheet.section_area([tmp_path / "report.json"])


# HEADROOM AND CONDUCTANCE BUDGET
BUDGET_WIDE = """\
| Corner, wide range | Supply | Temperature | gm_input_ms | gds_fixed_load_us | tap_ratio | r_rebuilt |
|---|---|---|---|---|---|---|
| typical | 1.08 V | 27 C | 54.8 | 512 | 0.250 | 0.770 |
| typical | 1.32 V | 27 C | 55.8 | 412 | 0.250 | 0.810 |
| slow_hot | 1.08 V | 85 C | 45.9 | 680 | 0.290 | 0.760 |
| slow_hot | 1.32 V | 85 C | 46.9 | 580 | 0.290 | 0.790 |"""


def make_headroom_run(folder):
    make_run(folder, "datasheet_headroom.csv", config="datasheet_headroom.toml")
    levels = {("typical", "1"): 662, ("typical", "0"): 670, ("slow_hot", "1"): 691, ("slow_hot", "0"): 700}
    for (corner, key), level in levels.items():
        path = folder / "spec" / "op" / f"{corner}_wide_{key}"
        path.mkdir(parents=True)
        (path / "run.log").write_text(f"Doing analysis at TEMP = 27.000000\noutput_cm_mv = {level}\n")
    rebuilt = {}
    for line in (CASES / "datasheet_headroom.csv").read_text().splitlines()[1:]:
        row, where, value, *_ = line.split(",")
        if row == "rebuilt":
            rebuilt[where] = value
    for where, value in rebuilt.items():
        corner = where.split()[0]
        supply = 1.0 if "vdd=1.32" in where else 0.0
        gm, load, tap = (54.8, 512, 0.25) if corner == "typical" else (45.9, 680, 0.29)
        path = folder / "spec" / "budget" / where.replace("=", "_").replace(" ", "_")
        path.mkdir(parents=True)
        (path / "post.log").write_text(f"gm_input_ms = {gm + supply}\ngds_fixed_load_us = {load - 100 * supply}\n"
                                       f"tap_ratio = {tap}\nr_rebuilt = {value}\n")
    return folder


def test_output_common_mode_and_headroom_rows(tmp_path):
    run = datasheet.Run(make_headroom_run(tmp_path / "run"))
    text = datasheet.section_headroom({"headroom": run})
    assert ("| Output common mode (mV) | typical | slow_hot |\n|---|---|---|\n"
            "| wide | 662 | 691 |\n| narrow | 670 | 700 |") in text
    assert "| tail (mV) | wide | 104 | 78.0 | at least 50 | slow_hot, 1.08 V, 85 C | 28.0 |" in text
    assert "| rebuilt | wide | 0.810 (1.32 V) | 0.790 (1.32 V) | at most 0.8 | typical, 1.32 V, 27 C " \
           "| **-0.0100 (missed)** |" in text


def test_budget_point_by_point(tmp_path):
    run = datasheet.Run(make_headroom_run(tmp_path / "run"))
    text = datasheet.section_budget({"headroom": run})
    assert text.startswith("From `signoff sim -j 2 ")
    assert BUDGET_WIDE in text
    assert "| typical | 1.32 V | 27 C | 55.8 | 412 | 0.250 | 0.780 |" in text.split("Corner, narrow range")[1]
    assert text.index("Corner, wide range") < text.index("Corner, narrow range")


def test_budget_figure_left_out_is_shown(tmp_path):
    folder = make_headroom_run(tmp_path / "run")
    log = folder / "spec" / "budget" / "slow_hot_vdd_1.32_wide_1" / "post.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith("tap_ratio")))
    text = datasheet.section_budget({"headroom": datasheet.Run(folder)})
    assert "| slow_hot | 1.32 V | 85 C | 46.9 | 580 | **no figure** | 0.790 |" in text


@pytest.mark.parametrize("text, match", [("tap_ratio = high\n", "tap_ratio"), ("tap_ratio = nan\n", "not finite"),
                                         ("fitting failed\n", "no printed figure"), (None, "post.log")])
def test_budget_garbled_or_missing_log_fails(tmp_path, text, match):
    folder = make_headroom_run(tmp_path / "run")
    log = folder / "spec" / "budget" / "typical_vdd_1.08_wide_0" / "post.log"
    if text is None:
        log.unlink()
    else:
        log.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=match):
        datasheet.section_budget({"headroom": datasheet.Run(folder)})


def test_run_without_budget_fails(tmp_path):
    run = datasheet.Run(make_run(tmp_path / "run"))
    with pytest.raises(datasheet.DatasheetError, match="bench budget"):
        datasheet.section_budget({"headroom": run})
    with pytest.raises(datasheet.DatasheetError, match="bench op"):
        datasheet.section_headroom({"headroom": run})


def test_output_common_mode_missing_fails(tmp_path):
    folder = make_headroom_run(tmp_path / "run")
    (folder / "spec" / "op" / "slow_hot_wide_0" / "run.log").write_text("vcm_mv = 700\n")
    with pytest.raises(datasheet.DatasheetError, match="output_cm_mv"):
        datasheet.section_headroom({"headroom": datasheet.Run(folder)})


# PROCESS AND SHEET CROSSINGS
CROSSINGS_WORST = """\
| Figure | Range | Worst | Corner | Supply | Temperature | Limit | Margin | Target | Margin to target |
|---|---|---|---|---|---|---|---|---|---|
| xc.ratio | wide | 0.810 | fs_wcs | 1.32 V | 85 C | at most 0.8 | **-0.0100 (missed)** | at most 0.75 \
| **-0.0600 (missed)** |
| xc.ratio | narrow | 0.795 | rsil_high | 1.32 V | 27 C | at most 0.8 | 0.00500 | at most 0.75 | **-0.0400 (missed)** |
| loop.gain_db (dB) | wide | 17.9 | ss_bcs | 1.08 V | 85 C | at least 18 | **incomplete** | at least 19.5 | **incomplete** |
| ac.bw_mhz (MHz) | wide | 54.5 | fs_wcs | 1.32 V | -40 C | 30 to 55 | 0.500 |  |  |

2 of 10 points miss a limit, 4 miss a target and 1 lacks a figure."""

CROSSINGS_MISSES = """\
| Row | Range | Corner | Supply | Temperature | Value | Bound | Margin |
|---|---|---|---|---|---|---|---|
| gain | wide | ss_bcs | 1.08 V | 85 C | 17.9 | limit at least 18 | **-0.100 (missed)** |
| gain_target | wide | ss_bcs | 1.08 V | 85 C | 17.9 | target at least 19.5 | **-1.60 (missed)** |
| ratio_target | wide | ss_bcs | 1.32 V | 85 C | 0.780 | target at most 0.75 | **-0.0300 (missed)** |
| ratio_target | narrow | ss_bcs | 1.32 V | 85 C | 0.770 | target at most 0.75 | **-0.0200 (missed)** |
| gain_target | wide | ss_bcs | 1.32 V | 85 C | 19.0 | target at least 19.5 | **-0.500 (missed)** |
| ratio_target | wide | fs_wcs | 1.08 V | 85 C | 0.760 | target at most 0.75 | **-0.0100 (missed)** |
| gain_target | wide | fs_wcs | 1.08 V | 85 C | 18.6 | target at least 19.5 | **-0.900 (missed)** |
| gain | wide | fs_wcs | 1.32 V | -40 C | **no figure** | limit at least 18 |  |
| gain_target | wide | fs_wcs | 1.32 V | -40 C | **no figure** | target at least 19.5 |  |
| ratio | wide | fs_wcs | 1.32 V | 85 C | 0.810 | limit at most 0.8 | **-0.0100 (missed)** |
| ratio_target | wide | fs_wcs | 1.32 V | 85 C | 0.810 | target at most 0.75 | **-0.0600 (missed)** |
| ratio_target | narrow | fs_wcs | 1.32 V | 85 C | 0.790 | target at most 0.75 | **-0.0400 (missed)** |
| gain_target | wide | fs_wcs | 1.32 V | 85 C | 19.2 | target at least 19.5 | **-0.300 (missed)** |"""


def make_crossings_run(folder, values="datasheet_crossings.csv"):
    return make_run(folder, values, config="datasheet_crossings.toml")


def reverse_values(folder):
    values = folder / "spec" / "values.csv"
    header, *lines = values.read_text().splitlines(keepends=True)
    values.write_text(header + "".join(reversed(lines)))


def drop_values(folder, start):
    values = folder / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True)
                              if not line.startswith(start)))


def test_crossings_table(tmp_path):
    text = datasheet.section_crossings({"crossings": datasheet.Run(make_crossings_run(tmp_path / "run"))})
    assert text.startswith("From `signoff sim -j 2 ")
    assert " at commit 1a2b3c4, " in text.split("\n")[0]
    assert text.endswith(CROSSINGS_WORST + "\n\n" + CROSSINGS_MISSES)


def test_crossings_table_in_both_orders(tmp_path):
    forward = datasheet.Run(make_crossings_run(tmp_path / "forward"))
    folder = make_crossings_run(tmp_path / "backward")
    reverse_values(folder)
    backward = datasheet.Run(folder)
    assert datasheet.section_crossings({"crossings": backward}).split("\n", 1)[1] \
        == datasheet.section_crossings({"crossings": forward}).split("\n", 1)[1]


@pytest.mark.parametrize("values, worst", [([0.78, 0.81], 0.81), ([0.81, 0.78], 0.81)])
def test_crossings_worst_of_a_limit_in_both_orders(values, worst):
    row = {"name": "ratio", "max": 0.8}
    entries = [{"row": "ratio", "value": value} for value in values]
    chosen, cells = datasheet.bound_cells([row], entries, [])
    assert chosen["value"] == worst
    assert cells == ["at most 0.8", "**-0.0100 (missed)**"]


@pytest.mark.parametrize("values", [[31.0, 54.5], [54.5, 31.0]])
def test_crossings_worst_of_a_window_in_both_orders(values):
    row = {"name": "bandwidth", "min": 30, "max": 55}
    entries = [{"row": "bandwidth", "value": value} for value in values]
    chosen, cells = datasheet.bound_cells([row], entries, [])
    assert chosen["value"] == 54.5
    assert cells == ["30 to 55", "0.500"]


@pytest.mark.parametrize("order", [["wide", "sheet"], ["sheet", "wide"]])
def test_crossings_worst_across_rows_in_both_orders(order):
    rows = {"wide": {"name": "ratio", "max": 0.8}, "sheet": {"name": "ratio_sheet", "max": 0.8}}
    values = {"wide": 0.79, "sheet": 0.795}
    entries = [{"row": rows[name]["name"], "value": values[name]} for name in order]
    chosen, _ = datasheet.bound_cells([rows[name] for name in order], entries, [])
    assert chosen["row"] == "ratio_sheet"


def test_crossings_points_without_a_figure_are_shown(tmp_path):
    folder = make_crossings_run(tmp_path / "run")
    values = folder / "spec" / "values.csv"
    header, *lines = values.read_text().splitlines(keepends=True)
    values.write_text(header + "".join(line for line in lines if line.startswith(("ratio,ss_bcs", "ratio_sheet,"))))
    text = datasheet.section_crossings({"crossings": datasheet.Run(folder)})
    assert "| xc.ratio | wide | 0.780 | ss_bcs | 1.32 V | 85 C | at most 0.8 | **incomplete** | at most 0.75 " \
           "| **no figure** |" in text
    assert "| ac.bw_mhz (MHz) | wide | **no figure** |  |  |  | 30 to 55 | **no figure** |  |  |" in text
    assert "| bandwidth | wide | fs_wcs | 1.32 V | 85 C | **no figure** | limit 30 to 55 |  |" in text
    assert "0 of 10 points miss a limit, 0 miss a target and 8 lack a figure." in text


def test_crossings_without_misses_has_no_miss_table(tmp_path):
    folder = make_crossings_run(tmp_path / "run")
    config = tmp_path / "met.toml"
    text = (CASES / "datasheet_crossings.toml").read_text()
    config.write_text(text.split("[[spec]]")[0] + "[[spec]]" + text.split("[[spec]]")[-1])
    (folder / "command.txt").write_text(f"signoff sim -j 2 {config} ac --out {folder}\n")
    drop_values(folder, ("ratio", "gain"))
    section = datasheet.section_crossings({"crossings": datasheet.Run(folder)})
    assert section.endswith("| ac.bw_mhz (MHz) | wide | 54.5 | fs_wcs | 1.32 V | -40 C | 30 to 55 | 0.500 |  |  |\n\n"
                            "0 of 8 points miss a limit and 0 miss a target.")


def test_crossings_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="0.8l"):
        datasheet.Run(make_crossings_run(tmp_path / "run", values="datasheet_crossings_garbled.csv"))


def test_crossings_non_finite_value_fails(tmp_path):
    folder = make_crossings_run(tmp_path / "run")
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("wide=1,54.5,", "wide=1,nan,"))
    with pytest.raises(datasheet.DatasheetError, match="not finite"):
        datasheet.Run(folder)


@pytest.mark.parametrize("values", [None, "datasheet_crossings_garbled.csv"])
def test_crossings_page_left_alone_on_bad_values(tmp_path, values):
    folder = make_crossings_run(tmp_path / "crossings", values or "datasheet_crossings.csv")
    if values is None:
        (folder / "spec" / "values.csv").unlink()
    page = tmp_path / "page.md"
    page.write_text("<!-- BEGIN GENERATED crossings by scripts/datasheet.py -->\nold\n<!-- END GENERATED crossings -->\n")
    with pytest.raises(SystemExit, match="values.csv"):
        datasheet.main(["--crossings", str(folder), "--only", "crossings", str(page)])
    assert "old" in page.read_text()


def test_crossings_run_without_its_rows_fails(tmp_path):
    folder = make_crossings_run(tmp_path / "run")
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nother,ss_bcs wide=1,1,,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="no row"):
        datasheet.section_crossings({"crossings": datasheet.Run(folder)})


def test_crossings_corner_unknown_to_the_configuration_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="corner"):
        datasheet.Run(make_run(tmp_path / "run", "datasheet_crossings.csv", config="datasheet_config.toml"))


def test_crossings_row_naming_an_undefined_corner_fails(tmp_path):
    folder = make_crossings_run(tmp_path / "run")
    config = tmp_path / "crossings.toml"
    config.write_text((CASES / "datasheet_crossings.toml").read_text().replace('corners = ["rsil_high"]',
                                                                              'corners = ["rsil_low"]'))
    (folder / "command.txt").write_text(f"signoff sim -j 2 {config} xc --out {folder}\n")
    with pytest.raises(datasheet.DatasheetError, match="rsil_low"):
        datasheet.section_crossings({"crossings": datasheet.Run(folder)})


def test_only_crossings_leaves_other_sections(tmp_path):
    make_crossings_run(tmp_path / "crossings")
    page = tmp_path / "page.md"
    page.write_text("".join(f"<!-- BEGIN GENERATED {name} by scripts/datasheet.py -->\nold {name}\n"
                            f"<!-- END GENERATED {name} -->\n" for name in ("corners", "crossings")))
    datasheet.main(["--run", str(tmp_path / "missing"), "--crossings", str(tmp_path / "crossings"),
                    "--only", "crossings", str(page)])
    text = page.read_text()
    assert "old corners" in text and "old crossings" not in text
    assert CROSSINGS_WORST in text and CROSSINGS_MISSES in text


def test_default_leaves_crossings_alone(tmp_path):
    make_run(tmp_path / "run")
    page = tmp_path / "page.md"
    page.write_text("".join(f"<!-- BEGIN GENERATED {name} by scripts/datasheet.py -->\nold {name}\n"
                            f"<!-- END GENERATED {name} -->\n" for name in ("corners", "crossings")))
    datasheet.main(["--run", str(tmp_path / "run"), "--crossings", str(tmp_path / "missing"), str(page)])
    text = page.read_text()
    assert "old crossings" in text and "old corners" not in text


@pytest.mark.parametrize("only, match", [("crossings", "section among crossings"),
                                         ("skew", "no section named skew")])
def test_only_without_its_section_fails(tmp_path, only, match):
    make_crossings_run(tmp_path / "crossings")
    page = tmp_path / "page.md"
    page.write_text("<!-- BEGIN GENERATED corners by scripts/datasheet.py -->\nold\n<!-- END GENERATED corners -->\n")
    with pytest.raises(SystemExit, match=match):
        datasheet.main(["--crossings", str(tmp_path / "crossings"), "--only", only, str(page)])
    assert "old" in page.read_text()


# NARROW RANGE AGAINST THE MIXER
def test_source_section(tmp_path):
    folder = make_run(tmp_path / "run")
    for supply, change, gain in (("1.08", -6.28, 7.91), ("1.32", -5.33, 9.87)):
        path = folder / "spec" / "source" / f"typical_vdd_{supply}_wide_0"
        path.mkdir(parents=True)
        (path / "post.log").write_text(f"zt_worst_pct = {change}\nloop_gain_db = {gain}\n")
    run = datasheet.Run(folder)
    text = datasheet.section_source({"run": run})
    assert "| source_change (%) | narrow | -6.28 (1.08 V) |  |  |  |  | within ±5 | typical, 1.08 V, 27 C " \
           "| **-1.28 (missed)** |" in text
    assert ("| Corner, narrow range | Supply | Temperature | zt_worst_pct | loop_gain_db |\n|---|---|---|---|---|\n"
            "| typical | 1.08 V | 27 C | -6.28 | 7.91 |\n| typical | 1.32 V | 27 C | -5.33 | 9.87 |") in text
    assert "source_change" not in datasheet.section_stretch({"run": run})


# THREE RANGES
THREE_CORNERS = """\
| Row | Range | typical | slow_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|
| bw_wide (MHz) | wide | 40.5 | 31.5 | 30 to 55 | slow_hot, 1.08 V, 85 C | 1.50 |
| bw_mid (MHz) | mid | 19.0 (1.08 V) | 16.0 (1.08 V) | 15 to 27.5 | slow_hot, 1.08 V, 85 C | 1.00 |
| bw_narrow (MHz) | narrow | 5.05 | 4.30 | 3.7 to 6.8 | slow_hot, 1.08 V, 85 C | 0.600 |
| power (mW) | wide | 8.50 |  | at most 11 | typical, 1.2 V, 27 C | 2.50 |
| power (mW) | narrow | 7.90 |  | at most 11 | typical, 1.2 V, 27 C | 3.10 |
| power_mid (mW) | mid | 8.20 |  | at most 11 | typical, 1.2 V, 27 C | 2.80 |"""

THREE_POWER = """\
| Range | Power (mW) | Limit (mW) | Margin (mW) |
|---|---|---|---|
| wide | 8.50 | at most 11 | 2.50 |
| mid | 8.20 | at most 11 | 2.80 |
| narrow | 7.90 | at most 11 | 3.10 |"""

THREE_MODEL = """\
| Figure | Netlist | typical | slow_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|
| wide bandwidth (MHz) | transistors | 40.3 | 31.3 |  |  |  |
| mid bandwidth (MHz) | transistors | 19.5 | 16.2 |  |  |  |
| narrow bandwidth (MHz) | transistors | 5.05 | 4.30 |  |  |  |
| agreement (%) | model against transistors, wide | 2.40 | 2.20 | at most 8 | typical, 1.2 V, 27 C | 5.60 |
| agreement_mid (%) | model against transistors, mid | 1.00 | 5.50 | at most 8 | slow_hot, 1.08 V, 85 C | 2.50 |
| agreement_narrow (%) | model against transistors, narrow | 3.00 | 7.50 | at most 8 | slow_hot, 1.08 V, 85 C | 0.500 |"""

THREE_MODES = """\
| Row | Range | typical | slow_hot | Limit | Worst point | Margin |
|---|---|---|---|---|---|---|
| switch_gain (%) | wide to narrow | -3.50 | -4.60 | within ±25 | slow_hot, 1.08 V, 85 C | 20.4 |
| switch_gain (%) | narrow to wide | -0.400 | 8.20 | within ±25 | slow_hot, 1.08 V, 85 C | 16.8 |
| switch_gain_mid_wide (%) | wide to mid | 2.00 | 6.00 | within ±25 | slow_hot, 1.08 V, 85 C | 19.0 |
| switch_gain_mid_wide (%) | mid to wide | -1.00 | -9.00 | within ±25 | slow_hot, 1.08 V, 85 C | 16.0 |
| switch_gain_mid_narrow (%) | mid to narrow | 3.00 | 11.0 | within ±25 | slow_hot, 1.08 V, 85 C | 14.0 |
| switch_gain_narrow_mid (%) | narrow to mid | -2.00 | 7.00 | within ±25 | slow_hot, 1.08 V, 85 C | 18.0 |
| restart (us) | wide | 0.300 | 0.400 | at most 1 | slow_hot, 1.08 V, 85 C | 0.600 |
| restart (us) | narrow | 0.350 | 0.450 | at most 1 | slow_hot, 1.08 V, 85 C | 0.550 |
| restart_mid (us) | mid | 0.500 | 1.20 | at most 1 | slow_hot, 1.08 V, 85 C | **-0.200 (missed)** |"""

THREE_RECORDS = """\
| Record | Bench | Range | typical | slow_hot |
|---|---|---|---|---|
| tone gain after the edge against before (dB) | modeswitch | wide to mid | 6.00 | 5.80 |
| tone gain after the edge against before (dB) | modeswitch | wide to narrow | 12.0 | 11.8 |
| tone gain after the edge against before (dB) | modeswitch | mid to wide | -6.00 | -5.80 |
| tone gain after the edge against before (dB) | modeswitch | mid to narrow | 6.10 | 5.90 |
| tone gain after the edge against before (dB) | modeswitch | narrow to wide | -12.0 | -11.8 |
| tone gain after the edge against before (dB) | modeswitch | narrow to mid | -6.10 | -5.90 |"""

# Folder of each range change as signoff names it, with the tone gain step it leaves
EDGE_FOLDERS = {"wide_1": 12.0, "wide_0": -12.0, "mid_1_wide_1": 6.0, "mid_1_wide_0": -6.0,
                "mid_1_mid_to_0_wide_0_wide_to_0": 6.1, "mid_0_mid_to_1_wide_0_wide_to_0": -6.1}


def make_three_run(folder):
    """A run of rows in all three ranges with the logs of benches model, modeswitch and noref."""
    make_run(folder, "datasheet_three.csv", config="datasheet_three.toml")
    for index, corner in enumerate(("typical", "slow_hot")):
        for suffix, bandwidth in (("", (40.3, 31.3)), ("_mid_1_wide_0", (19.5, 16.2)), ("_wide_0", (5.05, 4.3))):
            path = folder / "spec" / "model" / f"{corner}{suffix}"
            path.mkdir(parents=True)
            (path / "command.log").write_text(f"fitting\nbw_transistors_mhz = {bandwidth[index]}\n")
        for suffix, step in EDGE_FOLDERS.items():
            path = folder / "spec" / "modeswitch" / f"{corner}_{suffix}"
            path.mkdir(parents=True)
            (path / "post.log").write_text(f"gain_step_db = {step - 0.2 * index * (1 if step > 0 else -1)}\n"
                                           "cm_excursion_mv = 20\n")
        for suffix, level in (("wide_1", 1.5), ("mid_1_wide_0", 2.5), ("wide_0", 3.5)):
            path = folder / "spec" / "noref" / f"{corner}_{suffix}"
            path.mkdir(parents=True)
            (path / "post.log").write_text(f"open_level_mv = {level + 10 * index}\n")
    return folder


def test_three_ranges_in_the_corner_table(tmp_path):
    run = datasheet.Run(make_three_run(tmp_path / "run"))
    assert datasheet.corner_table(run, datasheet.select(run)) == THREE_CORNERS


def test_power_in_three_ranges(tmp_path):
    text = datasheet.section_power({"run": datasheet.Run(make_three_run(tmp_path / "run"))})
    assert text.endswith(THREE_POWER)


def test_power_range_without_a_value_is_shown(tmp_path):
    folder = make_three_run(tmp_path / "run")
    drop_values(folder, "power_mid,")
    text = datasheet.section_power({"run": datasheet.Run(folder)})
    assert "| wide | 8.50 | at most 11 | 2.50 |\n| mid | **no figure** | at most 11 | **incomplete** |\n" \
           "| narrow | 7.90 |" in text


def test_model_in_three_ranges(tmp_path):
    text = datasheet.section_model({"model": datasheet.Run(make_three_run(tmp_path / "run"))})
    assert text.endswith(THREE_MODEL)


def test_six_range_changes(tmp_path):
    text = datasheet.section_modes({"modes": datasheet.Run(make_three_run(tmp_path / "run"))})
    assert THREE_MODES in text
    assert THREE_RECORDS in text
    assert "| output common mode while open (mV) | noref | mid | 2.50 | 12.5 |" in text
    assert "| peak differential swing during the pulse (mV) | overdrive | mid | **no figure** | **no figure** |" in text


def test_three_ranges_in_both_orders(tmp_path):
    forward = datasheet.Run(make_three_run(tmp_path / "forward"))
    folder = make_three_run(tmp_path / "backward")
    reverse_values(folder)
    backward = datasheet.Run(folder)
    for section, name in ((datasheet.section_modes, "modes"), (datasheet.section_model, "model"),
                          (datasheet.section_power, "run"), (datasheet.section_corners, "run")):
        assert section({name: backward}).split("\n", 1)[1] == section({name: forward}).split("\n", 1)[1]


def test_range_change_without_values_is_shown(tmp_path):
    folder = make_three_run(tmp_path / "run")
    drop_values(folder, ("switch_gain_mid_wide,typical mid=1 wide=0", "switch_gain_mid_wide,slow_hot mid=1 wide=0"))
    text = datasheet.section_modes({"modes": datasheet.Run(folder)})
    assert "| switch_gain_mid_wide (%) | mid to wide | **no figure** | **no figure** | within ±25 |  " \
           "| **incomplete** |" in text


def test_missing_range_record_is_shown(tmp_path):
    folder = make_three_run(tmp_path / "run")
    shutil.rmtree(folder / "spec" / "modeswitch" / "slow_hot_mid_1_mid_to_0_wide_0_wide_to_0")
    (folder / "spec" / "model" / "typical_mid_1_wide_0" / "command.log").write_text("fit failed\n")
    modes = datasheet.section_modes({"modes": datasheet.Run(folder)})
    assert "| tone gain after the edge against before (dB) | modeswitch | mid to narrow | 6.10 | **no figure** |" \
           in modes
    model = datasheet.section_model({"model": datasheet.Run(folder)})
    assert "| mid bandwidth (MHz) | transistors | **no figure** | 16.2 |" in model


@pytest.mark.parametrize("settings, key", [
    ({"wide": "1"}, "wide"), ({"wide": "1.0", "mid": "1.0"}, "wide"), ({"wide": "0", "mid": "1"}, "mid"),
    ({"wide": "0.0"}, "narrow"), ({"wide": "0", "mid": "0"}, "narrow"), ({"vdd": "1.08"}, "")])
def test_range_of_the_pins(settings, key):
    assert datasheet.range_key(settings) == key


@pytest.mark.parametrize("settings, edge", [
    ({"wide": "1"}, "wide to narrow"), ({"wide": "0"}, "narrow to wide"),
    ({"wide": "1", "mid": "1"}, "wide to mid"), ({"wide": "0", "mid": "1"}, "mid to wide"),
    ({"wide": "0", "mid": "1", "wide_to": "0", "mid_to": "0"}, "mid to narrow"),
    ({"wide": "0.0", "mid": "0.0", "wide_to": "0.0", "mid_to": "1.0"}, "narrow to mid")])
def test_range_change_of_the_pins(settings, edge):
    assert datasheet.edge_key(settings) == edge


@pytest.mark.parametrize("settings, match", [
    ({"wide": "0.5"}, "wide=0.5"), ({"wide": "0", "mid": "2"}, "mid=2"), ({"mid": "1"}, "without wide")])
def test_bad_range_pins_fail(settings, match):
    with pytest.raises(datasheet.DatasheetError, match=match):
        datasheet.range_key(settings)


def test_range_change_that_stays_fails():
    with pytest.raises(datasheet.DatasheetError, match="stays in the mid range"):
        datasheet.edge_key({"wide": "0", "mid": "1", "wide_to": "0"})


def test_garbled_range_pin_fails(tmp_path):
    folder = make_three_run(tmp_path / "run")
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("power_mid,typical mid=1 wide=0", "power_mid,typical mid=0.5 wide=0"))
    with pytest.raises(datasheet.DatasheetError, match="values.csv:12: mid=0.5"):
        datasheet.Run(folder)


# NEGATIVE MILLER CAPACITANCE
NEGCAP_TABLE = """\
| Figure | Corner | Supply | Temperature | With Cn | Without Cn | Difference |
|---|---|---|---|---|---|---|
| wide loop gain at 1 MHz (dB) | typical | 1.2 V | 27 C | 24.0 | 23.9 | +0.100 |
| wide loop gain at 1 MHz (dB) | ff_wcs_hot | 1.08 V | 85 C | 21.5 | 21.4 | +0.100 |
| wide loop gain at 1 MHz (dB) | slow_hot | 1.08 V | 85 C | 20.3 | 20.3 | 0 |
| wide loop gain at 15 MHz (dB) | typical | 1.2 V | 27 C | 15.2 | 14.0 | +1.20 |
| wide loop gain at 15 MHz (dB) | ff_wcs_hot | 1.08 V | 85 C | 14.6 | 13.5 | +1.10 |
| wide loop gain at 15 MHz (dB) | slow_hot | 1.08 V | 85 C | 14.1 | 13.0 | +1.10 |
| HD3 of the 5 MHz tone at 0.5 Vppd (dBc) | typical | 1.2 V | 27 C | -60.4 | -58.1 | -2.30 |
| HD3 of the 5 MHz tone at 0.5 Vppd (dBc) | ff_wcs_hot | 1.08 V | 85 C | -48.3 | -46.0 | -2.30 |
| HD3 of the 5 MHz tone at 0.5 Vppd (dBc) | slow_hot | 1.08 V | 85 C | -52.6 | -50.9 | -1.70 |
| net output capacitance at 15 MHz (pF) | typical | 1.2 V | 27 C | 7.40 | 8.90 | -1.50 |
| net output capacitance at 15 MHz (pF) | ff_wcs_hot | 1.08 V | 85 C | 7.10 | 8.60 | -1.50 |
| net output capacitance at 15 MHz (pF) | slow_hot | 1.08 V | 85 C | 7.60 | 9.10 | -1.50 |"""


def make_negcap_runs(folder, without="datasheet_negcap_without.csv"):
    """The two runs of make negcap under folder, as with/ and without/."""
    config = CASES / "datasheet_negcap.toml"
    for side, values, define in (("with", "datasheet_negcap_with.csv", ""),
                                 ("without", without, " -D netlists=build/negcap/netlists")):
        make_run(folder / side, values, command=False)
        (folder / side / "command.txt").write_text(f"signoff sim -j 1 {config} loop hd3 outcap --schematic "
                                                   f"--samples 0{define} --out {folder / side}\n")
        (folder / side / "commit.txt").write_text(f"5e6f7a8{'-dirty' if side == 'without' else ''}\n")
    return folder


def negcap_runs(folder):
    return {"negcap_with": datasheet.Run(folder / "with"), "negcap_without": datasheet.Run(folder / "without")}


def test_negcap_table(tmp_path):
    text = datasheet.section_negcap(negcap_runs(make_negcap_runs(tmp_path / "negcap")))
    first = text.split("\n")[0]
    assert first.startswith("With Cn, from `signoff sim -j 1 ")
    assert " --out " + str(tmp_path / "negcap" / "with") + "` at commit 5e6f7a8, " in first
    assert "at commit 5e6f7a8 with uncommitted changes, " in first.split("Without Cn, from")[1]
    assert "`ota_core` and `bias` and `fbbank` from the schematic" in first
    assert text.endswith(NEGCAP_TABLE)


def test_negcap_runs_in_both_orders(tmp_path):
    forward = datasheet.section_negcap(negcap_runs(make_negcap_runs(tmp_path / "forward")))
    folder = make_negcap_runs(tmp_path / "backward")
    reverse_values(folder / "with")
    reverse_values(folder / "without")
    assert datasheet.section_negcap(negcap_runs(folder)).split("\n", 1)[1] == forward.split("\n", 1)[1]


def test_negcap_value_left_out_is_shown(tmp_path):
    folder = make_negcap_runs(tmp_path / "negcap")
    drop_values(folder / "without", "output_capacitance,slow_hot")
    text = datasheet.section_negcap(negcap_runs(folder))
    assert "| net output capacitance at 15 MHz (pF) | slow_hot | 1.08 V | 85 C | 7.60 | **no figure** |  |" in text


def test_negcap_two_values_at_one_point_fail(tmp_path):
    folder = make_negcap_runs(tmp_path / "negcap")
    values = folder / "with" / "spec" / "values.csv"
    values.write_text(values.read_text() + "loop_gain_wide,typical wide=1.0,23.0,dB,schematic\n")
    with pytest.raises(datasheet.DatasheetError, match="two values"):
        datasheet.section_negcap(negcap_runs(folder))


def test_negcap_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="-46.O"):
        negcap_runs(make_negcap_runs(tmp_path / "negcap", without="datasheet_negcap_garbled.csv"))


def test_negcap_runs_of_other_configurations_fail(tmp_path):
    folder = make_negcap_runs(tmp_path / "negcap")
    config = tmp_path / "other.toml"
    shutil.copy(CASES / "datasheet_negcap.toml", config)
    (folder / "without" / "command.txt").write_text(f"signoff sim {config} loop --out {folder / 'without'}\n")
    with pytest.raises(datasheet.DatasheetError, match="not one configuration"):
        datasheet.section_negcap(negcap_runs(folder))


def test_negcap_without_its_figure_fails(tmp_path):
    folder = make_run(tmp_path / "negcap" / "with")
    shutil.copytree(folder, tmp_path / "negcap" / "without")
    with pytest.raises(datasheet.DatasheetError, match="no row of figure"):
        datasheet.section_negcap(negcap_runs(tmp_path / "negcap"))


@pytest.mark.parametrize("missing", ["with", "without"])
def test_negcap_page_left_alone_without_a_run(tmp_path, missing):
    folder = make_negcap_runs(tmp_path / "negcap")
    shutil.rmtree(folder / missing)
    page = tmp_path / "page.md"
    page.write_text("<!-- BEGIN GENERATED negcap by scripts/datasheet.py -->\nold\n<!-- END GENERATED negcap -->\n")
    with pytest.raises(SystemExit, match=f"{missing}/command.txt"):
        datasheet.main(["--negcap", str(folder), "--only", "negcap", str(page)])
    assert "old" in page.read_text()


def test_only_negcap_leaves_other_sections(tmp_path):
    make_negcap_runs(tmp_path / "negcap")
    page = tmp_path / "page.md"
    page.write_text("".join(f"<!-- BEGIN GENERATED {name} by scripts/datasheet.py -->\nold {name}\n"
                            f"<!-- END GENERATED {name} -->\n" for name in ("corners", "negcap")))
    datasheet.main(["--run", str(tmp_path / "missing"), "--negcap", str(tmp_path / "negcap"),
                    "--only", "negcap", str(page)])
    text = page.read_text()
    assert "old corners" in text and "old negcap" not in text and NEGCAP_TABLE in text


def test_default_leaves_negcap_alone(tmp_path):
    make_run(tmp_path / "run")
    page = tmp_path / "page.md"
    page.write_text("".join(f"<!-- BEGIN GENERATED {name} by scripts/datasheet.py -->\nold {name}\n"
                            f"<!-- END GENERATED {name} -->\n" for name in ("corners", "negcap")))
    datasheet.main(["--run", str(tmp_path / "run"), "--negcap", str(tmp_path / "missing"), str(page)])
    assert "old negcap" in page.read_text() and "old corners" not in page.read_text()


def test_schematic_run_names_the_schematic():
    config = CASES / "datasheet_negcap.toml"
    assert datasheet.describe_netlist(config) == \
        "`ota_core` from the C-only extraction, `bias` and `fbbank` from the schematic"
    assert datasheet.describe_netlist(config, schematic_only=True) == \
        "`ota_core` and `bias` and `fbbank` from the schematic"


@pytest.mark.parametrize("library, cells, expected", [
    ('extracted = "build/layout/{cell}.spice"', "",
     "`ota_core` and `bias` and `fbbank` from the C-only extraction"),
    ('extracted = "build/layout/{cell}.spice"', '[[cell]]\nname = "bias"\nextracted = ""\n',
     "`ota_core` and `fbbank` from the C-only extraction, `bias` from the schematic"),
    ("", '[[cell]]\nname = "fbbank"\nextracted = "x.spice"\n',
     "`fbbank` from the C-only extraction, `ota_core` and `bias` from the schematic"),
])
def test_library_default_extraction_counts_as_drawn(tmp_path, library, cells, expected):
    config = tmp_path / "config.toml"
    config.write_text(f'[library]\ncells = ["ota_core", "bias", "fbbank"]\n{library}\n\n{cells}')
    assert datasheet.describe_netlist(config) == expected


# CURVES
def test_curves_take_each_range_at_typical(tmp_path):
    from scripts import plots
    folder = make_three_run(tmp_path / "run")
    for name in ("typical_wide_1", "typical_mid_1_vdd_1.08_wide_0", "typical_wide_0"):
        (folder / "spec" / "ac" / name).mkdir(parents=True)
    run = plots.open_run(folder)
    assert plots.range_point(run, "ac", "wide") == (folder / "spec" / "ac" / "typical_wide_1", "")
    assert plots.range_point(run, "ac", "mid") == (folder / "spec" / "ac" / "typical_mid_1_vdd_1.08_wide_0", ", 1.08 V")
    assert plots.range_point(run, "ac", "narrow") == (folder / "spec" / "ac" / "typical_wide_0", "")
    reverse_values(folder)
    assert plots.range_point(plots.open_run(folder), "ac", "mid")[1] == ", 1.08 V"
    with pytest.raises(SystemExit, match="bench stability in the mid range"):
        plots.range_point(run, "stability", "mid")
    shutil.rmtree(folder / "spec" / "ac" / "typical_wide_0")
    with pytest.raises(SystemExit, match="typical_wide_0 is missing"):
        plots.range_point(run, "ac", "narrow")
