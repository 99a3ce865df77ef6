"""The sign-off of every cell, and each check catching a damaged copy of su_dynlat_1 (the
damage special to su_sehlat_1 is in test_sehlat.py)."""
import re
import subprocess
import sys

import klayout.db as db
import pytest

from helpers import add_label, cut, erase_labels, load, lvs_misses, save, shapes, um_box
from suhold import drc, lef, sim, spice, xor
from suhold.cells import all_cells, get_cell, parse_cdl
from suhold.kit import ROOT, SuholdError
from suhold.layout import build_gds, kit_layout

CELL = "su_dynlat_1"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return build_gds(CELL, tmp_path_factory.mktemp("gds") / f"{CELL}.gds")


@pytest.mark.parametrize("cell", [c.name for c in all_cells()])
def test_check_command_passes_every_step(cell):
    proc = subprocess.run([sys.executable, "-m", "suhold", "check", cell], cwd=ROOT,
                          capture_output=True, text=True)
    print(proc.stdout, proc.stderr)
    assert proc.returncode == 0
    steps = [l for l in proc.stdout.splitlines() if l.startswith("PASS")]
    assert len(steps) == 9 + len(spice.CORNERS) and not [l for l in proc.stdout.splitlines() if l.startswith("FAIL")]


def test_check_unknown_cell_is_one_error_line():
    proc = subprocess.run([sys.executable, "-m", "suhold", "check", "su_nosuch_1"], cwd=ROOT,
                          capture_output=True, text=True)
    assert proc.returncode != 0
    assert proc.stderr.strip().count("\n") == 0 and "unknown cell 'su_nosuch_1'" in proc.stderr


def test_kit_drc_catches_a_metal1_space_below_its_rule(gds, tmp_path):
    layout, top = load(gds, CELL)
    q = [b for b in shapes(layout, top, "Metal1.pin").each() if b.bbox().left > 2500][0].bbox()
    gap = 0.17                                   # M1.b is 0.18
    left = q.left / 1000 - gap
    shapes(layout, top, "Metal1").insert(um_box(left - 0.2, 2.2, left, 2.7))
    counts = drc.kit_drc(save(layout, tmp_path / "bad.gds"), CELL, tmp_path / "drc")
    assert "M1.b" in counts


def test_lvs_catches_the_only_contact_of_a_node_removed(gds, tmp_path):
    layout, top = load(gds, CELL)
    activ = db.Region(shapes(layout, top, "Activ"))
    poly_conts = [s for s in shapes(layout, top, "Cont").each()
                  if activ.interacting(db.Region(s.bbox())).is_empty()]
    gn = max(poly_conts, key=lambda s: s.bbox().center().y)   # the GN pad, highest in the band
    shapes(layout, top, "Cont").erase(gn)
    assert lvs_misses(layout, CELL, tmp_path)


def test_lvs_catches_d_and_gate_swapped(gds, tmp_path):
    layout, top = load(gds, CELL)
    texts = shapes(layout, top, "Metal1.text")
    for s in list(texts.each()):
        if s.text_string in ("D", "GATE"):
            s.text_string = {"D": "GATE", "GATE": "D"}[s.text_string]
    assert lvs_misses(layout, CELL, tmp_path)


def _cut_storage_node(gds):
    """A copy of the layout with the S wire to the output inverter's gate pad cut."""
    layout, top = load(gds, CELL)
    cut(layout, top, "Metal1", um_box(2.05, 1.2, 2.2, 1.7))
    return layout


def test_lvs_catches_the_storage_node_cut(gds, tmp_path):
    assert lvs_misses(_cut_storage_node(gds), CELL, tmp_path)


def test_extraction_catches_the_storage_node_cut(gds, tmp_path):
    bad = save(_cut_storage_node(gds), tmp_path / f"{CELL}.gds")
    with pytest.raises(SuholdError, match="does not match the CDL"):
        spice.dut(get_cell(CELL), "pex", bad)


