# ==============================================================================
# conftest.py  shared paths of the budget tests
# ==============================================================================
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


@pytest.fixture
def cases():
    return os.path.join(ROOT, "tests", "cases")
