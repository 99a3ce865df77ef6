"""The fine reference that test_liberty keeps for su_sehlat_1 at typ: the GATE->Q cell_rise and
rise_transition tables (every slew and load) and the setup table of D rising. Same benches as
char (suhold.char: the same stimulus, sequences, write histories and pass rule), solved finely
and alone: reltol 1e-6 and a 0.5 ps step ceiling in the timing runs, 0.1 ns in the setup trials
(char: reltol 1e-5 with a tight charge tolerance, 50 ps and 1 ns), one session per point, and
each setup point searched from a +-4 ns bracket around 0 down to 0.02 ps (char: a bracket
predicted from the table's neighbours, down to max(0.2 ps, 0.2 %)).

    python tests/fine_reference.py      # writes tests/cases/fine_reference.tsv (about 8 min on 6 cores)
"""
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from suhold import bench, char, spice  # noqa: E402
from suhold.cells import get_cell  # noqa: E402
from suhold.kit import cores, replace_file  # noqa: E402

CELL, CORNER = "su_sehlat_1", "typ"
OUT = Path(__file__).resolve().parent / "cases" / "fine_reference.tsv"
FIRST_WIDTH = 4.0    # ns


def _bench(dut_):
    return char.make_bench(get_cell(CELL), dut_, spice.corner(CORNER), "fine", char.FINE)


def timing_point(job):
    dut_, i, j = job
    b = _bench(dut_)
    run = char.arc_runs(b, f"arcs_{i}{j}", bench.SLEWS[i], [bench.LOADS[j]])[0]
    delay, trans = (max(run[("G", "rise", h)][m] for h in bench.HISTORIES) for m in (0, 1))
    return [("GATE_Q_cell_rise", i, j, delay), ("GATE_Q_rise_transition", i, j, trans)]


def setup_point(job):
    dut_, i, j = job
    b = _bench(dut_)
    slews = bench.CON_SLEWS
    with b.session(f"setup1_{i}{j}", char.constraint_stimulus(b, 1), b.numerics.search_options) as s:
        value = char.search(lambda x: char.constraint_trial(b, s, "setup", 1, x, slews[i], slews[j]), 0.0,
                            FIRST_WIDTH, b.numerics, f"fine setup {i} {j}")
    return [("D_setup_rise_constraint", i, j, value)]


def main():
    dut_ = spice.dut(get_cell(CELL), "pex")
    jobs = [(setup_point, (dut_, i, j)) for i in range(len(bench.CON_SLEWS)) for j in range(len(bench.CON_SLEWS))]
    jobs += [(timing_point, (dut_, i, j)) for i in range(len(bench.SLEWS)) for j in range(len(bench.LOADS))]
    with ProcessPoolExecutor(max_workers=cores()) as pool:
        rows = [r for f in [pool.submit(fn, job) for fn, job in jobs] for r in f.result()]
    text = "table\ti\tj\tvalue_ns\n" + "".join(f"{t}\t{i}\t{j}\t{v:.7g}\n" for t, i, j, v in sorted(rows))
    replace_file(OUT, text)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
