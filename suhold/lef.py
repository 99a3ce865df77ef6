"""LEF views generated from the layout: size from prBoundary, pins from Metal1.pin shapes named
by their Metal1.text labels, the rest of Metal1 as OBS, antenna gate areas from the CDL and
output diffusion areas from the layout. And the check that a LEF still lies on the layout's pin
shapes."""
from pathlib import Path

import klayout.db as db

from .cells import Cell
from .kit import ROOT, SuholdError, replace_file
from .layout import KIT_LAYERS, boundary_box, read_cell

LEF_DIR = ROOT / "views" / "lef"


def _region(layout, top, name):
    li = layout.find_layer(*KIT_LAYERS[name])
    if li is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(li)).merged()


def _boxes(region):
    """Manhattan region as boxes (um), in a fixed order."""
    boxes = []
    for poly in region.each_merged():
        for trap in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            boxes.append(trap.bbox())
    return sorted((b.left, b.bottom, b.right, b.top) for b in boxes)


def read_pins(gds: Path, cell_name: str) -> tuple:
    """Returns (width, height, {pin: [boxes]}, obs boxes), all in dbu of 1 nm."""
    layout, top = read_cell(gds, cell_name)
    if layout.dbu != 0.001:
        raise SuholdError(f"{gds}: database unit {layout.dbu}, 0.001 expected")
    bnd = boundary_box(layout, top)
    pins_region = _region(layout, top, "Metal1.pin")
    texts = layout.find_layer(*KIT_LAYERS["Metal1.text"])
    pins = {}
    for poly in pins_region.each_merged():
        names = set()
        if texts is not None:
            for it in top.begin_shapes_rec(texts).each():
                if it.shape().is_text():
                    t = it.shape().text.transformed(it.trans())
                    if poly.inside(db.Point(t.x, t.y)) or poly.bbox().contains(db.Point(t.x, t.y)):
                        names.add(t.string)
        if len(names) != 1:
            raise SuholdError(f"{cell_name}: a Metal1.pin shape at {poly.bbox()} has labels {sorted(names) or 'none'}")
        pins.setdefault(names.pop(), []).extend(_boxes(db.Region(poly)))
    obs = _boxes(_region(layout, top, "Metal1") - pins_region)
    return bnd.width(), bnd.height(), pins, obs


def diffusion_areas(gds: Path, cell_name: str) -> dict:
    """Source/drain Activ area (um2) of each labelled net: Activ outside GatPoly, joined to
    Metal1 through Cont (the antenna diffusion of a pin)."""
    layout, top = read_cell(gds, cell_name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layer = {n: l2n.make_polygon_layer(layout.layer(*KIT_LAYERS[n]), n) for n in ("Activ", "GatPoly", "Cont", "Metal1")}
    labels = l2n.make_text_layer(layout.layer(*KIT_LAYERS["Metal1.text"]), "labels")
    sd = layer["Activ"] - layer["GatPoly"]
    l2n.register(sd, "sd")
    for a, b in (("Metal1", labels), ("Metal1", "Cont"), ("Cont", sd), ("Cont", "GatPoly")):
        l2n.connect(layer[a], layer[b] if isinstance(b, str) else b)
    for r in (sd, layer["GatPoly"], layer["Metal1"]):
        l2n.connect(r)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell_name)
    return {net.name: l2n.shapes_of_net(net, sd, True).area() * layout.dbu ** 2
            for net in circuit.each_net() if net.name}


def _um(v):
    s = f"{v / 1000:.3f}".rstrip("0").rstrip(".")
    return s if s not in ("-0", "") else "0"


def lef_text(cell: Cell, gds: Path) -> str:
    width, height, pins, obs = read_pins(gds, cell.name)
    dirs = cell.pin_directions
    gate_area = {}
    for d in cell.subckt.devices:
        gate_area[d.g] = gate_area.get(d.g, 0.0) + d.w * d.l
    diff_area = diffusion_areas(gds, cell.name)
    out = [f"MACRO {cell.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
           f"  SIZE {_um(width)} BY {_um(height)} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    for name in sorted(pins):
        out.append(f"  PIN {name}")
        if name in ("VDD", "VSS"):
            out += ["    DIRECTION INOUT ;", f"    USE {'POWER' if name == 'VDD' else 'GROUND'} ;",
                    "    SHAPE ABUTMENT ;"]
        elif name in dirs:
            out += [f"    DIRECTION {dirs[name].upper()} ;", "    USE SIGNAL ;"]
            if dirs[name] == "input" and name in gate_area:
                out += ["    ANTENNAMODEL OXIDE1 ;",
                        f"      ANTENNAGATEAREA {gate_area[name]:.4f} LAYER Metal1 ;"]
            elif dirs[name] == "output" and diff_area.get(name):
                out.append(f"    ANTENNADIFFAREA {diff_area[name]:.4f} LAYER Metal1 ;")
        else:
            raise SuholdError(f"{cell.name}: layout pin {name} is not a port of {cell.model_path.name}")
        out += ["    PORT", "      LAYER Metal1 ;"]
        out += [f"        RECT {_um(b[0])} {_um(b[1])} {_um(b[2])} {_um(b[3])} ;" for b in pins[name]]
        out += ["    END", f"  END {name}"]
    missing = set(dirs) - set(pins)
    if missing:
        raise SuholdError(f"{cell.name}: ports {sorted(missing)} have no Metal1.pin shape")
    if obs:
        out += ["  OBS", "    LAYER Metal1 ;"]
        out += [f"      RECT {_um(b[0])} {_um(b[1])} {_um(b[2])} {_um(b[3])} ;" for b in obs]
        out.append("  END")
    out.append(f"END {cell.name}")
    header = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    return "\n".join(header + out + ["", "END LIBRARY", ""])


def write_lef(cell: Cell, gds: Path, out: Path = None) -> Path:
    out = Path(out or LEF_DIR / f"{cell.name}.lef")
    replace_file(out, lef_text(cell, gds))
    return out


def read_lef_pins(path: Path) -> dict:
    """Pin name -> list of RECTs (dbu) from a LEF file of ours."""
    pins, current = {}, None
    for line in Path(path).read_text().splitlines():
        w = line.split()
        if w[:1] == ["PIN"]:
            current = w[1]
            pins[current] = []
        elif w[:1] == ["END"] and current and w[1:2] == [current]:
            current = None
        elif w[:1] == ["RECT"] and current:
            if len(w) < 6:
                raise SuholdError(f"{path}: malformed RECT line: {line.strip()}")
            pins[current].append(tuple(round(float(v) * 1000) for v in w[1:5]))
    return pins


def check_lef(cell: Cell, lef: Path, gds: Path) -> list:
    """Problems with a LEF against the layout: each pin's rectangles must be exactly the
    layout's Metal1.pin shapes of that name."""
    _, _, gds_pins, _ = read_pins(gds, cell.name)
    lef_pins = read_lef_pins(lef)
    problems = []
    for name in sorted(set(gds_pins) | set(lef_pins)):
        want = db.Region([db.Box(*b) for b in gds_pins.get(name, [])])
        got = db.Region([db.Box(*b) for b in lef_pins.get(name, [])])
        if not (want ^ got).is_empty():
            problems.append(f"{cell.name}: LEF pin {name} does not lie on its Metal1.pin shapes")
    return problems


def lef_command(args) -> int:
    from .cells import all_cells, get_cell
    from .layout import build_gds
    cells = all_cells() if args.cells == ["all"] else [get_cell(n) for n in args.cells]
    for cell in cells:
        print(f"lef: wrote {write_lef(cell, build_gds(cell.name)).relative_to(ROOT)}")
    return 0
