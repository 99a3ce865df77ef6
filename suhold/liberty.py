"""Liberty files: a small reader (groups, simple and complex attributes, tables: enough for
the project's files and the kit's), the writer of the project's libraries, and the gates that
compare figures: a committed library against a fresh one (regeneration) and a table value
against an independent simulation (re-simulation)."""
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import bench
from .kit import ROOT, SuholdError, stdcell

LIB_DIR = ROOT / "views" / "lib"


def lib_path(corner_name, lib_dir=LIB_DIR) -> Path:
    return Path(lib_dir) / f"suhold_{corner_name}.lib"


def library_name(prefix, corner) -> str:
    """The kit's naming: sg13g2_stdcell_typ_1p20V_25C, ..._fast_1p32V_m40C."""
    return f"{prefix}_{corner.name}_{corner.vdd:.2f}V_{corner.temp:g}C".replace(".", "p", 1).replace("-", "m")


def kit_lib_path(corner) -> Path:
    """The kit's sg13g2_stdcell Liberty file of a corner (spice.Corner)."""
    return stdcell("lib", f"{library_name('sg13g2_stdcell', corner)}.lib")


@dataclass
class Group:
    kind: str                                   # e.g. "cell", "timing", "cell_rise"
    args: list                                  # e.g. ["su_dynlat_1"]
    attrs: list = field(default_factory=list)   # (name, str) simple, (name, [str, ...]) complex
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.args[0] if self.args else ""

    def get(self, key, default=None):
        for k, v in self.attrs:
            if k == key:
                return v
        return default

    def all(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def one(self, kind, name=None):
        found = [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]
        if len(found) != 1:
            raise SuholdError(f"liberty: {len(found)} groups {kind}({name or ''}) in {self.kind}({self.name})")
        return found[0]

    def table(self):
        """(index_1, index_2, values) of a table group; a 1-D table gets index_2 = []."""
        def floats(key):
            v = self.get(key)
            return [float(x) for x in ",".join(v).split(",")] if v else []
        i1, i2 = floats("index_1"), floats("index_2")
        vals = np.array([[float(x) for x in row.split(",")] for row in self.get("values")])
        return i1, i2, vals.reshape(len(i1), len(i2)) if i2 else vals.reshape(-1)


_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|*\[\]\'$]+|[(){}:;,]')


