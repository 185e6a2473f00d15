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


def make_run(folder, values="datasheet_values.csv", command=True):
    (folder / "spec").mkdir(parents=True)
    shutil.copy(CASES / values, folder / "spec" / "values.csv")
    if command:
        (folder / "command.txt").write_text(
            f"signoff sim -j 2 {CASES / 'datasheet_config.toml'} ac loop --out {folder}\n")
    return folder


def test_known_table(tmp_path):
    run = datasheet.Run(make_run(tmp_path / "run"))
    assert datasheet.corner_table(run, stretch=False) == TABLE


def test_stretch_row_is_missed(tmp_path):
    run = datasheet.Run(make_run(tmp_path / "run"))
    table = datasheet.corner_table(run, stretch=True)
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
    table = datasheet.corner_table(datasheet.Run(folder), stretch=False)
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
