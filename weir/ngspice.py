# ---------------------------------------------------------------------------
# weir/ngspice.py  batch ngspice runs and their results
# ---------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import threading
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from weir import deckcache, kit
from weir.deck import klu_node_sets

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})(?:\s|$)")
# A "singular matrix" warning during gmin stepping is not listed: a run that
# then completes has its operating point, and one that does not also prints
# an error line or exits non-zero.
FATAL = (
    "error",
    "simulation interrupted",
    "timestep too small",
    "no simulations run",
    "could not find a valid modelname",
    "unable to open input file",          # d_cosim could not load the controller
    "mismatched xspice/co-simulator",     # d_cosim ports without a controller behind them
)
HARMLESS = (
    "error opening osdi",  # an osdi already loaded by signoff's own start-up
)


class SimulationError(RuntimeError):
    """A run that failed, with the CPU seconds it spent."""

    def __init__(self, message, cpu_s=0.0):
        super().__init__(message)
        self.cpu_s = cpu_s


@dataclass
class Result:
    log: str
    values: dict = field(default_factory=dict)
    cpu_s: float = 0.0
    folder: Path = None
    cached: bool = False

    def wave(self, name):
        try:
            return read_wrdata(self.folder / f"{name}.dat")
        except SimulationError as error:
            raise SimulationError(str(error), self.cpu_s) from error


def problems(log):
    """The lines of an ngspice log that void its run."""
    return [line for line in log.splitlines()
            if any(word in line.lower() for word in FATAL)
            and not any(word in line.lower() for word in HARMLESS)]


def write_spiceinit(folder):
    """FOLDER's .spiceinit, replaced whole and only when it differs.

    Benches run decks side by side in one folder; rewritten in place, the file
    was empty for a moment, and an ngspice that read it then loaded no OSDI
    models and failed with "Unable to find definition of model ...:rmod_rsil".
    """
    path = Path(folder) / ".spiceinit"
    text = kit.spiceinit()
    if path.is_file() and path.read_text() == text:
        return path
    partial = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(text)
    os.replace(partial, path)
    return path


KLU = re.compile(r"^\.options?\b.*\bklu\b", re.I | re.M)


def run(deck, folder, name="deck", timeout_s=3600):
    """Run DECK in FOLDER with ngspice -b. Any error line fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    if KLU.search(deck):
        deck = klu_node_sets(deck)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    # the same deck run before, or running now in another bench, gives its log and waves
    entry = deckcache.key(deck, kit.spiceinit(), folder)
    kept = deckcache.wait_or_claim(entry, deck, folder)
    if kept is not None:
        (folder / f"{name}.log").write_text(kept)
        return Result(log=kept, values=parse_values(kept), cpu_s=0.0, folder=folder, cached=True)
    try:
        return _simulate(deck, folder, name, path, entry, timeout_s)
    finally:
        deckcache.release(entry)


def _simulate(deck, folder, name, path, entry, timeout_s):
    """Run the written deck PATH with ngspice -b and keep a clean run under ENTRY."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    def cpu_since():
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    try:
        done = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=timeout_s,
        )
    except subprocess.TimeoutExpired as exc:
        # subprocess.run has killed and reaped ngspice, so its CPU is counted
        raise SimulationError(f"{name}: ngspice ran over {timeout_s} s", cpu_since()) from exc
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    cpu = cpu_since()
    found = problems(log)
    if done.returncode != 0 or found:
        tail = "\n".join(found[:10] or log.splitlines()[-20:])
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode})\n{tail}", cpu)
    deckcache.keep(entry, deck, folder, log)
    return Result(log=log, values=parse_values(log), cpu_s=cpu, folder=folder)


def operating_point(deck, folder, name):
    """DECK's operating point, every node printed into the result's values."""
    return run(deck + "\n.control\nop\nprint all\n.endc\n.end\n", folder, name)


def parse_values(log):
    values = {}
    for line in log.splitlines():
        match = MEASURE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def read_wrdata(path):
    """Columns of an ngspice wrdata file: time, then one value column per vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2:
        raise SimulationError(f"waveform file {path} holds too little")
    time_s = data[:, 0]
    columns = data[:, 1::2]
    return time_s, columns
