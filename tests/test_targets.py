"""Targets of the cells (cell.toml [targets]): their limits are the issue's figures, a figure
just past its limit is reported unmet and one just within is met, and the committed
reports/unmet.md is what the committed Liberty gives."""
import pytest

from suhold import char, targets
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


def test_committed_unmet_list_is_current():
    assert targets.UNMET.read_text() == targets.unmet_text(targets.library_targets(char.lib_path("typ")))
