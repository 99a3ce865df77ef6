"""The rule table: each value equals the kit's deck; a malformed table stops the macro with one
error line and leaves what was built before."""
import json
import re
import subprocess

from suhold.kit import ROOT, kit_path

TABLE = ROOT / "macros" / "sg13g2_rules.tsv"


def table_rows():
    rows = []
    for line in TABLE.read_text().splitlines():
        if line.startswith("#") or not line.strip() or line.startswith("name\t"):
            continue
        rows.append(line.split("\t"))
    return rows


def test_every_kit_rule_equals_the_kit_deck():
    kit = json.loads(kit_path("libs.tech", "klayout", "tech", "drc", "rule_decks",
                              "sg13g2_tech_default.json").read_text())["drc_rules"]
    checked = 0
    for name, value, key, _note in table_rows():
        if key == "-":
            continue
        assert key in kit, f"{name}: the kit has no rule {key}"
        assert float(value) == float(kit[key]), f"{name} = {value}, kit {key} = {kit[key]}"
        checked += 1
    assert checked >= 20


def test_template_figures_match_the_kit_lef():
    values = {r[0]: float(r[1]) for r in table_rows()}
    cells = kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef").read_text()
    site = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", cells, re.S)
    assert (float(site.group(1)), float(site.group(2))) == (values["site_width"], values["cell_height"])
    inv = re.search(r"MACRO sg13g2_inv_1.*?END sg13g2_inv_1", cells, re.S).group(0)
    rail = values["rail_half_width"]
    assert f"RECT 0 -{rail:g} 1.44 {rail:g} ;" in inv


def _macro(tmp_path, rules, out):
    return subprocess.run(["klayout", "-b", "-r", str(ROOT / "macros" / "su_cell.rb"), "-rd", "cell=su_dynlat_1",
                           "-rd", f"out={out}", "-rd", f"rules={rules}"], capture_output=True, text=True)


def test_malformed_rule_table_fails_and_keeps_the_old_gds(tmp_path):
    out = tmp_path / "cell.gds"
    ok = _macro(tmp_path, TABLE, out)
    assert ok.returncode == 0, ok.stderr
    before = out.read_bytes()
    bad = tmp_path / "bad.tsv"
    bad.write_text(TABLE.read_text().replace("activ_width\t0.15", "activ_width\tabc"))
    proc = _macro(tmp_path, bad, out)
    assert proc.returncode != 0
    errors = [l for l in proc.stderr.splitlines() if l.strip()]
    assert len(errors) == 1 and "malformed rule line" in errors[0], proc.stderr
    assert out.read_bytes() == before
    assert not list(tmp_path.glob("*.tmp*"))


def test_unknown_cell_is_one_error_line(tmp_path):
    proc = subprocess.run(["klayout", "-b", "-r", str(ROOT / "macros" / "su_cell.rb"), "-rd", "cell=su_nosuch_1",
                           "-rd", f"out={tmp_path / 'x.gds'}"], capture_output=True, text=True)
    assert proc.returncode != 0
    assert [l for l in proc.stderr.splitlines() if l.strip()] == \
        [l for l in proc.stderr.splitlines() if "unknown cell 'su_nosuch_1'" in l]
