"""views/verilog/suhold.v: its specify block carries the Liberty values of the three corners
as (min:typ:max) = (fast:typ:slow), every delay triplet is ordered, the timing checks' notifier
sets the output to x, and it compiles under iverilog's specify support with the function
intact and the delays that -Tmin, -Ttyp and -Tmax select."""
import re
import shutil
import subprocess

import pytest

from suhold import bench, liberty, verilog
from suhold.cells import all_cells, get_cell

TEXT = verilog.VERILOG.read_text() if verilog.VERILOG.exists() else ""
CELLS = [c.name for c in all_cells()]


def module(text, cell):
    body = re.search(rf"module {cell}\b.*?endmodule", text, re.S)
    assert body, f"no module {cell} in {verilog.VERILOG}"
    return body.group(0)


def triplets(text):
    """Every (a:b:c) triplet of a specify block, as floats."""
    return [tuple(float(x) for x in m) for m in re.findall(r"([-0-9.e]+):([-0-9.e]+):([-0-9.e]+)", text)]


def paths(body):
    """{(input, output): (rise triplet, fall triplet)} of the path delays."""
    return {(a, b): (tuple(map(float, r.split(":"))), tuple(map(float, f.split(":"))))
            for a, b, r, f in re.findall(r"\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);", body)}


def unordered(text) -> list:
    """Delay triplets (path delays) that break min <= typ <= max."""
    bad = []
    for cell in re.findall(r"^module (\w+)", text, re.M):
        for path, pair in paths(module(text, cell)).items():
            bad += [(cell, path, t) for t in pair if not t[0] <= t[1] <= t[2]]
    return bad


def libs():
    return [liberty.read(liberty.lib_path(c)) for c in verilog.CORNERS]


@pytest.mark.parametrize("cell", CELLS)
def test_specify_values_are_the_liberty_values(cell):
    """Path delays, setup, hold and the enable's pulse width, each (fast:typ:slow) read back
    from the three Liberty files at the datasheet point."""
    meta = get_cell(cell).meta
    d, g, q = meta["data"], meta["enable"], meta["output"]
    body = module(TEXT, cell)
    values = [liberty.point_values(lib, cell, meta) for lib in libs()]

    def want(key):
        return tuple(float(f"{f[key]:.6g}") for f in values)
    found = paths(body)
    assert set(found) == {(d, q), (g, q)}
    for (rel, _), (rise, fall) in found.items():
        arc = "D" if rel == d else "G"
        assert (rise, fall) == (want(f"{arc}_rise"), want(f"{arc}_fall"))
    checks = re.findall(r"\$setuphold\(negedge (\w+), (posedge|negedge) (\w+), ([^,]+), ([^,]+), notifier\);", body)
    assert {(c[0], c[1], c[2]) for c in checks} == {(g, "posedge", d), (g, "negedge", d)}
    for _, sense, _, s, h in checks:
        edge = "rise" if sense == "posedge" else "fall"
        for text, what in ((s, "setup"), (h, "hold")):
            assert tuple(map(float, text.split(":"))) == want(f"{what}_{edge}")
    width = re.findall(rf"\$width\(posedge {g}, ([^,]+), 0, notifier\);", body)
    assert [tuple(map(float, width[0].split(":")))] == [want("pulse")]
    assert f"input slew {bench.POINT_SLEW} ns" in TEXT and f"load {bench.POINT_LOAD} pF" in TEXT


def test_every_delay_triplet_is_ordered():
    assert TEXT and not unordered(TEXT), unordered(TEXT)


def test_min_put_for_max_is_caught():
    """A copy with one triplet's min and max swapped fails the ordering test."""
    body = module(TEXT, CELLS[0])
    lo, mid, hi = re.search(r"\(\w+ => \w+\) = \(([-0-9.e]+):([-0-9.e]+):([-0-9.e]+),", body).groups()
    assert float(lo) < float(hi)
    damaged = TEXT.replace(f"{lo}:{mid}:{hi}", f"{hi}:{mid}:{lo}", 1)
    assert unordered(damaged)


def test_view_is_what_char_writes_now():
    assert TEXT == verilog.verilog_text()


def _simulate(tmp_path, cell, tb_body, corner_flag="-Ttyp"):
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    tb = tmp_path / "tb.v"
    tb.write_text("`timescale 1ns/1ps\nmodule tb;\n  reg d = 0, g = 1;\n  wire q;\n"
                  f"  {cell} dut (.D(d), .GATE(g), .Q(q));\n  realtime t0;\n  initial begin\n{tb_body}\n"
                  "    $finish;\n  end\nendmodule\n")
    exe = tmp_path / "sim"
    subprocess.run([iverilog, "-gspecify", corner_flag, "-o", exe, verilog.VERILOG, tb], check=True, cwd=tmp_path,
                   capture_output=True)
    return subprocess.run(["vvp", exe], text=True, capture_output=True, check=True, cwd=tmp_path).stdout


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("flag, corner", [("-Tmin", "fast"), ("-Ttyp", "typ"), ("-Tmax", "slow")])
def test_latch_function_and_delay_under_iverilog(tmp_path, cell, flag, corner):
    """Transparent while GATE = 1, holds while GATE = 0; the D->Q rise delay that -Tmin,
    -Ttyp, -Tmax select is the fast, typ, slow Liberty value."""
    lib = liberty.read(liberty.lib_path(corner))
    want = float(f"{liberty.point_values(lib, cell, get_cell(cell).meta)['D_rise']:.6g}")
    out = _simulate(tmp_path, cell, """    #5 d = 1; t0 = $realtime;
    @(posedge q) $display("DQ %0.4f", $realtime - t0);
    #5 g = 0; #5 d = 0; #5 $display("HOLD %b", q);
    #5 g = 1; #5 $display("OPEN %b", q);""", flag)
    assert "HOLD 1" in out and "OPEN 0" in out, out
    assert float(re.search(r"DQ (\S+)", out).group(1)) == pytest.approx(want, abs=0.001), out


@pytest.mark.parametrize("cell", CELLS)
def test_notifier_sets_the_output_to_x(tmp_path, cell):
    """iverilog parses the timing checks but does not run them ('Timing checks are not
    supported'), so the notifier is toggled by hand, as a simulator that runs them would on a
    violation: the stored value becomes x until the latch is written again."""
    out = _simulate(tmp_path, cell, """    #5 d = 1; #5 g = 0; #5 $display("HELD %b", q);
    dut.notifier = 1'b1; #1 $display("VIOLATED %b", q);
    #5 g = 1; #5 $display("WRITTEN %b", q);""")
    assert "HELD 1" in out and "VIOLATED x" in out and "WRITTEN 1" in out, out