def test_abutment_catches_a_well_tie_short_of_the_boundary(gds, tmp_path):
    """The VDD tie's Activ stopped 0.09 um inside each side: clean alone (its contacts keep
    their enclosure), but 0.18 um from the next cell's tie in a row, below Act.b (0.21)."""
    layout, top = load(gds, CELL)
    act = shapes(layout, top, "Activ")
    tie = next(s for s in act.each() if s.bbox().top == 3930)
    w = tie.bbox().width() / 1000
    act.erase(tie)
    act.insert(um_box(0.09, 3.63, w - 0.09, 3.93))
    bad = save(layout, tmp_path / f"{CELL}.gds")
    assert drc.kit_drc(bad, CELL, tmp_path / "drc") == {}
    array = tmp_path / "abutment.gds"
    top_name = drc.abutment_array(bad, CELL, array)
    assert "Act.b" in drc.kit_drc(array, top_name, tmp_path / "drc_abutment")


def test_simulation_catches_d_and_gate_swapped(tmp_path):
    dut = spice.dut(get_cell(CELL), "cdl")
    dut.ports = ["GATE" if p == "D" else "D" if p == "GATE" else p for p in dut.ports]
    assert sim.functional_mismatches(dut, "typ", tmp_path)


def _boundary(layout, top, *boxes):
    b = shapes(layout, top, "prBoundary")
    b.clear()
    for box in boxes:
        b.insert(box)


WIDTH, HEIGHT = 3.36, 3.78
# One damage per finding of the template deck: finding -> what is done to a copy of the cell.
TEMPLATE_DAMAGE = {
    "TPL.boundary": lambda ly, c: _boundary(ly, c, um_box(0, 0, WIDTH, HEIGHT), um_box(0, 0, 0.48, HEIGHT)),
    "TPL.origin": lambda ly, c: _boundary(ly, c, um_box(0.48, 0, WIDTH + 0.48, HEIGHT)),
    "TPL.height": lambda ly, c: _boundary(ly, c, um_box(0, 0, WIDTH, HEIGHT + 0.48)),
    "TPL.site": lambda ly, c: _boundary(ly, c, um_box(0, 0, WIDTH - 0.24, HEIGHT)),
    "TPL.rail.vss": lambda ly, c: cut(ly, c, "Metal1", um_box(1.0, -0.22, 1.2, 0.0)),
    "TPL.rail.vdd": lambda ly, c: cut(ly, c, "Metal1", um_box(1.0, 3.9, 1.2, 4.0)),
    "TPL.rail.vss.pin": lambda ly, c: cut(ly, c, "Metal1.pin", um_box(0, -0.3, 0.48, 0.3)),
    "TPL.rail.vdd.pin": lambda ly, c: cut(ly, c, "Metal1.pin", um_box(0, 3.5, 0.48, 4.0)),
    "TPL.pin.metal1": lambda ly, c: cut(ly, c, "Metal1", um_box(2.7, 2.0, 3.1, 2.2)),
    "TPL.pin.label": lambda ly, c: erase_labels(ly, c, "D"),
    "TPL.pin.labels": lambda ly, c: add_label(ly, c, "QN", 2.9, 2.5),
    "TPL.label.pin": lambda ly, c: add_label(ly, c, "D", 1.9, 2.0),
    "TPL.label.vss": lambda ly, c: erase_labels(ly, c, "VSS"),
    "TPL.label.vdd": lambda ly, c: erase_labels(ly, c, "VDD"),
    "TPL.tie.vss": lambda ly, c: cut(ly, c, "Activ", um_box(-1, -0.2, 10, 0.2)),
    "TPL.tie.vdd": lambda ly, c: cut(ly, c, "Cont", um_box(-1, 3.6, 10, 3.96)),
    "TPL.nwell": lambda ly, c: shapes(ly, c, "NWell").clear(),
    "TPL.nwell.pmos": lambda ly, c: cut(ly, c, "NWell", um_box(-1, 1.7, 1.0, 3.4)),
    "TPL.nwell.tie": lambda ly, c: cut(ly, c, "NWell", um_box(-1, 3.45, 10, 4.2)),
}