def parse(text: str) -> Group:
    """Parses Liberty text; returns the top group (normally library)."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"\\\s*\n", " ", text)
    toks = _TOKEN.findall(text)
    pos = 0

    def unq(t):
        return t[1:-1] if t.startswith('"') else t

    def statement():
        nonlocal pos
        name = toks[pos]
        pos += 1
        if toks[pos] == ":":
            val = []
            pos += 1
            while toks[pos] != ";" and toks[pos] != "}":
                val.append(unq(toks[pos]))
                pos += 1
            if toks[pos] == ";":
                pos += 1
            return "attr", (name, " ".join(val))
        if toks[pos] != "(":
            raise SuholdError(f"liberty: '(' or ':' expected after '{name}', got '{toks[pos]}'")
        pos += 1
        args = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                args.append(unq(toks[pos]))
            pos += 1
        pos += 1
        if pos < len(toks) and toks[pos] == "{":
            pos += 1
            g = Group(name, args)
            while toks[pos] != "}":
                what, item = statement()
                (g.attrs.append(item) if what == "attr" else g.groups.append(item))
            pos += 1
            return "group", g
        if pos < len(toks) and toks[pos] == ";":
            pos += 1
        return "attr", (name, args)

    try:
        what, top = statement()
    except IndexError:
        raise SuholdError("liberty: unexpected end of file") from None
    if what != "group":
        raise SuholdError("liberty: the file does not start with a group")
    return top


def read(path: Path) -> Group:
    return parse(Path(path).read_text())


def timing_group(cell: Group, pin, related, timing_type=None) -> Group:
    """The one timing group of a pin from a related pin (and of a timing type)."""
    found = [t for t in cell.one("pin", pin).all("timing") if t.get("related_pin") == related
             and (timing_type is None or t.get("timing_type") == timing_type)]
    if len(found) != 1:
        raise SuholdError(f"{cell.name}: {len(found)} timing groups of pin {pin} from {related} "
                          f"({timing_type or 'any type'})")
    return found[0]


def power_group(cell: Group, pin, related) -> Group:
    """The one internal_power group of an output pin for a related pin."""
    found = [g for g in cell.one("pin", pin).all("internal_power") if g.get("related_pin") == related]
    if len(found) != 1:
        raise SuholdError(f"{cell.name}: {len(found)} internal_power groups of pin {pin} for {related}")
    return found[0]


def pin_energy(passive: dict, pin, edge):
    """An input pin's own energy of an edge, as the pin lists it for the states in which the edge
    switches the output (and the arc leaves it out): the largest of the edge's energies
    ({(pin, edge, state): pJ or [pJ per slew]}) over the states in which it leaves the output
    alone (the kit's rule)."""
    return np.max([e for (p, ed, _), e in passive.items() if p == pin and ed == edge], axis=0)


def output_pin(cell: Group) -> str:
    return [p for p in cell.all("pin") if p.get("direction") == "output"][0].name


def value_at(table_group: Group, x1, x2=None) -> float:
    """A table's value at (x1, x2), or at x1 of a 1-D table, interpolated between its index
    points (exact at them)."""
    tab = table_group.table()
    return float(interpolate(tab, x1, x2) if tab[1] else interpolate_1d((tab[0], tab[2]), x1))


def interpolate_1d(tab, x):
    """Linear interpolation (and extrapolation at the edges) of a 1-D table (index, values)."""
    i1, v = tab[0], tab[-1]
    j = int(np.clip(np.searchsorted(i1, x) - 1, 0, len(i1) - 2))
    f = (x - i1[j]) / (i1[j + 1] - i1[j])
    return (1 - f) * v[j] + f * v[j + 1]


def interpolate(tab, x1, x2):
    """Bilinear interpolation (linear extrapolation at the edges) of a 2-D table."""
    i1, i2, v = tab

    def bracket(idx, x):
        j = int(np.clip(np.searchsorted(idx, x) - 1, 0, len(idx) - 2))
        return j, (x - idx[j]) / (idx[j + 1] - idx[j])
    a, fa = bracket(i1, x1)
    b, fb = bracket(i2, x2)
    return ((1 - fa) * (1 - fb) * v[a, b] + fa * (1 - fb) * v[a + 1, b]
            + (1 - fa) * fb * v[a, b + 1] + fa * fb * v[a + 1, b + 1])


def point_values(lib, name, meta):
    """One cell's figures in a Liberty file at the datasheet point, in the file's units (ns,
    pJ, pF, pW, um2), interpolated in the tables where it is not an index point: G_/D_rise,
    _fall (delays from GATE and D), energy_rise/_fall (from GATE), setup_/hold_rise/_fall,
    pulse (GATE high), cap_<pin>, area, leakage."""
    c = lib.one("cell", name)
    d, g, q = meta["data"], meta["enable"], output_pin(c)
    s, load = bench.POINT_SLEW, bench.POINT_LOAD
    f = {"area": float(c.get("area")), "leakage": float(c.get("cell_leakage_power"))}
    for rel, arc in ((g, "G"), (d, "D")):
        for edge in ("rise", "fall"):
            f[f"{arc}_{edge}"] = value_at(timing_group(c, q, rel).one(f"cell_{edge}"), s, load)
    for edge in ("rise", "fall"):
        f[f"energy_{edge}"] = value_at(power_group(c, q, g).one(f"{edge}_power"), s, load)
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            t = timing_group(c, d, g, f"{kind}_falling")
            f[f"{kind}_{edge}"] = value_at(t.one(f"{edge}_constraint"), s, s)
    f["pulse"] = value_at(timing_group(c, g, g, "min_pulse_width").one("rise_constraint"), s)
    for pin in (d, g):
        f[f"cap_{pin}"] = float(c.one("pin", pin).get("capacitance"))
    return f


def point_figures(lib, name, meta):
    """point_values() in datasheet units: ps, fJ and fF."""
    return {k: v if k in ("area", "leakage") else 1e3 * v for k, v in point_values(lib, name, meta).items()}


# ---- comparison ---------------------------------------------------------------------------

def figures(lib: Group) -> dict:
    """Every number of every cell, keyed by its path: {path: (kind, value)}, kind 'time' for
    delays, transitions and constraints (ns), 'cap' (pF), 'other'."""
    out = {}

    def walk(g, path):
        for k, v in g.attrs:
            if k in ("index_1", "index_2", "values"):
                continue
            try:
                val = float(v)
            except (TypeError, ValueError):
                continue
            kind = "cap" if "capacitance" in k else "other"
            out[f"{path}/{k}"] = (kind, val)
        if g.get("values") is not None:
            vals = g.table()[2].reshape(-1)
            kind = "power" if "power" in g.kind else "time"
            for i, x in enumerate(vals):
                out[f"{path}[{i}]"] = (kind, float(x))
        seen = {}
        for sub in g.groups:
            tag = f"{sub.kind}({','.join(sub.args)})"
            for k in ("related_pin", "timing_type", "when"):
                if sub.get(k) is not None:
                    tag += f"[{k}={sub.get(k)}]"
            seen[tag] = seen.get(tag, 0) + 1
            walk(sub, f"{path}/{tag}#{seen[tag]}")
    for cell in lib.all("cell"):
        walk(cell, cell.name)
    return out


def allowance(y, kind, rel, time_floor, energy_floor) -> float:
    """How far a figure may lie from y: rel of y, or the floor of its kind ('time' ns, 'power'
    pJ), whichever is larger; other kinds are relative only."""
    return max(rel * abs(y), {"time": time_floor, "power": energy_floor}.get(kind, 0.0))


def within(x, y, kind, rel, time_floor, energy_floor) -> bool:
    """x agrees with y within allowance()."""
    return abs(x - y) <= allowance(y, kind, rel, time_floor, energy_floor)


def regenerated(x, y, kind) -> bool:
    """The regeneration gate: a committed figure x against a fresh one y."""
    return within(x, y, kind, bench.REGEN_REL, bench.REGEN_TIME, bench.REGEN_ENERGY)


def resimulated(table, measured, kind) -> bool:
    """The re-simulation gate: a Liberty figure against an independent bench's."""
    return within(table, measured, kind, bench.RESIM_REL, bench.RESIM_TIME, bench.RESIM_ENERGY)


def not_optimistic(table, measured, kind) -> bool:
    """The write-history gate: a Liberty figure not below one history's by more than its
    relative limit or floor ('time' ns, 'power' pJ), whichever is larger."""
    return table >= measured - allowance(measured, kind, bench.HISTORY_REL, bench.HISTORY_TIME, bench.HISTORY_ENERGY)


def compare(committed: Group, fresh: Group) -> list:
    """Figures that fail the regeneration gate (times 1 % or 0.5 ps, energies 1 % or 0.05 fJ,
    everything else 1 %). Returns one-line messages (empty when the libraries agree)."""
    a, b = figures(committed), figures(fresh)
    bad = [f"{k}: only in one file" for k in sorted(set(a) ^ set(b))]
    for k in sorted(set(a) & set(b)):
        kind, x = a[k]
        y = b[k][1]
        if not regenerated(x, y, kind):
            bad.append(f"{k}: committed {x:g}, fresh {y:g}")
    return bad


def compare_corners(committed: dict, fresh: dict) -> list:
    """compare() at every corner ({corner: library}), each message led by its corner."""
    return [f"{corner}: {msg}" for corner in committed for msg in compare(committed[corner], fresh[corner])]


# ---- writing ------------------------------------------------------------------------------
# A group is (head, [items]); an item is an attribute line or a group. Rendered at the end.

def _list(xs):
    return '"' + ", ".join(f"{x:.6g}" for x in xs) + '"'


def table(kind, template, i1, i2, values):
    """A table group: 2-D over (i1, i2), or 1-D over i1 when i2 is empty."""
    rows = [_list(r) for r in np.asarray(values).reshape(len(i1), len(i2))] if i2 else [_list(values)]
    items = [f"index_1 ({_list(i1)});"] + ([f"index_2 ({_list(i2)});"] if i2 else []) + ["values ( \\"]
    items += [f"  {r}{', ' if k < len(rows) - 1 else ' '}\\" for k, r in enumerate(rows)] + [");"]
    return (f"{kind} ({template})", items)


def render(group, indent=0) -> list:
    head, items = group
    pad = " " * indent
    out = [f"{pad}{head} {{"]
    for it in items:
        out += render(it, indent + 2) if isinstance(it, tuple) else [f"{pad}  {it}"]
    return out + [f"{pad}}}"]


def _when(pins, state):
    return "&".join(("" if v else "!") + p for p, v in zip(pins, state))


def _other_states(other, q, listed) -> str:
    """A `when` for the (other input, Q) levels not in listed: an input level whose both Q
    levels are missing is that level alone."""
    terms = []
    for level in (1, 0):
        missing = [qv for qv in (1, 0) if (level, qv) not in listed]
        if len(missing) == 2:
            terms.append(("" if level else "!") + other)
        terms += [_when((other, q), (level, qv)) for qv in missing if len(missing) == 1]
    return "|".join(terms)


DELAY = f"delay_template_{len(bench.SLEWS)}x{len(bench.LOADS)}"
CONSTRAINT = f"constraint_template_{len(bench.CON_SLEWS)}x{len(bench.CON_SLEWS)}"
PULSE = f"mpw_constraint_template_{len(bench.CON_SLEWS)}"
POWER = f"power_template_{len(bench.SLEWS)}x{len(bench.LOADS)}"
PASSIVE = f"passive_power_template_{len(bench.SLEWS)}"


def library_text(corner, cells) -> str:
    """The project's Liberty file at one corner, in the units, thresholds and structure of the
    kit's (sg13g2_dlhq_1 for the latch), from char.characterise() results."""
    name = library_name("suhold", corner)
    S, L, C = bench.SLEWS, bench.LOADS, bench.CON_SLEWS
    items = ['comment : "Suhold standard cells for IHP SG13G2";',
             "delay_model : table_lookup;",
             "capacitive_load_unit (1,pf);",
             'current_unit : "1uA";',
             'leakage_power_unit : "1pW";',
             'pulling_resistance_unit : "1kohm";',
             'time_unit : "1ns";',
             'voltage_unit : "1V";',
             "default_cell_leakage_power : 0;",
             "default_fanout_load : 1;",
             "default_inout_pin_cap : 0.006;",
             "default_input_pin_cap : 0.006;",
             f"default_max_capacitance : {bench.MAX_CAPACITANCE:g};",
             f"default_max_transition : {bench.MAX_TRANSITION:g};",
             "default_output_pin_cap : 0;",
             "in_place_swap_mode : match_footprint;",
             "input_threshold_pct_fall : 50;",
             "input_threshold_pct_rise : 50;",
             "nom_process : 1;",
             f"nom_temperature : {corner.temp:g};",
             f"nom_voltage : {corner.vdd:g};",
             "output_threshold_pct_fall : 50;",
             "output_threshold_pct_rise : 50;",
             "slew_derate_from_library : 1;",
             f"slew_lower_threshold_pct_fall : {bench.OUT_LO * 100:g};",
             f"slew_lower_threshold_pct_rise : {bench.OUT_LO * 100:g};",
             f"slew_upper_threshold_pct_fall : {bench.OUT_HI * 100:g};",
             f"slew_upper_threshold_pct_rise : {bench.OUT_HI * 100:g};",
             (f"operating_conditions ({name})", ["process : 1;", f"temperature : {corner.temp:g};",
                                                 f"voltage : {corner.vdd:g};"]),
             f"default_operating_conditions : {name};",
             (f"lu_table_template ({DELAY})", ["variable_1 : input_net_transition;",
                                              "variable_2 : total_output_net_capacitance;",
                                              f"index_1 ({_list(S)});", f"index_2 ({_list(L)});"]),
             (f"lu_table_template ({CONSTRAINT})", ["variable_1 : constrained_pin_transition;",
                                                   "variable_2 : related_pin_transition;",
                                                   f"index_1 ({_list(C)});", f"index_2 ({_list(C)});"]),
             (f"lu_table_template ({PULSE})", ["variable_1 : constrained_pin_transition;", f"index_1 ({_list(C)});"]),
             (f"power_lut_template ({POWER})", ["variable_1 : input_transition_time;",
                                               "variable_2 : total_output_net_capacitance;",
                                               f"index_1 ({_list(S)});", f"index_2 ({_list(L)});"]),
             (f"power_lut_template ({PASSIVE})", ["variable_1 : input_transition_time;", f"index_1 ({_list(S)});"])]
    items += [_cell(c) for c in cells]
    head = [f"/* Suhold cells at {corner.name}: ngspice on the Magic-extracted netlists, "
            f"{corner.lib}, {corner.vdd:g} V, {corner.temp:g} C.",
            "   Written by python -m suhold char; do not edit. */"]
    return "\n".join(head + render((f"library ({name})", items))) + "\n"


def _cell(c):
    """A latch cell's group: dont_use where its row or cell.toml says; leakage per state; Q's
    arcs (delay, transition, and energy less the input pin's own); D's constraints against the
    enable; the enable's minimum pulse width; each input's capacitance, the energy of its edges
    that leave Q alone per state, and in the other states its own share of the edges that switch Q."""
    m = c["meta"]
    d, g, q = m["data"], m["enable"], m["output"]
    names = {"D": d, "G": g}
    S, L, C = bench.SLEWS, bench.LOADS, bench.CON_SLEWS
    items = [f"area : {c['area']:.6g};", f'cell_footprint : "{c["name"].rsplit("_", 1)[0]}";']
    reason = m.get("dont_use") or ("a test-only cell" if m.get("use") == "test-only" else None)
    if reason:
        items += [f"/* dont_use: {reason}. Synthesis and placement leave it alone; a designer who wants it "
                  "instantiates it by name, or takes it back with OpenROAD's unset_dont_use. */", "dont_use : true;"]
    hold = f"{c['leakage_hold'] * 1e6:.3g} us"
    items.append(f"/* Leakage with {g} low: the worst over a hold of up to {hold}, by transient from the written "
                 f"state{' (the retention time at this corner)' if c['leakage_hold'] < bench.LEAK_HOLD else ''}."
                 + (f" {' '.join(c['retention'].split())}" if c.get("retention") else "") + " */")
    items.append(f"cell_leakage_power : {np.mean(list(c['leakage'].values())):.6g};")
    items += [("leakage_power ()", [f"value : {pw:.6g};", f'when : "{_when((d, g, q), state)}";'])
              for state, pw in c["leakage"].items()]
    out = ['direction : "output";', 'function : "IQ";', f"min_capacitance : {L[0]:g};",
           f"max_capacitance : {bench.MAX_CAPACITANCE:g};"]
    for rel, head in (("D", ["timing_sense : positive_unate;", "timing_type : combinational;"]),
                      ("G", ["sdf_edges : start_edge;", "timing_sense : non_unate;", "timing_type : rising_edge;"])):
        body = [f'related_pin : "{names[rel]}";'] + head
        for edge in ("rise", "fall"):
            delay, trans, _ = c["arcs"][(rel, edge)]
            body += [table(f"cell_{edge}", DELAY, S, L, delay), table(f"{edge}_transition", DELAY, S, L, trans)]
        out.append(("timing ()", body))
    for rel in ("D", "G"):
        out.append(("internal_power ()", [f'related_pin : "{names[rel]}";'] + [
            table(f"{edge}_power", POWER, S, L, c["arcs"][(rel, edge)][2]) for edge in ("rise", "fall")]))
    items.append((f"pin ({q})", out))
    for p, other in (("D", "G"), ("G", "D")):
        rise, fall = c["caps"][(names[p], 1)], c["caps"][(names[p], 0)]
        body = (["clock : true;"] if p == "G" else []) + [
            'direction : "input";', f"max_transition : {bench.MAX_TRANSITION:g};",
            f"capacitance : {(rise + fall) / 2:.6g};", f"rise_capacitance : {rise:.6g};",
            f"fall_capacitance : {fall:.6g};"]
        if p == "D":
            body += [("timing ()", [f'related_pin : "{g}";', "sdf_edges : both_edges;", f"timing_type : {kind}_falling;",
                                    table("rise_constraint", CONSTRAINT, C, C, c["constraints"][(kind, 1)]),
                                    table("fall_constraint", CONSTRAINT, C, C, c["constraints"][(kind, 0)])])
                     for kind in ("hold", "setup")]
        else:
            body.append(("timing ()", [f'related_pin : "{g}";', "timing_type : min_pulse_width;",
                                       table("rise_constraint", PULSE, C, [], c["pulse"])]))
        # one group per level of the other input and Q, each with both edges of this pin
        by_state = {}
        for (pin, edge, (dv, gv, qv)), energy in c["passive"].items():
            if pin == p:
                by_state.setdefault(((gv if p == "D" else dv), qv), {})[edge] = energy
        for (other_level, q_level), edges in sorted(by_state.items(), reverse=True):
            body.append(("internal_power ()", [f'when : "{_when((names[other], q), (other_level, q_level))}";'] + [
                table(f"{edge}_power", PASSIVE, S, [], edges[edge]) for edge in ("rise", "fall")]))
        # every other state (an edge that switches Q): the pin's own share, which the arc leaves
        # out. A `when` that covers just those states, not an unconditional group: OpenSTA adds an
        # unconditional group for every edge on top of the conditional ones (each weighted by the
        # time its state holds), so only groups covering each state once add up
        body.append(("internal_power ()", [f'when : "{_other_states(names[other], q, set(by_state))}";'] + [
            table(f"{edge}_power", PASSIVE, S, [], pin_energy(c["passive"], p, edge)) for edge in ("rise", "fall")]))
        items.append((f"pin ({names[p]})", body))
    items.append(("latch (IQ,IQN)", [f'data_in : "{d}";', f'enable : "{g}";']))
    return (f"cell ({c['name']})", items)
