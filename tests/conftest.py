# ----------------------------------------------------------------------------
# conftest.py  Shared runs on the kit models
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

import realmodels
from judro.core import runner

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def inv_4_tt(tmp_path_factory):
    """inv_4 ring at tt, 1.80 V, 25 C with a cache of its own, run once."""
    folder = tmp_path_factory.mktemp("inv_4_tt")
    found = runner.isolated(realmodels.inv_4_ring, str(ROOT), str(folder), 1.8, 25.0)
    found["folder"] = folder
    return found
