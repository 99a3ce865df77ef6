import json
from pathlib import Path

import pytest

from suhold.kit import NoKit, ROOT, kit_root, replace_file
from suhold.unmet import OUTCOMES

_OUTCOMES = {}


@pytest.fixture(autouse=True, scope="session")
def kit():
    """Every test needs the ihp-sg13g2 kit: without it the test fails with 'nokit'."""
    try:
        return kit_root()
    except NoKit as e:
        pytest.fail(str(e), pytrace=False)


def pytest_runtest_logreport(report):
    """Each test's outcome under its id from the project root (tests/<file>.py::<test>[...]):
    failed if any phase failed, skipped if skipped, else passed."""
    file, _, rest = report.nodeid.partition("::")
    node = f"{(Path(report.fspath).resolve()).relative_to(ROOT).as_posix()}::{rest}" if rest else file
    if report.failed:
        _OUTCOMES[node] = "failed"
    elif report.skipped:
        _OUTCOMES.setdefault(node, "skipped")
    elif report.when == "call":
        _OUTCOMES.setdefault(node, "passed")


def pytest_sessionfinish(session):
    """The outcomes of a run over the whole suite, for `python -m suhold unmet --outcomes`
    (a row of the specification whose test did not pass is not built)."""
    worker = hasattr(session.config, "workerinput")      # a pytest-xdist worker: the controller writes them
    if _OUTCOMES and not session.config.option.collectonly and not worker:
        replace_file(OUTCOMES, json.dumps(dict(sorted(_OUTCOMES.items())), indent=1) + "\n")
