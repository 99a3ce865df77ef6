"""Damage for tests: copies of a cell's layout with one thing changed; and each cell's
extracted netlist, once per test process."""
from pathlib import Path

import klayout.db as db

from suhold import lvs, spice
from suhold.cells import get_cell, get_cell_or_reference
from suhold.layout import KIT_LAYERS, read_cell

_EXTRACTED = {}


def extracted(name) -> spice.Dut:
    """A cell's (or a kit reference cell's) Magic-extracted netlist, drawn and extracted once
    in this process (workers get the netlist, not the job of drawing it)."""
    if name not in _EXTRACTED:
        _EXTRACTED[name] = spice.dut(get_cell_or_reference(name), "pex")
    return _EXTRACTED[name]


def load(gds: Path, cell: str):
    return read_cell(gds, cell)


def shapes(layout, cell, name):
    return cell.shapes(layout.layer(*KIT_LAYERS[name]))


def cut(layout, cell, name, box):
    """Removes box from every shape of a layer."""
    layer = shapes(layout, cell, name)
    region = db.Region(layer) - db.Region(box)
    layer.clear()
    layer.insert(region)


def erase_labels(layout, cell, text):
    labels = shapes(layout, cell, "Metal1.text")
    for s in [s for s in labels.each() if s.text_string == text]:
        labels.erase(s)


def add_label(layout, cell, text, x, y):
    shapes(layout, cell, "Metal1.text").insert(db.Text(text, db.Trans(round(x * 1000), round(y * 1000))))


def um_box(x1, y1, x2, y2):
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def save(layout, out: Path) -> Path:
    layout.write(str(out))
    return out


def lvs_misses(layout, cell: str, tmp_path: Path) -> list:
    """The kit's LVS of a (damaged) copy of a cell against its CDL: the mismatches found."""
    return lvs.kit_lvs(save(layout, tmp_path / f"{cell}.gds"), get_cell(cell).cdl_path, cell, tmp_path / "lvs")


class LvsXref:
    """Where the nets and devices of the schematic lie in the layout, read from the .lvsdb of
    a clean run of the kit's LVS (so that a damage test finds its target by name)."""

    def __init__(self, lvsdb: Path):
        self.lvs = db.LayoutVsSchematic()
        self.lvs.read(str(lvsdb))
        xref = self.lvs.xref()
        self.circuit = next(iter(xref.each_circuit_pair()))
        self.nets = {p.second().name: p.first() for p in xref.each_net_pair(self.circuit) if p.first() and p.second()}
        self.devices = {p.second().name: p.first() for p in xref.each_device_pair(self.circuit)
                        if p.first() and p.second()}

    def contacts(self, net: str) -> list:
        """The contact boxes (dbu) of a schematic net: its shapes that are 0.16 um squares."""
        boxes = []
        for name in self.lvs.layer_names():
            for poly in self.lvs.shapes_of_net(self.nets[net], self.lvs.layer_by_name(name), True).each():
                b = poly.bbox()
                if poly.is_box() and b.width() == b.height() == 160:
                    boxes.append(b)
        return sorted(set((b.left, b.bottom, b.right, b.top) for b in boxes))

    def device_points(self, prefix: str) -> list:
        """Layout positions (dbu) of the schematic devices whose names start with prefix (the
        deck merges parallel fingers into the first)."""
        return [db.Point(round(d.trans.disp.x * 1000), round(d.trans.disp.y * 1000))
                for name, d in self.devices.items() if name.upper().startswith(prefix.upper())]
