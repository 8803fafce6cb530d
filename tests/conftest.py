# ---------------------------------------------------------------------------
# tests/conftest.py  each test keeps its ngspice runs in a folder of its own
# ---------------------------------------------------------------------------
import pytest


@pytest.fixture(autouse=True)
def own_deck_cache(tmp_path, monkeypatch):
    """A test's runs neither read nor fill the project's build/deck_cache."""
    monkeypatch.setenv("WEIR_DECK_CACHE", str(tmp_path / "deck_cache"))
