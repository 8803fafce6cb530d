# ---------------------------------------------------------------------------
# tests/test_deck.py  deck filling
# ---------------------------------------------------------------------------
import pytest

from weir import deck

TEXT = "title\nv1 a 0 @VOLTS@\nr1 a 0 @OHMS@ $ load\n.end\n"


def test_fields_replaced():
    filled = deck.fill(TEXT, VOLTS=1.2, OHMS="50")
    assert "v1 a 0 1.2\n" in filled
    assert "r1 a 0 50 $ load" in filled


def test_missing_field_fails():
    with pytest.raises(deck.DeckError, match="missing"):
        deck.fill(TEXT, VOLTS=1.2)


def test_unused_value_fails():
    with pytest.raises(deck.DeckError, match="unused"):
        deck.fill(TEXT, VOLTS=1.2, OHMS=50, AMPS=1)


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        deck.fill("no_such_deck.sp")
