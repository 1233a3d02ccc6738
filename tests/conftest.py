# ============================================================================
# conftest.py: shared fixtures of the Python tests
# ============================================================================

import pytest

from rawcurrent import run_store


@pytest.fixture(autouse=True)
def private_run_store(tmp_path_factory, monkeypatch):
    monkeypatch.setattr(run_store, "STORE", tmp_path_factory.mktemp("runs"))
