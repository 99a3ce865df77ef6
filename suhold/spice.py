"""ngspice 45 with the kit's models: corners, the cell under test as a subcircuit (extracted
or from the CDL), decks, batch runs and sessions. One run folder and one thread per run.

A batch run (run_ngspice, transient) is one ngspice process on one deck. A Session is one
ngspice process in pipe mode that runs many analyses on one circuit, changed between them by
`alter` (the DC value of a control source, a load capacitor): a whole table or a whole search
costs one process. An analysis in a session gives bit-identical results to the same analysis
alone in a fresh process (each `tran` starts from its own operating point)."""
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spec
from .cells import Cell
from .kit import BUILD, SuholdError, fresh_dir, kit_path, run, tool_env


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str       # section of cornerMOSlv.lib
    vdd: float     # V
    temp: float    # C


# The corners of the specification (spec.toml [[corner]]), in its order.
CORNERS = {name: Corner(name, c["lib"], c["vdd"], c["temp"]) for name, c in spec.load().corners().items()}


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
    return Dut(cell, view, _capacitors_in_order(body), ports)


def _capacitors_in_order(text: str) -> str:
    """Magic writes the same parasitic capacitors in an order (and with terminals) that change
    from run to run; in another order the matrix sums in another order, and the step control
    of a run follows those last bits to results up to 3 % apart (a small energy). So the C
    cards are put in one order, terminals sorted, and numbered anew."""
    lines = text.splitlines()
    caps = sorted((*sorted(w[1:3]), w[3]) for w in (l.split() for l in lines) if w and w[0][0] in "Cc")
    out, k = [], 0
    for line in lines:
        w = line.split()
        if w and w[0][0] in "Cc":
            a, b, value = caps[k]
            out.append(f"C{k} {a} {b} {value}")
            k += 1
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def subckt_dut(cell: Cell, sub, view: str) -> Dut:
    """A parsed CDL subcircuit as a Dut: its M cards become X cards of the kit's device
    subcircuits (shared by the hand CDL and the kit's reference cells)."""
    lines = [f".subckt {sub.name} {' '.join(sub.pins)}"]
    for d in sub.devices:
        lines.append(f"X{d.name} {d.d} {d.g} {d.s} {d.b} {d.model} w={d.w:g}u l={d.l:g}u")
    lines.append(".ends")
    return Dut(cell, view, "\n".join(lines) + "\n", list(sub.pins))


def deck(c: Corner, dut_: Dut, body: str, control: str = None, options: str = "") -> str:
    """A whole deck: models at the corner, the DUT subcircuit, the bench, and a control block
    (none for a session, which sends its commands through the pipe)."""
    control = f".control\nset num_threads=1\n{control}\n.endc\n" if control is not None else ""
    return f"""* Suhold bench: {dut_.cell.name} ({dut_.view}) at {c.name}
.lib cornerMOSlv.lib {c.lib}
.temp {c.temp}
.option method=gear {options}
.param vdd={c.vdd}
{dut_.text}
{body}
{control}.end
"""


def _ngspice_dir(deck_text: str, run_dir: Path) -> Path:
    """A run folder with the deck and the kit's .spiceinit, which here also sets one thread
    (ngspice otherwise takes two): read before the circuit is set up, it reaches a session
    too, whose commands come after."""
    run_dir = fresh_dir(run_dir)
    init = kit_path("libs.tech", "ngspice", ".spiceinit").read_text()
    (run_dir / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (run_dir / "bench.sp").write_text(deck_text)
    return run_dir


def _failure(out: str):
    """The first error line ngspice printed, or None."""
    bad = [l for l in out.splitlines() if re.match(r"\s*(Error|.*fatal|.*timestep too small)", l, re.I)]
    return bad[0].strip() if bad else None


def run_ngspice(deck_text: str, run_dir: Path) -> str:
    run_dir = _ngspice_dir(deck_text, run_dir)
    proc = run([shutil.which("ngspice") or "ngspice", "-b", "bench.sp"], run_dir, "ngspice.log", check=False)
    out = proc.stdout
    if proc.returncode != 0 or _failure(out):
        raise SuholdError(f"ngspice failed in {run_dir}: {_failure(out) or out.splitlines()[-1:]}")
    return out


class Session:
    """One ngspice process in pipe mode on one deck (no .control block): analyses are sent as
    commands and their vectors come back through files. Use as a context manager."""
    END = "@@suhold-end@@"

    def __init__(self, deck_text: str, run_dir: Path):
        self.dir = _ngspice_dir(deck_text, run_dir)
        self.log = (self.dir / "ngspice.log").open("w")
        self.proc = subprocess.Popen([shutil.which("ngspice") or "ngspice", "-p", "bench.sp"], cwd=self.dir,
                                     env=tool_env(self.dir), text=True, bufsize=1, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("set wr_singlescale\nset wr_vecnames\noption numdgt=7")

    def command(self, text: str) -> str:
        """Sends commands; returns what ngspice printed for them. An error line raises."""
        try:
            self.proc.stdin.write(f"{text}\necho {self.END}\n")
            self.proc.stdin.flush()
        except BrokenPipeError:
            raise SuholdError(f"ngspice ended early in {self.dir}") from None
        lines = []
        for line in self.proc.stdout:
            if line.strip() == self.END:
                break
            lines.append(line)
        else:
            raise SuholdError(f"ngspice ended early in {self.dir}: {''.join(lines[-1:]).strip()}")
        out = "".join(lines)
        self.log.write(out)
        if _failure(out):
            raise SuholdError(f"ngspice failed in {self.dir}: {_failure(out)}")
        return out

    @staticmethod
    def alter(values: dict) -> str:
        """`alter` commands for {element: value}: a control source's DC value, a capacitor."""
        return "".join(f"alter {name} = {v:.9g}\n" for name, v in values.items())

    def transient(self, tstop: float, tmax: float, probes: list, values: dict = None) -> dict:
        """.tran after the alters; {'time': array, probe: array}."""
        data = self.dir / "waves.txt"
        self.command(f"{self.alter(values or {})}tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}\n"
                     f"wrdata {data.name} {' '.join(probes)}\ndestroy all")
        return _waves(data, probes)

    def close(self):
        if self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.close()
            except BrokenPipeError:
                pass
            self.proc.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def _waves(path: Path, probes: list) -> dict:
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    out = {"time": data[:, 0]}
    for i, p in enumerate(probes):
        out[p] = data[:, i + 1]
    return out


def transient(c: Corner, dut_: Dut, body: str, tstop: float, tmax: float, probes: list,
              run_dir: Path, extra_control: str = "") -> dict:
    """Runs .tran and returns {'time': array, probe: array, ...}; probes are ngspice vectors
    such as 'v(q)' or 'i(vmeas)'."""
    control = (f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}\n"
               f"set wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
               f"wrdata waves.txt {' '.join(probes)}\n{extra_control}")
    run_ngspice(deck(c, dut_, body, control), run_dir)
    return _waves(run_dir / "waves.txt", probes)


def op(c: Corner, dut_: Dut, body: str, probes: list, run_dir: Path) -> dict:
    """Runs .op and returns {probe: value}."""
    out = run_ngspice(deck(c, dut_, body, "op\nprint " + " ".join(probes)), run_dir)
    found = dict(re.findall(r"^(\S+) = (\S+)$", out, re.M))
    return {p: float(found[p.lower()]) for p in probes}


def runs_dir(*parts) -> Path:
    return BUILD.joinpath("runs", *parts)
