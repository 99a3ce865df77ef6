"""The cells of the library: one folder each under cells/, holding the hand CDL, the layout
recipe, the Verilog model and cell.toml."""
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import spec
from .kit import BUILD, ROOT, SuholdError, replace_file, stdcell

CELLS_DIR = ROOT / "cells"
RAILS = ("VDD", "VSS")
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclass
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float  # um
    l: float  # um

    @property
    def terminals(self):
        return (self.d, self.g, self.s, self.b)


@dataclass
class Subckt:
    name: str
    pins: list
    devices: list = field(default_factory=list)

    @property
    def nets(self):
        seen = []
        for dev in self.devices:
            for n in dev.terminals:
                if n not in seen:
                    seen.append(n)
        return seen

    @property
    def internal_nets(self):
        return [n for n in self.nets if n not in self.pins]


_SI = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}


def _length_um(text, where):
    m = re.fullmatch(r"([0-9.]+(?:e-?\d+)?)([unpm]?)", text.lower())
    if not m:
        raise SuholdError(f"{where}: cannot read length '{text}'")
    return float(m.group(1)) * _SI[m.group(2)]


def parse_cdl(path: Path) -> Subckt:
    """Reads the one .SUBCKT of a cell's CDL: M cards of the kit's sg13_lv devices only."""
    sub = None
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:])
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append((len(lines) + 1, raw.strip()))
    for lineno, line in lines:
        where = f"{path}: '{line}'"
        words = line.split()
        key = words[0].upper()
        if key == ".SUBCKT":
            if sub is not None or len(words) < 2:
                raise SuholdError(f"{where}: malformed CDL: one .SUBCKT with a name expected")
            sub = Subckt(words[1], [p for p in words[2:] if "=" not in p])
        elif key == ".ENDS":
            if sub is None:
                raise SuholdError(f"{where}: malformed CDL: .ENDS without .SUBCKT")
            return _checked(sub, path)
        elif key.startswith("M"):
            if sub is None or len(words) < 6:
                raise SuholdError(f"{where}: malformed CDL: M card outside .SUBCKT or short")
            params = dict(w.lower().split("=", 1) for w in words[6:] if "=" in w)
            if words[5] not in DEVICE_MODELS:
                raise SuholdError(f"{where}: malformed CDL: device model must be one of {DEVICE_MODELS}")
            if "w" not in params or "l" not in params:
                raise SuholdError(f"{where}: malformed CDL: w= and l= are required")
            sub.devices.append(Device(words[0], words[5], *words[1:5],
                                      _length_um(params["w"], where), _length_um(params["l"], where)))
        else:
            raise SuholdError(f"{where}: malformed CDL: only .SUBCKT, M cards and .ENDS are read")
    raise SuholdError(f"{path}: malformed CDL: no .SUBCKT ... .ENDS")


def _checked(sub, path):
    if not sub.devices:
        raise SuholdError(f"{path}: malformed CDL: {sub.name} has no devices")
    for rail in RAILS:
        if rail not in sub.pins:
            raise SuholdError(f"{path}: malformed CDL: {sub.name} lacks pin {rail}")
    return sub


@dataclass
class Cell:
    name: str

    @property
    def dir(self) -> Path:
        return CELLS_DIR / self.name

    @property
    def cdl_path(self) -> Path:
        return self.dir / f"{self.name}.cdl"

    @property
    def model_path(self) -> Path:
        return self.dir / f"{self.name}.v"

    @property
    def meta(self) -> dict:
        """cell.toml (what the drivers need of the cell), with the specification's row: kind,
        pins, release, reference, use."""
        meta = tomllib.loads((self.dir / "cell.toml").read_text())
        row = spec.load().cell(self.name)
        return {**meta, **{k: row[k] for k in ("kind", "pins", "release", "reference", "use")}}

    @property
    def subckt(self) -> Subckt:
        sub = parse_cdl(self.cdl_path)
        if sub.name != self.name:
            raise SuholdError(f"{self.cdl_path}: subckt is named {sub.name}, not {self.name}")
        return sub

    @property
    def pin_directions(self) -> dict:
        """Signal pins and their directions, from the Verilog model's port declarations."""
        text = self.model_path.read_text()
        dirs = {}
        for kind, names in re.findall(r"^\s*(input|output)\s+([^;]+);", text, re.M):
            for n in names.split(","):
                dirs[n.strip()] = kind
        return dirs

    @property
    def inputs(self):
        return [p for p, k in self.pin_directions.items() if k == "input"]

    @property
    def outputs(self):
        return [p for p, k in self.pin_directions.items() if k == "output"]


# What the drivers need of the kit's reference cells, as cell.toml gives it for ours.
KIT_META = {
    "sg13g2_dlhq_1": {"kind": "latch", "enable": "GATE", "data": "D", "output": "Q", "hold": {"GATE": 0},
                      # qint -> qint_b -> Q, so Q = qint; both are restored (a static latch)
                      "storage_node": "qint", "storage_nodes": ["qint", "qint_b"], "hold_nodes": []},
}


class KitCell(Cell):
    """A kit standard cell, read from the kit's CDL (and its layout from the kit's GDS)."""

    @property
    def cdl_path(self) -> Path:
        text = stdcell("cdl", "sg13g2_stdcell.cdl").read_text()
        m = re.search(rf"^\.SUBCKT {self.name}\s.*?^\.ENDS", text, re.M | re.S | re.I)
        if not m:
            raise SuholdError(f"{self.name} is not in the kit's CDL")
        path = BUILD / "kitcells" / f"{self.name}.cdl"
        replace_file(path, m.group(0) + "\n")
        return path

    @property
    def meta(self) -> dict:
        if self.name not in KIT_META:
            raise SuholdError(f"{self.name}: no pin roles or storage nodes known (cells.KIT_META)")
        return KIT_META[self.name]


def all_cells():
    """The cells drawn so far (a folder under cells/), each a row of the specification."""
    cells = [Cell(p.parent.name) for p in sorted(CELLS_DIR.glob("*/cell.toml"))]
    for c in cells:
        spec.load().cell(c.name)
    return cells


def references() -> list:
    """The kit cells our cells are set beside (cell.toml reference), each once."""
    return sorted({c.meta["reference"] for c in all_cells()})


def get_cell_or_reference(name: str) -> Cell:
    """One of our cells, or a kit cell one of them names as its reference."""
    if name in references():
        return KitCell(name)
    names = [c.name for c in all_cells()] + references()
    if name not in names:
        raise SuholdError(f"unknown cell '{name}' (known: {', '.join(names)})")
    return Cell(name)


def get_cell(name: str) -> Cell:
    names = [c.name for c in all_cells()]
    if name not in names:
        if name in spec.load().cell_names():
            raise SuholdError(f"{name} is a cell of the specification not built yet (no cells/{name}: "
                              "see reports/unmet.md)")
        raise SuholdError(f"unknown cell '{name}' (known: {', '.join(names)})")
    return Cell(name)
