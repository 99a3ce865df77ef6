"""Liberty files: a small reader (groups, simple and complex attributes, tables: enough for
the project's files and the kit's), the writer of the project's libraries, and the comparison
of two libraries used by the tests."""
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .kit import SuholdError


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


def compare(committed: Group, fresh: Group) -> list:
    """Differences beyond tolerance: times 1 % or 0.5 ps (the larger), capacitances 1 %,
    everything else 1 %. Returns a list of one-line messages (empty when they agree)."""
    a, b = figures(committed), figures(fresh)
    bad = [f"{k}: only in one file" for k in sorted(set(a) ^ set(b))]
    for k in sorted(set(a) & set(b)):
        kind, x = a[k]
        y = b[k][1]
        tol = max(0.01 * abs(y), 0.0005) if kind == "time" else 0.01 * abs(y)
        if abs(x - y) > tol:
            bad.append(f"{k}: committed {x:g}, fresh {y:g}")
    return bad


# ---- writing ------------------------------------------------------------------------------

def _list(xs):
    return '"' + ", ".join(f"{x:.6g}" for x in xs) + '"'


def table_text(kind, template, i1, i2, values, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f"{pad}  index_1 ({_list(i1)});"]
    if i2:
        lines.append(f"{pad}  index_2 ({_list(i2)});")
        rows = [_list(r) for r in np.asarray(values).reshape(len(i1), len(i2))]
    else:
        rows = [_list(values)]
    lines.append(f"{pad}  values ( \\")
    lines += [f"{pad}    {r}{', ' if i < len(rows) - 1 else ''}\\" for i, r in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return "\n".join(lines)


def _when(state, pins):
    return "&".join(("" if v else "!") + p for v, p in zip(state, pins))


def library_text(corner, cells) -> str:
    """The project's Liberty file at one corner, in the units, thresholds and structure of the
    kit's (sg13g2_dlhq_1 for the latch), from char.characterise() results."""
    from .char import CON_SLEWS, LOADS, SLEWS
    name = f"suhold_{corner.name}_{corner.vdd:.2f}V_{corner.temp:g}C".replace(".", "p", 1)
    L = [f"/* Suhold cells at {corner.name}: ngspice on the Magic-extracted netlists, "
         f"{corner.lib}, {corner.vdd:g} V, {corner.temp:g} C.",
         "   Written by python -m suhold char; do not edit. */",
         f"library ({name}) {{",
         '  comment : "Suhold standard cells for IHP SG13G2";',
         "  delay_model : table_lookup;",
         "  capacitive_load_unit (1,pf);",
         '  current_unit : "1uA";',
         '  leakage_power_unit : "1pW";',
         '  pulling_resistance_unit : "1kohm";',
         '  time_unit : "1ns";',
         '  voltage_unit : "1V";',
         "  default_cell_leakage_power : 0;",
         "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0.006;",
         "  default_input_pin_cap : 0.006;",
         f"  default_max_capacitance : {max(LOADS):g};",
         f"  default_max_transition : {max(SLEWS):g};",
         "  default_output_pin_cap : 0;",
         "  in_place_swap_mode : match_footprint;",
         "  input_threshold_pct_fall : 50;",
         "  input_threshold_pct_rise : 50;",
         "  nom_process : 1;",
         f"  nom_temperature : {corner.temp:g};",
         f"  nom_voltage : {corner.vdd:g};",
         "  output_threshold_pct_fall : 50;",
         "  output_threshold_pct_rise : 50;",
         "  slew_derate_from_library : 1;",
         "  slew_lower_threshold_pct_fall : 20;",
         "  slew_lower_threshold_pct_rise : 20;",
         "  slew_upper_threshold_pct_fall : 80;",
         "  slew_upper_threshold_pct_rise : 80;",
         f"  operating_conditions ({name}) {{",
         "    process : 1;",
         f"    temperature : {corner.temp:g};",
         f"    voltage : {corner.vdd:g};",
         "  }",
         f"  default_operating_conditions : {name};",
         f"  lu_table_template (delay_template_{len(SLEWS)}x{len(LOADS)}) {{",
         "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;",
         f"    index_1 ({_list(SLEWS)});",
         f"    index_2 ({_list(LOADS)});",
         "  }",
         f"  lu_table_template (constraint_template_{len(CON_SLEWS)}x{len(CON_SLEWS)}) {{",
         "    variable_1 : constrained_pin_transition;",
         "    variable_2 : related_pin_transition;",
         f"    index_1 ({_list(CON_SLEWS)});",
         f"    index_2 ({_list(CON_SLEWS)});",
         "  }"]
    dtemp = f"delay_template_{len(SLEWS)}x{len(LOADS)}"
    ctemp = f"constraint_template_{len(CON_SLEWS)}x{len(CON_SLEWS)}"
    for c in cells:
        m = c["meta"]
        d, g, q = m["data"], m["enable"], m["output"]
        leak = c["leakage"]
        L += [f"  cell ({c['name']}) {{",
              f"    area : {c['area']:.6g};",
              f'    cell_footprint : "{c["name"].rsplit("_", 1)[0]}";',
              f"    cell_leakage_power : {np.mean(list(leak.values())):.6g};"]
        for state, pw in leak.items():
            L += ["    leakage_power () {", f"      value : {pw:.6g};",
                  f'      when : "{_when(state, (d, g, q))}";', "    }"]
        L += [f"    pin ({q}) {{", '      direction : "output";', '      function : "IQ";',
              f"      min_capacitance : {min(LOADS):g};", f"      max_capacitance : {max(LOADS):g};"]
        for rel, arc, head in ((d, "D", ["timing_sense : positive_unate;", "timing_type : combinational;"]),
                               (g, "G", ["sdf_edges : start_edge;", "timing_sense : non_unate;",
                                         "timing_type : rising_edge;"])):
            L += ["      timing () {", f'        related_pin : "{rel}";'] + [f"        {h}" for h in head]
            for edge in ("rise", "fall"):
                delay, trans = c["arcs"][f"{arc}_{edge}"]
                L.append(table_text(f"cell_{edge}", dtemp, SLEWS, LOADS, delay, 8))
                L.append(table_text(f"{edge}_transition", dtemp, SLEWS, LOADS, trans, 8))
            L.append("      }")
        L.append("    }")
        for pin, extra in ((d, []), (g, ["clock : true;"])):
            rise, fall = c["caps"][(pin, 1)], c["caps"][(pin, 0)]
            L += [f"    pin ({pin}) {{"] + [f"      {e}" for e in extra] + [
                '      direction : "input";', f"      max_transition : {max(SLEWS):g};",
                f"      capacitance : {(rise + fall) / 2:.6g};",
                f"      rise_capacitance : {rise:.6g};", f"      fall_capacitance : {fall:.6g};"]
            if pin == d:
                for kind in ("hold", "setup"):
                    L += ["      timing () {", f'        related_pin : "{g}";', "        sdf_edges : both_edges;",
                          f"        timing_type : {kind}_falling;"]
                    L.append(table_text("rise_constraint", ctemp, CON_SLEWS, CON_SLEWS, c["constraints"][(kind, 1)], 8))
                    L.append(table_text("fall_constraint", ctemp, CON_SLEWS, CON_SLEWS, c["constraints"][(kind, 0)], 8))
                    L.append("      }")
            L.append("    }")
        L += ["    latch (IQ,IQN) {", f'      data_in : "{d}";', f'      enable : "{g}";', "    }", "  }"]
    L.append("}")
    return "\n".join(L) + "\n"
