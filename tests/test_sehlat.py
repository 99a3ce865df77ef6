"""Damage that the kit's LVS must catch on su_sehlat_1: each contact of node DH removed alone
(its P drain, its N drain, the gate of the Q inverter), and PDH's pass device P4 drawn as an
NMOS (its Activ taken out of pSD and NWell). The cell's sign-off is in test_check.py."""
import klayout.db as db
import pytest

from helpers import LvsXref, cut, load, lvs_misses, shapes
from suhold import lvs
from suhold.cells import get_cell
from suhold.layout import build_gds

CELL = "su_sehlat_1"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return build_gds(CELL, tmp_path_factory.mktemp("gds") / f"{CELL}.gds")


@pytest.fixture(scope="module")
def xref(gds, tmp_path_factory):
    run = tmp_path_factory.mktemp("lvs_clean")
    assert lvs.kit_lvs(gds, get_cell(CELL).cdl_path, CELL, run) == []
    return LvsXref(run / f"{CELL}.lvsdb")


def test_dh_has_three_contacts(xref):
    assert len(xref.contacts("DH")) == 3


@pytest.mark.parametrize("which", [0, 1, 2])
def test_lvs_catches_a_contact_of_dh_removed(gds, xref, tmp_path, which):
    box = db.Box(*xref.contacts("DH")[which])
    layout, top = load(gds, CELL)
    conts = shapes(layout, top, "Cont")
    hit = [s for s in conts.each() if s.bbox() == box]
    assert len(hit) == 1
    conts.erase(hit[0])
    misses = lvs_misses(layout, CELL, tmp_path)
    assert misses and misses[0].startswith("run_lvs.py did not report"), misses


def test_lvs_catches_p4_drawn_as_nmos(gds, xref, tmp_path):
    """The Activ strip of P4 (its three fingers) out of pSD and NWell: an NMOS in the substrate."""
    layout, top = load(gds, CELL)
    points = xref.device_points("P4")
    assert points
    strips = [p for p in db.Region(shapes(layout, top, "Activ")).each_merged()
              if any(p.inside(pt) for pt in points)]
    assert len(strips) == 1
    box = strips[0].bbox()
    cut(layout, top, "pSD", box.enlarged(180, 180))
    cut(layout, top, "NWell", box.enlarged(310, 310))
    misses = lvs_misses(layout, CELL, tmp_path)
    assert misses and misses[0].startswith("run_lvs.py did not report"), misses
