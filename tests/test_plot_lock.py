# ---------------------------------------------------------------------------
# tests/test_plot_lock.py  lock-transient plot: title from the run's folder
# ---------------------------------------------------------------------------
import pytest

from benches import plot_lock


def test_title_from_a_direct_run_folder():
    assert plot_lock.title_of("build/loop/typ_100/settle/lock.npz") == "typ, 100 ps channel"


def test_title_from_a_signoff_cell_folder():
    source = "build/signoff/deskew/spec/loop/fast_chan_ps_300/settle/lock.npz"
    assert plot_lock.title_of(source) == "fast, 300 ps channel"


def test_title_from_another_folder_fails():
    with pytest.raises(ValueError):
        plot_lock.title_of("build/loop/settle/lock.npz")
