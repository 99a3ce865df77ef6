"""The targets a cell's issue sets (the [targets] table of its cell.toml), measured on the
committed views and reports. The ones not met are the rows of reports/unmet.md, the one list
of unmet figures that CI prints; `char` and `qcrit` rewrite it."""
import math
from dataclasses import dataclass

from . import liberty
from .cells import Cell, all_cells
from .kit import ROOT, lef_area, replace_file

UNMET = ROOT / "reports" / "unmet.md"
HEADER = ("# Unmet figures\n\n"
          "The one list of figures not yet met. CI prints it on every run; no release is cut while "
          "it holds a row. Written by `python -m suhold char` and `qcrit` from the targets in each "
          "cell.toml.\n\n"
          "| figure | target | measured | where |\n|---|---|---|---|\n")


@dataclass
class Target:
    cell: str
    figure: str      # what is measured
    limit: float     # the measured value may not exceed it
    rule: str        # how the limit is set
    measured: float  # nan: not yet measured
    unit: str
    at_least: bool = False   # the limit is a floor, not a ceiling
    where: str = ""          # what gave the measured figure

    @property
    def met(self) -> bool:
        if math.isnan(self.measured):
            return False
        return self.measured >= self.limit if self.at_least else self.measured <= self.limit

    @property
    def limit_text(self) -> str:
        return f"{'>=' if self.at_least else '<='} {self.limit:.1f} {self.unit} ({self.rule})"

    @property
    def measured_text(self) -> str:
        if math.isnan(self.measured):
            return "not yet measured"
        value = f"> {self.limit:.1f}" if math.isinf(self.measured) else f"{self.measured:.1f}"
        return f"{value} {self.unit}{f' ({self.where})' if self.where else ''}"

    def row(self) -> str:
        return f"| {self.cell}: {self.figure} | {self.limit_text} | {self.measured_text} | cells/{self.cell}/cell.toml |"


def target_figures(f: dict) -> dict:
    """The figures the targets speak of, out of liberty.point_figures: CK-Q (ps, at the
    datasheet point, extracted netlist) and area (um2)."""
    return {"area": f["area"], "ckq_rise": f["G_rise"], "ckq_fall": f["G_fall"]}


def evaluate(cell: Cell, figures: dict) -> list:
    """Each target of the cell against the measured figures."""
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


def library_targets() -> list:
    typ = liberty.read(liberty.lib_path("typ"))
    return [tg for cell in all_cells()
            for tg in evaluate(cell, target_figures(liberty.point_figures(typ, cell.name, cell.meta)))]


STRIKE_CORNERS = ("typ", "slow")


def strike_targets(cell: Cell, tables: dict) -> list:
    """qcrit_hold_fC: no upset in hold at any internal node, any held value and allowed
    direction, below that charge, with 5/50 ps pulses, at each corner; tables: corner -> rows
    of reports/qcrit_<cell>_<corner>.tsv (None: not yet run)."""
    from .strike import fc_value, smallest
    t = cell.meta.get("targets", {})
    if "qcrit_hold_fC" not in t:
        return []
    out = []
    for corner in STRIKE_CORNERS:
        worst = smallest(tables.get(corner), "upset_fC")
        measured = fc_value(worst["upset_fC"]) if worst else math.nan
        where = f"{worst['node']} struck {worst['direction']}, held {worst['held']}" if worst else ""
        out.append(Target(cell.name, f"smallest upset charge in hold, any internal node, 5/50 ps, {corner}",
                          t["qcrit_hold_fC"], "issue 6: no upset up to 2 pC", measured, "fC", True,
                          where if measured < t["qcrit_hold_fC"] else ""))
    return out


def strike_tables(cell: Cell) -> dict:
    from .strike import read_report
    return {c: read_report("qcrit", cell.name, c) for c in STRIKE_CORNERS}


def all_targets() -> list:
    return library_targets() + [tg for cell in all_cells() for tg in strike_targets(cell, strike_tables(cell))]


def unmet_text(targets) -> str:
    return HEADER + "".join(tg.row() + "\n" for tg in targets if not tg.met)


def write_unmet():
    replace_file(UNMET, unmet_text(all_targets()))
