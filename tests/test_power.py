"""OpenSTA's power against ngspice's (power_bench.py), for our latches and the kit's
sg13g2_dlhq_1 at every corner: report_power's internal and switching power for the
sequence's activity, times its span, within 5 % (limit.power-sum) of the dynamic energy VDD
delivers in ngspice over the same vectors. The gate's teeth: planted figures just past it,
above and below, fail naming their cell and corner, figures just within it pass; a Liberty
whose arcs also carry the input pins' own energy fails it."""
from concurrent.futures import ThreadPoolExecutor

import pytest

import power_bench
from helpers import extracted
from suhold import spice
from suhold.cells import all_cells, references
from suhold.kit import cores

NAMES = [c.name for c in all_cells()] + references()
CASES = [(n, c) for n in NAMES for c in spice.CORNERS]


def _measure(job):
    """ngspice's energy (pJ), or OpenSTA's (StaEnergy) from the cell's Liberty ('sta') or
    from a copy with the input pins' energy also in the arcs ('teeth')."""
    kind, name, corner, dut = job
    c, where = spice.corner(corner), spice.runs_dir("test_power", name, corner)
    if kind == "spice":
        return power_bench.spice_energy(dut, c, where / "ngspice")
    lib = power_bench.library_path(name, c)
    if kind == "teeth":
        copy = where / "teeth.lib"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(power_bench.with_pin_energy_in_arcs(lib.read_text(), name, dut.cell.meta))
        lib = copy
    return power_bench.sta_energy(lib, name, dut.cell.meta, where / f"sta_{kind}")


@pytest.fixture(scope="module")
def measured():
    """{(kind, cell, corner): figure}: one ngspice run per cell and corner, and two OpenSTA
    runs; threads, as each job only waits on its own ngspice or sta process."""
    duts = {n: extracted(n) for n in NAMES}
    jobs = [(kind, n, c, duts[n]) for kind in ("spice", "sta", "teeth") for n, c in CASES]
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        return {job[:3]: got for job, got in zip(jobs, pool.map(_measure, jobs))}


def _figures(sta, energy):
    return (f"OpenSTA {sta.dynamic:.5f} pJ (internal {sta.internal:.5f}, switching {sta.switching:.5f}; "
            f"leakage {sta.leakage:.2e}), ngspice {energy.dynamic:.5f} pJ (static {energy.static:.2e}), "
            f"ratio {sta.dynamic / energy.dynamic:.4f}")


@pytest.mark.parametrize("name, corner", CASES)
def test_sta_power_adds_up_to_the_simulated_energy(measured, name, corner):
    sta, energy = measured["sta", name, corner], measured["spice", name, corner]
    assert power_bench.agrees(sta.dynamic, energy.dynamic), _figures(sta, energy)


@pytest.mark.parametrize("factor, fails", [(1.1, True), (0.9, False)])
def test_planted_totals_past_the_gate_fail_naming_their_cell(measured, factor, fails):
    """Every cell and corner in turn, its OpenSTA total planted factor x the limit above and
    below its ngspice energy, every other total at its own ngspice energy."""
    energies = {key: measured[("spice",) + key].dynamic for key in CASES}
    for key in CASES:
        for sign in (1, -1):
            planted = {k: (e, e) for k, e in energies.items()}
            planted[key] = (energies[key] * (1 + sign * factor * power_bench.LIMIT), energies[key])
            assert power_bench.disagreeing(planted) == ([key] if fails else []), (key, sign)


@pytest.mark.parametrize("name, corner", [(n, c) for n, c in CASES if n != "su_dynlat_1"])
def test_arcs_that_also_carry_the_input_energy_fail(measured, name, corner):
    """Not shown on su_dynlat_1: its input pins' own energy is about 4 % of its total, under the
    gate, so counting it twice cannot fail it."""
    teeth, sta, energy = (measured[kind, name, corner] for kind in ("teeth", "sta", "spice"))
    assert teeth.internal > sta.internal
    assert not power_bench.agrees(teeth.dynamic, energy.dynamic), _figures(teeth, energy)


def test_the_sequence_holds_every_kind_of_event():
    """(pin, edge, transparent or holding, Q before, Q after): D followed while transparent,
    D ignored in hold at either Q, GATE closing at either Q, GATE opening onto a new value
    and onto the same one at either Q; and the sequence ends where it starts."""
    found, before = set(), (0, 1, 0)
    for (pin, new), now in zip(power_bench.SEQUENCE, power_bench.levels()):
        found.add((pin, "rise" if new else "fall", "open" if before[1] else "hold", before[2], now[2]))
        before = now
    wanted = {("D", "rise", "open", 0, 1), ("D", "fall", "open", 1, 0),
              ("D", "rise", "hold", 0, 0), ("D", "rise", "hold", 1, 1),
              ("D", "fall", "hold", 0, 0), ("D", "fall", "hold", 1, 1),
              ("G", "fall", "open", 0, 0), ("G", "fall", "open", 1, 1),
              ("G", "rise", "hold", 0, 1), ("G", "rise", "hold", 1, 0),
              ("G", "rise", "hold", 0, 0), ("G", "rise", "hold", 1, 1)}
    assert wanted <= found, wanted - found
    assert before == (0, 1, 0)
