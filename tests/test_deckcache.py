# ---------------------------------------------------------------------------
# tests/test_deckcache.py  runs kept by deck content: keys, hits and misses
# ---------------------------------------------------------------------------
import pytest

from weir import deckcache, ngspice

CELLS = """.subckt half a b
r1 a b 1k
r2 b 0 1k
.ends
.subckt third a b
r1 a b 2k
r2 b 0 1k
.ends
"""

DECK = """divider
{cells}
v1 in 0 dc 3
x1 in mid {use}
.control
op
let mid = v(mid)
print mid
tran 1n 10n
wrdata wave.dat v(in) v(mid)
.endc
.end
"""


def deck(use="half", cells=CELLS):
    return DECK.format(cells=cells, use=use)


@pytest.fixture
def cache(tmp_path, monkeypatch):
    where = tmp_path / "cache"
    monkeypatch.setenv("WEIR_DECK_CACHE", str(where))
    return where


def test_an_unused_subcircuit_does_not_change_the_key(tmp_path):
    changed = CELLS.replace("r1 a b 2k", "r1 a b 5k")
    assert deckcache.key(deck(), "", tmp_path) == deckcache.key(deck(cells=changed), "", tmp_path)


def test_a_used_subcircuit_changes_the_key(tmp_path):
    changed = CELLS.replace("r1 a b 1k", "r1 a b 5k")
    assert deckcache.key(deck(), "", tmp_path) != deckcache.key(deck(cells=changed), "", tmp_path)


def test_a_nested_subcircuit_is_reached():
    nested = CELLS + ".subckt top a b\nxin a b third\n.ends\n"
    text = deckcache.used_text(deck("top", nested))
    assert ".subckt third" in text and ".subckt top" in text and ".subckt half" not in text


def test_the_spiceinit_and_the_deck_change_the_key(tmp_path):
    base = deckcache.key(deck(), "", tmp_path)
    assert deckcache.key(deck(), "osdi other.osdi", tmp_path) != base
    assert deckcache.key(deck().replace("dc 3", "dc 4"), "", tmp_path) != base


def test_an_included_project_file_is_hashed_by_content(tmp_path):
    model = tmp_path / "extra.sp"
    model.write_text("* one\n")
    text = deck().replace("v1 in 0 dc 3", ".include extra.sp\nv1 in 0 dc 3")
    first = deckcache.key(text, "", tmp_path)
    model.write_text("* two\n")
    assert deckcache.key(text, "", tmp_path) != first
    model.unlink()
    assert deckcache.key(text, "", tmp_path) is None


def test_a_controller_deck_is_never_kept(tmp_path):
    assert deckcache.key(deck() + "\na1 [a] [b] cosim\n.model cosim d_cosim\n", "", tmp_path) is None


def test_a_second_run_reads_the_first_ones_results(cache, tmp_path):
    first = ngspice.run(deck(), tmp_path / "one", "divider")
    assert not first.cached and first.values["mid"] == pytest.approx(1.5)
    second = ngspice.run(deck(cells=CELLS.replace("2k", "7k")), tmp_path / "two", "divider")
    assert second.cached and second.cpu_s == 0.0
    assert second.values["mid"] == pytest.approx(1.5)
    time_s, columns = second.wave("wave")
    assert columns[-1, 1] == pytest.approx(1.5) and time_s[-1] == pytest.approx(10e-9)
    third = ngspice.run(deck("third"), tmp_path / "three", "divider")
    assert not third.cached and third.values["mid"] == pytest.approx(1.0)


def test_a_failed_run_is_not_kept(cache, tmp_path):
    broken = deck().replace("r2 b 0 1k", "r2 b 0 nomodel_xyz w=1", 1)
    for folder in ("one", "two"):
        with pytest.raises(ngspice.SimulationError):
            ngspice.run(broken, tmp_path / folder, "broken")
    assert not any(cache.glob("*/run.log"))


def test_a_kept_entry_without_its_wave_is_not_used(cache, tmp_path):
    ngspice.run(deck(), tmp_path / "one", "divider")
    for wave in cache.glob("*/out/wave.dat"):
        wave.unlink()
    assert not ngspice.run(deck(), tmp_path / "two", "divider").cached


def test_off_keeps_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv("WEIR_DECK_CACHE", "off")
    ngspice.run(deck(), tmp_path / "one", "divider")
    assert not ngspice.run(deck(), tmp_path / "two", "divider").cached



def test_the_project_root_does_not_change_the_key(tmp_path, monkeypatch):
    def key_under(root):
        monkeypatch.setattr(deckcache.kit, "ROOT", root)
        text = deck().replace("v1 in 0 dc 3", f"* run from {root}\nv1 in 0 dc 3")
        return deckcache.key(text, f"setcs sourcepath = ( {root} )", tmp_path)

    assert key_under(tmp_path / "project") == key_under(tmp_path / "copy" / "project")
    monkeypatch.setattr(deckcache.kit, "ROOT", tmp_path / "project")
    other = deck().replace("v1 in 0 dc 3", f"* run from {tmp_path / 'elsewhere'}\nv1 in 0 dc 3")
    assert deckcache.key(other, "", tmp_path) != key_under(tmp_path / "project")
