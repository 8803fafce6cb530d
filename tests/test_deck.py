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



# node sets under KLU
DIVIDER = """* divider in a cell
.subckt ref top out gnd
xr1 top d1 gnd rsil w=0.5u l=560u
xr2 d1  d2 gnd rsil w=0.5u
+ l=560u
xr3 d2  out gnd rsil w=0.5u l=560u
xr4 out tap gnd rsil w=0.5u l=560u
c1  tap gnd 1p
.ends ref
.subckt pair a b
xref a b 0 ref
xr5 a mid 0 rppd w=1u l=2u
xr6 mid b 0 rppd w=1u l=2u
.ends
v1 vcc 0 1.2
xp vcc y pair
xq vcc z pair
xa vcc m 0 rsil w=0.5u l=10u
xb m 0 0 rsil w=0.5u l=10u
vc clkc 0 2.475
vp clkp clkc pwl(0 0 1n 0.15)
rp clkp 0 1k
vhold xp.xref.tap 0 0.2
"""


def test_resistor_only_nodes_found_at_every_level():
    assert deck.resistor_only_nodes(DIVIDER) == {
        "m", "clkc", "xp.mid", "xq.mid", "xp.xref.d1", "xp.xref.d2", "xq.xref.d1", "xq.xref.d2"}


def test_node_with_another_element_or_a_port_is_kept():
    found = deck.resistor_only_nodes(DIVIDER)
    assert "xp.xref.tap" not in found
    assert "xp.xref.out" not in found
    assert "xp.xref.top" not in found
    assert "clkp" not in found


def test_klu_node_sets_drop_only_resistor_only_nodes():
    text = DIVIDER + ".nodeset v(m)=0.6 v(vcc)=1.2 v(xp.xref.d1)=0.9\n.nodeset v(xq.mid)=0.5\n.end\n"
    out = deck.klu_node_sets(text)
    assert ".nodeset v(vcc)=1.2\n" in out
    assert "v(m)=" not in out and "xp.xref.d1" not in out and "xq.mid" not in out
    assert out.count(".nodeset") == 1
    assert out.endswith(".end\n")


def test_garbled_subcircuits_fail():
    with pytest.raises(deck.DeckError, match="no .ends"):
        deck.resistor_only_nodes(".subckt open a\nr1 a 0 1k\n")
    with pytest.raises(deck.DeckError, match="outside"):
        deck.resistor_only_nodes("r1 a 0 1k\n.ends\n")
    with pytest.raises(deck.DeckError, match="without nodes"):
        deck.resistor_only_nodes("xlonely rsil\n")
