"""The targets a cell's issue sets (the [targets] table of its cell.toml), measured on the
committed views. The ones not met are the rows of reports/unmet.md, the one list of unmet
figures that CI prints; `char` rewrites it with the Liberty files."""
from dataclasses import dataclass

from . import liberty
from .cells import Cell, all_cells
from .kit import ROOT, replace_file

UNMET = ROOT / "reports" / "unmet.md"
HEADER = ("# Unmet figures\n\n"
          "The one list of figures not yet met. CI prints it on every run; no release is cut while "
          "it holds a row. Written by `python -m suhold char` from the targets in each cell.toml.\n\n"
          "| figure | target | measured | where |\n|---|---|---|---|\n")


@dataclass
class Target:
    cell: str
    figure: str      # what is measured
    limit: float     # the measured value may not exceed it
    rule: str        # how the limit is set
    measured: float
    unit: str

    @property
    def met(self) -> bool:
        return self.measured <= self.limit

    def row(self) -> str:
        return (f"| {self.cell}: {self.figure} | <= {self.limit:.1f} {self.unit} ({self.rule}) | "
                f"{self.measured:.1f} {self.unit} | cells/{self.cell}/cell.toml |")


def target_figures(f: dict) -> dict:
    """The figures the targets speak of, out of datasheet.lib_figures: CK-Q (ps, at the
    datasheet point, extracted netlist) and area (um2)."""
    return {"area": f["area"], "ckq_rise": f["G_rise"], "ckq_fall": f["G_fall"]}


def evaluate(cell: Cell, figures: dict) -> list:
    """Each target of the cell against the measured figures."""
    from .char import lef_area
    t = cell.meta.get("targets", {})
    ref = cell.meta.get("reference")
    out = []
    if "ckq_ratio" in t:
        for edge, ref_ps in zip(("rise", "fall"), t["ckq_reference_ps"]):
            out.append(Target(cell.name, f"CK-Q {edge}, extracted, typ", t["ckq_ratio"] * ref_ps,
                              f"{t['ckq_ratio']:g} x {ref} extracted {ref_ps:g} ps", figures[f"ckq_{edge}"], "ps"))
    if "area_ratio" in t:
        ref_area = lef_area(ref)
        out.append(Target(cell.name, "area", t["area_ratio"] * ref_area,
                          f"{t['area_ratio']:g} x {ref} {ref_area:.2f} um2", figures["area"], "um2"))
    return out


def library_targets(typ_path) -> list:
    from .datasheet import lib_figures
    typ = liberty.read(typ_path)
    return [tg for cell in all_cells()
            for tg in evaluate(cell, target_figures(lib_figures(typ, cell.name, cell.meta)))]


def unmet_text(targets) -> str:
    return HEADER + "".join(tg.row() + "\n" for tg in targets if not tg.met)


def write_unmet(typ_path):
    replace_file(UNMET, unmet_text(library_targets(typ_path)))
