"""Functional check: ngspice on a netlist of the cell against its Verilog model, over one
vector sequence. Each vector changes the data inputs at the start of its period and the
enable/clock input at mid-period, so that the model never sees two inputs change at once;
outputs are sampled at the end of each period."""
import itertools
import shutil
from pathlib import Path

import numpy as np

from .cells import Cell
from .kit import SuholdError, fresh_dir, run
from . import spice

PERIOD = 2e-9     # s
SLEW = 50e-12     # s, 0-100 % edge of the input sources


def vectors(cell: Cell) -> list:
    """Every ordered pair of input combinations, one after the other, in a fixed order."""
    combos = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    seq = []
    for a, b in itertools.product(combos, combos):
        seq += [dict(zip(cell.inputs, a)), dict(zip(cell.inputs, b))]
    return seq


def _late_inputs(cell: Cell) -> set:
    meta = cell.meta
    return {meta[k] for k in ("enable", "clock") if k in meta}


def model_outputs(cell: Cell, vecs: list, run_dir: Path) -> list:
    """The Verilog model's outputs at the end of each period (None where it is x or z)."""
    run_dir = fresh_dir(run_dir)
    late = _late_inputs(cell)
    ps = int(PERIOD * 1e12)
    lines = ["`timescale 1ps/1ps", "module tb;"]
    lines += [f"  reg {p} = 0;" for p in cell.inputs]
    lines += [f"  wire {p};" for p in cell.outputs]
    ports = ", ".join(f".{p}({p})" for p in cell.inputs + cell.outputs)
    lines += [f"  {cell.name} dut ({ports});", "  initial begin"]
    for v in vecs:
        early = [f"{p} = {v[p]};" for p in cell.inputs if p not in late]
        later = [f"{p} = {v[p]};" for p in cell.inputs if p in late]
        lines.append(f"    {' '.join(early)} #{ps // 2} {' '.join(later)} #{ps // 2 - 1};")
        lines.append(f'    $display("%b", {{{", ".join(cell.outputs)}}}); #1;')
    lines += ["    $finish;", "  end", "endmodule"]
    (run_dir / "tb.v").write_text("\n".join(lines) + "\n")
    iverilog = shutil.which("iverilog") or "iverilog"
    run([iverilog, "-o", "tb.vvp", "tb.v", cell.model_path], run_dir, "iverilog.log")
    out = run([shutil.which("vvp") or "vvp", "-n", "tb.vvp"], run_dir, "vvp.log").stdout.split()
    rows = [w for w in out if set(w) <= set("01xz") and len(w) == len(cell.outputs)]
    if len(rows) != len(vecs):
        raise SuholdError(f"{cell.name}: the model gave {len(rows)} samples for {len(vecs)} vectors")
    return [[None if ch in "xz" else int(ch) for ch in row] for row in rows]


def _pwl(values, delay, vdd):
    pts = [(0.0, values[0] * vdd)]
    for k, (a, b) in enumerate(zip(values, values[1:]), start=1):
        if a != b:
            t = k * PERIOD + delay
            pts += [(t, a * vdd), (t + SLEW, b * vdd)]
    return "PWL(" + " ".join(f"{t:.4g} {v:g}" for t, v in pts) + ")"


def spice_outputs(dut: spice.Dut, corner: spice.Corner, vecs: list, run_dir: Path,
                  load_f: float = 5e-15) -> list:
    """Each output's voltage at the end of each period (V)."""
    cell = dut.cell
    late = _late_inputs(cell)
    body = ["VDD VDD 0 {vdd}", "VSS VSS 0 0"]
    for p in cell.inputs:
        delay = PERIOD / 2 if p in late else 0.0
        body.append(f"V{p} {p} 0 {_pwl([v[p] for v in vecs], delay, corner.vdd)}")
    body += [f"C{p} {p} 0 {load_f:g}" for p in cell.outputs]
    body.append(dut.instance())
    probes = [f"v({p})" for p in cell.outputs]
    waves = spice.transient(corner, dut, "\n".join(body), len(vecs) * PERIOD, 10e-12, probes, run_dir)
    t = waves["time"]
    return [[float(np.interp((k + 1) * PERIOD - 20e-12, t, waves[pr])) for pr in probes]
            for k in range(len(vecs))]


def mismatches(cell: Cell, vecs: list, want: list, volts: list, vdd: float) -> list:
    """The verdict of one corner: each output sample on the model's side of VDD/2 (x in the
    model is free), and at least half the samples defined in the model (a model that stays x
    would compare nothing and pass)."""
    bad, compared = [], 0
    for k, (w, g) in enumerate(zip(want, volts)):
        for p, wv, v in zip(cell.outputs, w, g):
            if wv is not None:
                compared += 1
                if wv != int(v > vdd / 2):
                    bad.append(f"period {k} inputs {vecs[k]}: {p} at {v:.3f} V, model {wv}")
    if compared * 2 < len(vecs) * len(cell.outputs):
        bad.append(f"only {compared} of {len(vecs) * len(cell.outputs)} samples are defined in the model")
    return bad


def mismatches_by_corner(cell: Cell, vecs: list, want: list, volts: dict) -> dict:
    """{corner: its mismatches} for the outputs simulated at each corner ({corner: volts})."""
    return {c: mismatches(cell, vecs, want, v, spice.corner(c).vdd) for c, v in volts.items()}


def functional_mismatches(dut: spice.Dut, corner_name: str, run_dir: Path) -> list:
    """Periods where the simulated outputs differ from the model's at one corner."""
    vecs = vectors(dut.cell)
    want = model_outputs(dut.cell, vecs, run_dir / "model")
    volts = spice_outputs(dut, spice.corner(corner_name), vecs, run_dir / "spice")
    return mismatches_by_corner(dut.cell, vecs, want, {corner_name: volts})[corner_name]