def test_every_template_finding_has_a_damage():
    deck = (ROOT / "macros" / "su_template.drc").read_text()
    assert set(re.findall(r'output\("(TPL\.[\w.]+)"', deck)) == set(TEMPLATE_DAMAGE)


@pytest.mark.parametrize("category", sorted(TEMPLATE_DAMAGE))
def test_template_deck_catches(gds, tmp_path, category):
    layout, top = load(gds, CELL)
    TEMPLATE_DAMAGE[category](layout, top)
    found = drc.template_drc(save(layout, tmp_path / "bad.gds"), CELL, tmp_path / "tpl")
    assert category in found, found


def test_xor_finds_a_copied_kit_cell(tmp_path):
    kit = kit_layout()
    out = db.Layout()
    copy = out.create_cell("su_copied_1")
    copy.copy_tree(kit.cell("sg13g2_dlhq_1"))
    copy.transform(db.Trans(db.Trans.M90, db.Vector(0, 0)))     # mirrored, still a copy
    found = xor.equal_kit_cells(save(out, tmp_path / "copy.gds"), "su_copied_1")
    assert any(f.startswith("sg13g2_dlhq_1") for f in found)


def test_xor_finds_nothing_equal_to_ours(gds):
    assert xor.equal_kit_cells(gds, CELL) == []


def test_lef_check_catches_a_pin_moved_off_its_shape(gds, tmp_path):
    cell = get_cell(CELL)
    text = lef.lef_text(cell, gds)
    assert (lef.LEF_DIR / f"{CELL}.lef").read_text() == text
    lines = text.splitlines()
    i = lines.index("  PIN D")
    j = next(k for k in range(i, len(lines)) if lines[k].strip().startswith("RECT"))
    x1, y1, x2, y2 = (float(v) for v in lines[j].split()[1:5])
    lines[j] = f"        RECT {x1 + 0.3:g} {y1} {x2 + 0.3:g} {y2} ;"
    moved = tmp_path / "moved.lef"
    moved.write_text("\n".join(lines))
    assert lef.check_lef(cell, moved, gds) == [f"{CELL}: LEF pin D does not lie on its Metal1.pin shapes"]
    assert lef.check_lef(cell, lef.LEF_DIR / f"{CELL}.lef", gds) == []


@pytest.mark.parametrize("text, why", [
    ("MN0 a b c d sg13_lv_nmos w=1u l=0.13u\n.ENDS\n", "outside .SUBCKT"),
    (".SUBCKT x A VDD VSS\nMN0 A A VSS VSS nfet w=1u l=0.13u\n.ENDS\n", "device model"),
    (".SUBCKT x A VDD VSS\nMN0 A A VSS VSS sg13_lv_nmos l=0.13u\n.ENDS\n", "w= and l="),
    (".SUBCKT x A VDD VSS\nMN0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", "no .SUBCKT ... .ENDS"),
    (".SUBCKT x A VDD\nMN0 A A VDD VDD sg13_lv_nmos w=1u l=0.13u\n.ENDS\n", "lacks pin VSS"),
])
def test_malformed_cdl_is_one_clear_error(tmp_path, text, why):
    path = tmp_path / "bad.cdl"
    path.write_text(text)
    with pytest.raises(SuholdError, match=why):
        parse_cdl(path)


def test_lef_diffusion_area_agrees_with_magic(gds, tmp_path):
    """The output's antenna diffusion, from KLayout's connectivity, equals the drain and source
    areas (ad, as) that Magic gives the devices on that net."""
    from suhold.pex import extract
    cell = get_cell(CELL)
    magic = 0.0
    for line in extract(cell, gds, tmp_path / "pex").read_text().splitlines():
        w = line.split()
        if w and w[0].startswith("X"):
            p = dict(x.split("=", 1) for x in w[6:])
            for term, key in ((w[1], "ad"), (w[3], "as")):
                if term == "Q":
                    magic += float(p[key][:-1]) * (1e-3 if p[key].endswith("f") else 1.0)
    assert magic > 0
    assert lef.diffusion_areas(gds, CELL)["Q"] == pytest.approx(magic, rel=1e-3)
