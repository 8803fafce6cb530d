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


def test_statement_splits_long_lines_and_keeps_every_entry():
    entries = [f"v(n{k})={k}" for k in range(deck.ENTRIES_PER_LINE * 2 + 3)]
    lines = deck.statement(".nodeset", entries).splitlines()
    assert len(lines) == 3
    assert all(line.startswith(".nodeset ") for line in lines)
    assert [item for line in lines for item in line.split()[1:]] == entries


def test_statement_of_a_few_entries_is_one_line():
    assert deck.statement(".ic", ["v(a)=1", "v(b)=0"]) == ".ic v(a)=1 v(b)=0"


def test_statement_of_no_entries_is_empty():
    assert deck.statement(".ic", []) == ""


def test_node_sets_leave_out_driven_nets_instances_and_thermal_nodes():
    values = {"vcc": 2.5, "vccl": 2.4, "outp": 2.2335598260, "xtx.tail1": 0.4746,
              "xpi.xqa0.t": 0.01, "xbias.xr1.dt": 0.0, "xseedra.n1": 1.0}
    text = deck.node_sets(values, ["vcc", "xseedra."])
    assert text == (".nodeset v(vccl)=2.4 v(outp)=2.23355983 v(xtx.tail1)=0.4746 "
                    "v(xpi.xqa0.t)=0.01")


def test_node_sets_of_nothing_is_empty():
    assert deck.node_sets({"vcc": 2.5}, {"vcc"}) == ""

