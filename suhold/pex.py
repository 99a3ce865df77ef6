"""Magic extraction with parasitic capacitance, and the mapping of the extracted nets to the
names of the hand CDL (by matching devices, since Magic names inner nets by position)."""
import os
import re
import shutil
from pathlib import Path

from .cells import Cell, Device, Subckt
from .kit import BUILD, SuholdError, fresh_dir, kit_path, run

MAGIC_SCRIPT = """gds read {gds}
load {cell}
extract style ngspice()
extract do local
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice scale off
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o {out}
quit -noprompt
"""


def extract(cell: Cell, gds: Path, run_dir: Path = None) -> Path:
    """Extracts the cell with Magic; returns the SPICE file (X cards and C cards)."""
    run_dir = fresh_dir(run_dir or BUILD / "runs" / f"pex_{cell.name}_{os.getpid()}")
    out = run_dir / f"{cell.name}_pex.spice"
    (run_dir / "extract.tcl").write_text(MAGIC_SCRIPT.format(gds=Path(gds).resolve(), cell=cell.name, out=out.name))
    magic = shutil.which("magic") or "magic"
    run([magic, "-dnull", "-noconsole", "-rcfile", kit_path("libs.tech", "magic", "ihp-sg13g2.magicrc"),
         "extract.tcl"], run_dir, "magic.log")
    if not out.exists() or ".subckt" not in out.read_text():
        raise SuholdError(f"Magic wrote no netlist for {cell.name} (see {run_dir}/magic.log)")
    return out


def read_spice_subckt(path: Path) -> tuple:
    """Returns (Subckt of X devices, list of (net_a, net_b, farad)) from an extracted file."""
    return parse_spice_subckt(Path(path).read_text(), path)


def parse_spice_subckt(text: str, where="netlist") -> tuple:
    """(Subckt of X devices, list of (net_a, net_b, farad)) from the text of one .subckt."""
    sub, caps = None, []
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            sub = Subckt(w[1], w[2:])
        elif w[0][0] in "Xx" and sub is not None:
            p = dict(x.split("=", 1) for x in w[6:] if "=" in x)
            sub.devices.append(Device(w[0], w[5], *w[1:5], _um(p["w"]), _um(p["l"])))
        elif w[0][0] in "Cc" and sub is not None:
            caps.append((w[1], w[2], _farad(w[3])))
    if sub is None:
        raise SuholdError(f"{where}: no .subckt")
    return sub, caps


def _um(t):
    return float(t.rstrip("u")) if t.endswith("u") else float(re.sub(r"n$", "", t)) * 1e-3


def _farad(t):
    scale = {"f": 1e-15, "p": 1e-12, "a": 1e-18}
    return float(t[:-1]) * scale[t[-1]] if t[-1] in scale else float(t)


def match_nets(schematic: Subckt, extracted: Subckt) -> dict:
    """Maps every schematic net to its extracted net, by a search over device pairings
    (pins fixed by name; source and drain may swap). Raises if the circuits differ."""
    if len(schematic.devices) != len(extracted.devices):
        raise SuholdError(f"{schematic.name}: {len(schematic.devices)} devices in the CDL, "
                          f"{len(extracted.devices)} extracted")
    fixed = {p: p for p in schematic.pins}
    used = set()

    def key(dev):
        return (dev.model, round(dev.w, 3), round(dev.l, 3))

    def bind(m, a, b):
        if a in m:
            return m if m[a] == b else None
        if b in m.values():
            return None
        m = dict(m)
        m[a] = b
        return m

    def search(i, m):
        if i == len(schematic.devices):
            return m
        sd = schematic.devices[i]
        for j, xd in enumerate(extracted.devices):
            if j in used or key(xd) != key(sd):
                continue
            for d, s in ((xd.d, xd.s), (xd.s, xd.d)):
                m2 = m
                for a, b in ((sd.g, xd.g), (sd.b, xd.b), (sd.d, d), (sd.s, s)):
                    m2 = m2 and bind(m2, a, b)
                if m2:
                    used.add(j)
                    got = search(i + 1, m2)
                    if got:
                        return got
                    used.discard(j)
        return None

    found = search(0, fixed)
    if not found:
        raise SuholdError(f"{schematic.name}: the extracted netlist does not match the CDL")
    return found
