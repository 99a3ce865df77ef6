"""ngspice 45 with the kit's models: corners, the cell under test as a subcircuit (extracted
or from the CDL), decks and transient runs. One run folder and one thread per run."""
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .cells import Cell
from .kit import BUILD, SuholdError, fresh_dir, kit_path, run


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str       # section of cornerMOSlv.lib
    vdd: float     # V
    temp: float    # C


CORNERS = {
    "typ": Corner("typ", "mos_tt", 1.20, 25.0),
    "slow": Corner("slow", "mos_ss", 1.08, 125.0),
}


def corner(name: str) -> Corner:
    if name not in CORNERS:
        raise SuholdError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})")
    return CORNERS[name]


@dataclass
class Dut:
    """A cell as a SPICE subcircuit whose nets carry the names of the hand CDL."""
    cell: Cell
    view: str      # "pex" or "cdl"
    text: str      # the .subckt ... .ends text
    ports: list    # port order of that .subckt

    def instance(self, name="xdut", nets=None):
        nets = nets or {}
        return f"{name} {' '.join(nets.get(p, p) for p in self.ports)} {self.cell.name}"


def dut(cell: Cell, view: str = "pex", gds: Path = None) -> Dut:
    """The cell from its hand CDL ('cdl') or extracted by Magic ('pex') from gds, by default
    freshly drawn (a kit cell: from the kit's GDS); an extracted netlist that does not match
    the CDL raises."""
    if view == "cdl":
        return subckt_dut(cell, cell.subckt, view)
    if view != "pex":
        raise SuholdError(f"unknown netlist view '{view}' (pex or cdl)")
    from .layout import cell_gds
    from .pex import extract, match_nets, read_spice_subckt
    path = extract(cell, gds or cell_gds(cell))
    extracted, _ = read_spice_subckt(path)
    to_cdl = {x: s for s, x in match_nets(cell.subckt, extracted).items()}
    text = path.read_text()
    text = re.sub(r"(?<![\w#])([A-Za-z_][\w#\[\]]*#?)", lambda m: to_cdl.get(m.group(1), m.group(1)), text)
    ports = [to_cdl.get(p, p) for p in extracted.pins]
    body = text[text.lower().index(".subckt"):]
    return Dut(cell, view, body, ports)


def subckt_dut(cell: Cell, sub, view: str) -> Dut:
    """A parsed CDL subcircuit as a Dut: its M cards become X cards of the kit's device
    subcircuits (shared by the hand CDL and the kit's reference cells)."""
    lines = [f".subckt {sub.name} {' '.join(sub.pins)}"]
    for d in sub.devices:
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} w={d.w:g}u l={d.l:g}u")
    lines.append(".ends")
    return Dut(cell, view, "\n".join(lines) + "\n", list(sub.pins))


def deck(c: Corner, dut_: Dut, body: str, control: str) -> str:
    """A whole deck: models at the corner, the DUT subcircuit, the bench, and a control block."""
    return f"""* Suhold bench: {dut_.cell.name} ({dut_.view}) at {c.name}
.lib cornerMOSlv.lib {c.lib}
.temp {c.temp}
.option method=gear
.param vdd={c.vdd}
{dut_.text}
{body}
.control
set num_threads=1
{control}
.endc
.end
"""


def run_ngspice(deck_text: str, run_dir: Path) -> str:
    run_dir = fresh_dir(run_dir)
    shutil.copy(kit_path("libs.tech", "ngspice", ".spiceinit"), run_dir / ".spiceinit")
    (run_dir / "bench.sp").write_text(deck_text)
    ngspice = shutil.which("ngspice") or "ngspice"
    proc = run([ngspice, "-b", "bench.sp"], run_dir, "ngspice.log", check=False)
    out = proc.stdout
    if proc.returncode != 0 or re.search(r"^(Error|.*fatal)", out, re.M | re.I):
        bad = [l for l in out.splitlines() if "error" in l.lower()] or out.splitlines()[-1:]
        raise SuholdError(f"ngspice failed in {run_dir}: {bad[0] if bad else ''}")
    return out


def transient(c: Corner, dut_: Dut, body: str, tstop: float, tmax: float, probes: list,
              run_dir: Path, extra_control: str = "") -> dict:
    """Runs .tran and returns {'time': array, probe: array, ...}; probes are ngspice vectors
    such as 'v(q)' or 'i(vmeas)'."""
    control = (f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}\n"
               f"set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
               f"wrdata waves.txt {' '.join(probes)}\n{extra_control}")
    run_ngspice(deck(c, dut_, body, control), run_dir)
    data = np.loadtxt(run_dir / "waves.txt", skiprows=1)
    out = {"time": data[:, 0]}
    for i, p in enumerate(probes):
        out[p] = data[:, i + 1]
    return out


def runs_dir(*parts) -> Path:
    return BUILD.joinpath("runs", *parts)
