import sys
from pathlib import Path

import pytest

db = pytest.importorskip("klayout.db")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from extblock import EXTBLOCK, GATPOLY, NSD, POLYRES, PSD, add_extblock, add_rhigh_nsd  # noqa: E402


def resistor(layout, name, plus=True):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*POLYRES)).insert(db.Box(0, 0, 1000, 5000))
    cell.shapes(layout.layer(*GATPOLY)).insert(db.Box(0, -800, 1000, 0))
    cell.shapes(layout.layer(*GATPOLY)).insert(db.Box(0, 5000, 1000, 5800))
    if plus:
        cell.shapes(layout.layer(*PSD)).insert(db.Box(-180, -980, 1180, 5980))
    return cell


@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = 0.001
    resistor(layout, "rppd_AB12CD")
    resistor(layout, "rhigh_EF34GH")
    return layout


def region(layout, name, layer):
    return db.Region(layout.cell(name).shapes(layout.layer(*layer)))


def test_rhigh_gets_nsd_identical_to_psd(layout):
    assert add_rhigh_nsd(layout) == 1
    assert (region(layout, "rhigh_EF34GH", NSD) ^ region(layout, "rhigh_EF34GH", PSD)).is_empty()
    assert region(layout, "rppd_AB12CD", NSD).is_empty()
    assert add_rhigh_nsd(layout) == 0


def test_extblock_covers_body_and_heads_by_180_nm(layout):
    assert add_extblock(layout) == 2
    for name in ("rppd_AB12CD", "rhigh_EF34GH"):
        block = region(layout, name, EXTBLOCK)
        assert block.bbox() == db.Box(-180, -980, 1180, 5980)
    assert add_extblock(layout) == 0


def test_rhigh_without_psd_fails():
    layout = db.Layout()
    resistor(layout, "rhigh_IJ56KL", plus=False)
    with pytest.raises(ValueError, match="rhigh_IJ56KL"):
        add_rhigh_nsd(layout)
