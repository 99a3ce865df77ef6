import pytest

from suhold.kit import NoKit, kit_root


@pytest.fixture(autouse=True, scope="session")
def kit():
    """Every test needs the ihp-sg13g2 kit: without it the test fails with 'nokit'."""
    try:
        return kit_root()
    except NoKit as e:
        pytest.fail(str(e), pytrace=False)
