import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from latchup import ACTIV, NWELL, PSD, check, main  # noqa: E402

DRAWN = ["ota_core", "bias", "fbbank", "adavir_tia"]


# SYNTHETIC LAYOUTS
# Boxes in um: N+Activ is Activ alone, a substrate tie is Activ under pSD.
def write(path, nact=(), ties=(), wells=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, boxes in ((ACTIV, nact), (ACTIV, ties), (PSD, ties), (NWELL, wells)):
        for box in boxes:
            cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def test_near_row_passes_with_its_far_edge(tmp_path):
    path = write(tmp_path / "near.gds", nact=[(0, 5, 10, 15)], ties=[(-10, 0, 20, 1)])
    misses, farthest = check(path)
    assert misses == []
    assert farthest == pytest.approx(14.0, abs=0.1)


def test_long_row_tied_at_one_end_fails(tmp_path):
    path = write(tmp_path / "long.gds", nact=[(0, 0, 60, 8)], ties=[(-2, 0, -1, 8)])
    misses, farthest = check(path)
    assert len(misses) == 1
    assert misses[0].x == pytest.approx(39.5, abs=0.1)
    assert farthest == pytest.approx(61.0, abs=0.1)


def test_far_row_is_reported_at_its_centre(tmp_path):
    path = write(tmp_path / "far.gds", nact=[(0, 26, 10, 30)], ties=[(-10, 0, 20, 1)])
    misses, farthest = check(path)
    assert [(point.x, point.y) for point in misses] == [pytest.approx((5.0, 28.0), abs=0.1)]
    assert farthest == pytest.approx(29.0, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_of_two_rows_in_either_order(tmp_path, order):
    rows = [((0, 5, 10, 9), (-10, 0, 20, 1)), ((100, 5, 110, 15), (90, 0, 120, 1))][::order]
    path = write(tmp_path / "two.gds", nact=[row for row, tie in rows], ties=[tie for row, tie in rows])
    misses, farthest = check(path)
    assert misses == []
    assert farthest == pytest.approx(14.0, abs=0.1)


def test_tie_inside_nwell_does_not_count(tmp_path):
    path = write(tmp_path / "well.gds", nact=[(0, 5, 10, 9)], ties=[(-10, 0, 20, 1), (-10, 40, 20, 41)],
                 wells=[(-12, -2, 22, 3)])
    misses, farthest = check(path)
    assert len(misses) == 1
    assert farthest == pytest.approx(35.0, abs=0.1)


def test_nactiv_inside_nwell_is_no_fet(tmp_path):
    path = write(tmp_path / "ntap.gds", nact=[(0, 5, 10, 9), (0, 60, 10, 64)], ties=[(-10, 0, 20, 1)],
                 wells=[(-2, 58, 12, 66)])
    misses, farthest = check(path)
    assert misses == []
    assert farthest == pytest.approx(8.0, abs=0.1)


# BAD INPUTS
def test_layout_without_ties_fails(tmp_path):
    with pytest.raises(ValueError, match="no substrate tie"):
        check(write(tmp_path / "bare.gds", nact=[(0, 0, 10, 4)]))


def test_layout_without_nactiv_fails(tmp_path):
    with pytest.raises(ValueError, match="no N\\+Activ"):
        check(write(tmp_path / "ties.gds", ties=[(0, 0, 10, 1)]))


def test_missing_and_garbled_files_fail(tmp_path, monkeypatch, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n")
    for path in (tmp_path / "missing.gds", garbled):
        monkeypatch.setattr(sys, "argv", ["latchup.py", str(path)])
        assert main() == 1
        assert "error:" in capsys.readouterr().err


# DRAWN BLOCKS
@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_block_keeps_every_nactiv_within_20_um(cell):
    path = ROOT / "build" / "layout" / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path.relative_to(ROOT)} is missing; run make layout macro first")
    misses, farthest = check(str(path), cell)
    assert misses == [], f"{cell}: N+Activ {farthest:.2f} um from a substrate tie at {misses}"
