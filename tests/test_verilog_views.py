"""views/verilog/suhold.v: its specify delays are the Liberty values at the stated point, and
it compiles with a testbench under iverilog's specify support, with the functions intact."""
import re
import shutil
import subprocess

import pytest

from suhold import char, liberty
from suhold.cells import all_cells, get_cell

TEXT = char.VERILOG.read_text() if char.VERILOG.exists() else ""


def specify_lines(cell):
    body = re.search(rf"module {cell}\b.*?endmodule", TEXT, re.S)
    assert body, f"no module {cell} in {char.VERILOG}"
    return dict(re.findall(r"\((\w+) => \w+\) = \(([^)]*)\);", body.group(0)))


@pytest.mark.parametrize("cell", [c.name for c in all_cells()])
def test_specify_delays_are_the_liberty_values(cell):
    typ = liberty.read(char.lib_path("typ"))
    slow = liberty.read(char.lib_path("slow"))
    meta = get_cell(cell).meta
    paths = specify_lines(cell)
    assert set(paths) == {meta["data"], meta["enable"]}
    assert f"input slew {char.POINT_SLEW} ns" in TEXT and f"load {char.POINT_LOAD} pF" in TEXT
    for rel, value in paths.items():
        rise, fall = [s.strip() for s in value.split(",")]
        for text, kind in ((rise, "cell_rise"), (fall, "cell_fall")):
            lo, mid, hi = (float(x) for x in text.split(":"))
            assert lo == mid == float(f"{char.point(typ, cell, rel, kind):.6g}")
            assert hi == float(f"{char.point(slow, cell, rel, kind):.6g}")


def test_view_is_what_char_writes_now():
    assert TEXT == char.verilog_text()


@pytest.mark.parametrize("cell", [c.name for c in all_cells()])
def test_latch_function_under_iverilog(tmp_path, cell):
    """Transparent while GATE = 1, holds while GATE = 0; the D->Q typ delay shows in the
    simulation as the specify block sets it."""
    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not on PATH"
    typ = liberty.read(char.lib_path("typ"))
    d_rise = float(f"{char.point(typ, cell, 'D', 'cell_rise'):.6g}")
    tb = tmp_path / "tb.v"
    tb.write_text("""`timescale 1ns/1ps
module tb;
  reg d = 0, g = 1;
  wire q;
  CELL dut (.D(d), .GATE(g), .Q(q));
  realtime t0;
  initial begin
    #5 d = 1; t0 = $realtime;
    @(posedge q) $display("DQ %0.3f", $realtime - t0);
    #5 g = 0; #5 d = 0; #5 $display("HOLD %b", q);
    #5 g = 1; #5 $display("OPEN %b", q);
    $finish;
  end
endmodule
""".replace("CELL", cell))
    exe = tmp_path / "sim"
    subprocess.run([iverilog, "-gspecify", "-o", exe, char.VERILOG, tb], check=True, cwd=tmp_path)
    out = subprocess.run(["vvp", exe], text=True, capture_output=True, check=True, cwd=tmp_path).stdout
    assert "HOLD 1" in out and "OPEN 0" in out, out
    assert float(re.search(r"DQ (\S+)", out).group(1)) == pytest.approx(d_rise, abs=0.001), out
