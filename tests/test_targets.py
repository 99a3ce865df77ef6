"""Targets of the cells (cell.toml [targets]): their limits are the issue's figures, a figure
just past its limit is reported unmet and one just within is met, and the committed
reports/unmet.md is what the committed Liberty and critical-charge tables give."""
import math

import pytest

from suhold import targets
from suhold.cells import get_cell

KEYS = ["ckq_rise", "ckq_fall", "area"]
CELL = "su_sehlat_1"


def _limits():
    return [tg.limit for tg in targets.evaluate(get_cell(CELL), dict.fromkeys(KEYS, 0.0))]


def test_limits_are_the_issue_figures():
    """1.3 x sg13g2_dlhq_1's extracted CK-Q 254/265 ps (KIT-NOTES); 1.6 x its 30.84 um2."""
    assert _limits() == pytest.approx([1.3 * 254, 1.3 * 265, 1.6 * 30.8448], abs=1e-9)


@pytest.mark.parametrize("key", KEYS)
@pytest.mark.parametrize("delta, met", [(0.01, False), (-0.01, True)])
def test_a_figure_just_past_its_limit_is_unmet(key, delta, met):
    figures = dict(zip(KEYS, _limits()))
    figures[key] += delta
    got = [tg.met for tg in targets.evaluate(get_cell(CELL), figures)]
    assert got == [met if k == key else True for k in KEYS]
    text = targets.unmet_text(targets.evaluate(get_cell(CELL), figures))
    assert (text.count("\n| su_") == 0) == met


def _qcrit_rows(upset_fc):
    """A qcrit table whose worst 5/50 ps row has this upset figure (and a worse 10/200 row,
    which the target does not read)."""
    row = dict(node="GN", diffusion="pn", direction="down", held="1", glitch_fC=">2000")
    return [dict(row, tr_ps="5", tf_ps="50", upset_fC=upset_fc), dict(row, node="DH", tr_ps="5", tf_ps="50",
            upset_fC=">2000"), dict(row, tr_ps="10", tf_ps="200", upset_fC="1")]


@pytest.mark.parametrize("upset, met", [(">2000", True), ("2000.01", True), ("1999.99", False)])
def test_hold_upset_charge_just_past_its_floor(upset, met):
    found = targets.strike_targets(get_cell(CELL), {"typ": _qcrit_rows(upset), "slow": _qcrit_rows(">2000")})
    assert [tg.met for tg in found] == [met, True]
    assert found[0].limit == 2000 and found[0].at_least
    if not met:
        assert "GN struck down, held 1" in found[0].row()


def test_hold_upset_not_yet_measured_is_unmet():
    found = targets.strike_targets(get_cell(CELL), {"typ": None, "slow": _qcrit_rows(">2000")})
    assert [tg.met for tg in found] == [False, True] and math.isnan(found[0].measured)
    assert "not yet measured" in found[0].row()


def test_committed_unmet_list_is_current():
    assert targets.UNMET.read_text() == targets.unmet_text(targets.all_targets())


def test_committed_datasheet_is_current():
    """reports/datasheet.md is what the committed views and reports give now."""
    from suhold import datasheet
    assert datasheet.DATASHEET.read_text() == datasheet.datasheet_text()
