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
        text = deck().replace("v1 in 0 dc 3", f"v1 in 0 dc 3 $ run from {root}")
        return deckcache.key(text, f"setcs sourcepath = ( {root} )", tmp_path)

    assert key_under(tmp_path / "project") == key_under(tmp_path / "copy" / "project")
    monkeypatch.setattr(deckcache.kit, "ROOT", tmp_path / "project")
    other = deck().replace("v1 in 0 dc 3", f"v1 in 0 dc 3 $ run from {tmp_path / 'elsewhere'}")
    spiceinit = f"setcs sourcepath = ( {tmp_path / 'project'} )"
    assert deckcache.key(other, spiceinit, tmp_path) != key_under(tmp_path / "project")


HEADER = """* fast chan_ps={chan}
.option seed=1
.temp -40
.param vdd=1.26
.param vcml=2.625
.param chan_ps={chan}
"""


def test_an_unread_parameter_and_comments_do_not_change_the_key(tmp_path):
    body = deck().replace("v1 in 0 dc 3", "v1 in 0 dc {vdd}")
    keys = {deckcache.key(HEADER.format(chan=chan) + body, "", tmp_path) for chan in (100.0, 300.0)}
    plain = HEADER.replace("* fast chan_ps={chan}", "* fast").replace(".param chan_ps={chan}\n", "")
    keys.add(deckcache.key(plain + "\n\n" + body, "", tmp_path))
    assert len(keys) == 1


def test_a_read_parameter_changes_the_key(tmp_path):
    body = deck().replace("v1 in 0 dc 3", "v1 in 0 dc {chan_ps / 100}")
    assert (deckcache.key(HEADER.format(chan=100.0) + body, "", tmp_path)
            != deckcache.key(HEADER.format(chan=300.0) + body, "", tmp_path))
    # read through another parameter that a line reads
    through = ".param level={chan_ps / 100}\n" + deck().replace("v1 in 0 dc 3", "v1 in 0 dc {level}")
    assert (deckcache.key(HEADER.format(chan=100.0) + through, "", tmp_path)
            != deckcache.key(HEADER.format(chan=300.0) + through, "", tmp_path))
    # a value change of a read parameter changes it; vcml, read by nothing, does not
    body = deck().replace("v1 in 0 dc 3", "v1 in 0 dc {vdd}")
    assert (deckcache.key(HEADER.format(chan=1) + body, "", tmp_path)
            == deckcache.key(HEADER.format(chan=1).replace("vcml=2.625", "vcml=2.5") + body, "", tmp_path))
    assert (deckcache.key(HEADER.format(chan=1) + body, "", tmp_path)
            != deckcache.key(HEADER.format(chan=1).replace("vdd=1.26", "vdd=1.2") + body, "", tmp_path))


def test_a_live_claim_holds_and_a_dead_one_is_taken_over(cache):
    entry = "f" * 64
    assert deckcache.claim(entry)
    # this process holds it: another claim waits
    assert not deckcache.claim(entry)
    deckcache.release(entry)
    assert deckcache.claim(entry)
    deckcache.release(entry)
    # a claim left by a process that has ended
    cache.mkdir(parents=True, exist_ok=True)
    (cache / f".running-{entry}").write_text("999999999 12345")
    assert deckcache.claim(entry)
    deckcache.release(entry)
    assert not (cache / f".running-{entry}").exists()


def test_release_leaves_another_process_claim(cache):
    entry = "e" * 64
    cache.mkdir(parents=True, exist_ok=True)
    (cache / f".running-{entry}").write_text("1 0")
    deckcache.release(entry)
    assert (cache / f".running-{entry}").exists()


def test_a_waiting_run_takes_the_holder_result(cache, tmp_path):
    import threading
    text = deck()
    entry = deckcache.key(text, "", tmp_path)
    assert deckcache.claim(entry)
    holder = tmp_path / "holder"
    holder.mkdir()

    def finish():
        (holder / "wave.dat").write_text("0 1 2\n")
        deckcache.keep(entry, text, holder, "mid = 1.5\n")
        deckcache.release(entry)

    timer = threading.Timer(0.3, finish)
    timer.start()
    waiter = tmp_path / "waiter"
    waiter.mkdir()
    kept = deckcache.wait_or_claim(entry, text, waiter, poll_s=0.05)
    timer.join()
    assert kept == "mid = 1.5\n"
    assert (waiter / "wave.dat").read_text() == "0 1 2\n"


def test_a_waiting_run_runs_itself_when_the_holder_keeps_nothing(cache, tmp_path):
    import threading
    text = deck()
    entry = deckcache.key(text, "", tmp_path)
    assert deckcache.claim(entry)
    timer = threading.Timer(0.2, deckcache.release, args=(entry,))
    timer.start()
    assert deckcache.wait_or_claim(entry, text, tmp_path, poll_s=0.05) is None
    timer.join()
    # it now holds the claim itself
    assert not deckcache.claim(entry)
    deckcache.release(entry)

