"""The sign-off of every cell, and each check catching a damaged copy of su_dynlat_1 (the
damage special to su_sehlat_1 is in test_sehlat.py)."""
import re
import subprocess
import sys

import klayout.db as db
import pytest

from helpers import add_label, cut, erase_labels, load, lvs_misses, save, shapes, um_box
from suhold import check, drc, lef, sim, spice, xor
from suhold.cells import all_cells, get_cell, parse_cdl
from suhold.kit import ROOT, SuholdError
from suhold.layout import build_gds, kit_layout

CELL = "su_dynlat_1"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return build_gds(CELL, tmp_path_factory.mktemp("gds") / f"{CELL}.gds")


@pytest.mark.parametrize("cell", [c.name for c in all_cells()])
def test_check_command_passes_every_step(cell):
    """Every step passes, and the committed check report (the evidence that the cell is
    signed off) is what the run writes."""
    report = check.report_path(cell)
    committed = report.read_text() if report.exists() else None
    proc = subprocess.run([sys.executable, "-m", "suhold", "check", cell], cwd=ROOT,
                          capture_output=True, text=True)
    print(proc.stdout, proc.stderr)
    assert proc.returncode == 0
    assert check.report_misses(cell) == []
    assert len(report.read_text().splitlines()) == len(check.step_names())
    assert not [l for l in proc.stdout.splitlines() if l.startswith("FAIL")]
    assert report.read_text() == committed, f"the committed {report.name} is not what check writes"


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


@pytest.mark.parametrize("layer", xor.XOR_LAYERS)
@pytest.mark.parametrize("side", ["added", "cut"])
def test_xor_one_layer_off_by_one_shape(tmp_path, layer, side):
    """A copy of a kit cell is found equal to it; with a 1 nm square added to, or cut from, one
    of the XOR layers alone (the others as the kit's), it is not: every layer is compared."""
    kit = kit_layout()
    out = db.Layout()
    copy = out.create_cell("su_copied_1")
    copy.copy_tree(kit.cell("sg13g2_dlhq_1"))
    equal = lambda: any(f.startswith("sg13g2_dlhq_1 (") for f in
                        xor.equal_kit_cells(save(out, tmp_path / "copy.gds"), "su_copied_1"))
    assert equal()
    shapes_ = shapes(out, copy, layer)
    region = db.Region(shapes_).merged()
    if side == "added":
        b = region.bbox()
        square = db.Box(b.right + 500, b.top + 500, b.right + 501, b.top + 501)
        changed = region + db.Region(square)
    else:
        corner = next(p for poly in region.each() for p in poly.each_point_hull())
        square = next(sq for dx, dy in ((0, 0), (-1, 0), (0, -1), (-1, -1))
                      if (sq := db.Box(corner.x + dx, corner.y + dy, corner.x + dx + 1, corner.y + dy + 1))
                      and (region & db.Region(sq)).area() == 1)
        changed = region - db.Region(square)
    assert (changed ^ region).area() == 1
    shapes_.clear()
    shapes_.insert(changed)
    assert not equal(), f"{layer} {side}"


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


@pytest.mark.parametrize("pin", ["D", "GATE", "Q", "VDD", "VSS"])
@pytest.mark.parametrize("grow", [1, -1])
def test_lef_one_pin_off_by_one_nanometre(gds, tmp_path, pin, grow):
    """The lowest rectangle of one pin 1 nm lower (wider than its shape) or 1 nm higher
    (narrower): the LEF check names that pin alone, the others still lie on their shapes."""
    cell = get_cell(CELL)
    lines = lef.lef_text(cell, gds).splitlines()
    i = lines.index(f"  PIN {pin}")
    end = lines.index(f"  END {pin}", i)
    rects = [k for k in range(i, end) if lines[k].strip().startswith("RECT")]
    j = min(rects, key=lambda k: float(lines[k].split()[2]))
    x1, y1, x2, y2 = (float(v) for v in lines[j].split()[1:5])
    lines[j] = f"        RECT {x1:g} {y1 - grow * 0.001:.3f} {x2:g} {y2:g} ;"
    moved = tmp_path / "moved.lef"
    moved.write_text("\n".join(lines))
    assert lef.check_lef(cell, moved, gds) == [f"{CELL}: LEF pin {pin} does not lie on its Metal1.pin shapes"]


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    """su_dynlat_1's vectors and its model's outputs."""
    cell = get_cell(CELL)
    vecs = sim.vectors(cell)
    return cell, vecs, sim.model_outputs(cell, vecs, tmp_path_factory.mktemp("model"))


def _rails(want, vdd):
    """Output voltages exactly at the model's rails (0 V where the model is x)."""
    return [[vdd if w else 0.0 for w in row] for row in want]


@pytest.mark.parametrize("corner", list(spice.CORNERS))
@pytest.mark.parametrize("expected, offset, caught", [(0, 0.001, True), (1, -0.001, True),
                                                      (0, -0.001, False), (1, 0.001, False)])
def test_model_simulation_one_corner_just_past_half_vdd(model, corner, expected, offset, caught):
    """The verdict over the three corners with one output sample of one corner 1 mV from VDD/2:
    past it against the model (a 0 expected and read high, a 1 expected and read low) fails at
    that corner alone, naming the period; on the model's side it passes. The second term: a
    model defined in fewer than half the samples fails at every corner, in exactly half passes."""
    cell, vecs, want = model
    k = next(k for k, row in enumerate(want) if row[0] == expected)
    volts = {c: _rails(want, spice.corner(c).vdd) for c in spice.CORNERS}
    volts[corner][k][0] = spice.corner(corner).vdd / 2 + offset
    bad = sim.mismatches_by_corner(cell, vecs, want, volts)
    assert {c: len(b) for c, b in bad.items()} == {c: int(caught and c == corner) for c in spice.CORNERS}, bad
    if caught:
        assert bad[corner][0].startswith(f"period {k} "), bad
    for undefined, fails in ((len(want) // 2, False), (len(want) // 2 + 1, True)):
        partial = [[None] if i < undefined else row for i, row in enumerate(want)]
        rails = {c: _rails(partial, spice.corner(c).vdd) for c in spice.CORNERS}
        bad = sim.mismatches_by_corner(cell, vecs, partial, rails)
        assert all(any("samples are defined" in b for b in lines) == fails for lines in bad.values()), bad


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
