# ---------------------------------------------------------------------------
# conftest.py   Generated test cases, written on every session
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402


@pytest.fixture(scope="session")
def cases():
    # Write the cases on every session, since raw files are not tracked and
    # one left from an older generator would hold another run.
    make_cases.write_cases(CASES)
    return CASES
