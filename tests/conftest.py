# ---------------------------------------------------------------------------
# conftest.py   Generated test cases, written again when missing
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402


@pytest.fixture(scope="session")
def cases():
    # Raw files are not tracked by the repository, so a fresh clone has none.
    if not all((CASES / name).exists() for name in make_cases.CASE_FILES):
        make_cases.write_cases(CASES)
    return CASES
