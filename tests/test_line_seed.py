# ---------------------------------------------------------------------------
# tests/test_line_seed.py  line bench node sets from its split operating points
# ---------------------------------------------------------------------------
from benches import line
from weir import kit


def test_driven_nets_are_the_sources_to_ground():
    lines = ["* supplies", "vcc vcc 0 {vcml}", "vse0 even_sel0 0 pwl(0 0 1n 1.2)",
             "rsp sp inp 50", "vbn_fixed vbn 0 1.05", "", "xpi ap an outp outn vcc vdd 0 vbn pi"]
    assert line.driven_nets(lines) == {"vcc", "even_sel0", "vbn"}


def test_walk_deck_holds_the_loads_enabled_and_the_given_start():
    corner = kit.corners()["typ"]
    netlist = ".subckt tx inp inn pulse en a vcc vdd gnd vbn\n.ends tx\n"
    deck, *_ = line.build_deck(corner, "hi", netlist, "* typ\n", ".nodeset v(outp)=2.2", speed=3)
    assert "xtx outp outn 0 vdd xtx_a vccl vdd 0 vbn tx" in deck
    assert "xtxrep outp outn 0 vdd xtxrep_a vccl vdd 0 vbn tx" in deck
    assert deck.index(".nodeset v(outp)=2.2") < deck.index(".tran")
