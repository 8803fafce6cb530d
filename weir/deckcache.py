# ---------------------------------------------------------------------------
# weir/deckcache.py  finished ngspice runs kept by the content of their decks
# ---------------------------------------------------------------------------
# Several benches run the same deck at the same corner: the model bench's line
# and mirror sweeps run again, unchanged, when a planted fault alters only the
# detector, and benches share start-up decks. A run that ended cleanly is kept
# under build/deck_cache by a hash of everything that decides its result, and a
# later run of the same deck takes its log and wave files from there.
#
# The key is the deck's text with the subcircuits that nothing in it
# instantiates left out (a bench's netlist holds every cell of its list), the
# .spiceinit, and the content of every file that the deck includes from outside
# the kit; the kit's files are named by path. The project's root is written as
# $ROOT, so that a planted fault's copy of the project finds what the project's
# own run kept (its build folder is copied with it). A deck that loads a controller
# image (d_cosim) is never kept: the image is built outside the deck.
import hashlib
import os
import re
import shutil
import threading
from pathlib import Path

from weir import kit

OFF = "off"
OUTPUT = re.compile(r"^\s*(?:wrdata|write)\s+(\S+)", re.I | re.M)
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+\"?([^\s\"]+)", re.I | re.M)


def folder():
    """The cache's folder, or None when WEIR_DECK_CACHE is 'off'."""
    given = os.environ.get("WEIR_DECK_CACHE", "")
    if given.lower() == OFF:
        return None
    return Path(given) if given else kit.ROOT / "build" / "deck_cache"


def _blocks(lines):
    """Subcircuit blocks of raw LINES: name -> (first line, last line, instanced names)."""
    blocks = {}
    current = None
    for index, raw in enumerate(lines):
        words = raw.split("$")[0].split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            current = [words[1].lower(), index, set()]
        elif head == ".ends" and current is not None:
            blocks[current[0]] = (current[1], index, current[2])
            current = None
        elif current is not None:
            current[2].update(_instanced(raw))
    return blocks


def _instanced(line):
    """The subcircuit name that an instance line names, as a set (empty for other lines)."""
    words = [word for word in line.split("$")[0].split() if "=" not in word]
    if len(words) < 2 or not words[0].lower().startswith("x"):
        return set()
    if words[-1].lower() == "params:":
        words = words[:-1]
    return {words[-1].lower()}


def used_text(deck):
    """DECK with the subcircuits that no instance reaches left out, continuations joined."""
    joined = []
    for raw in deck.splitlines():
        if raw.lstrip().startswith("+") and joined:
            joined[-1] += " " + raw.lstrip()[1:]
        else:
            joined.append(raw)
    blocks = _blocks(joined)
    inside = {index for first, last, _ in blocks.values() for index in range(first, last + 1)}
    wanted = set()
    for index, raw in enumerate(joined):
        if index not in inside:
            wanted |= _instanced(raw)
    reached = set()
    while wanted - reached:
        name = (wanted - reached).pop()
        reached.add(name)
        if name in blocks:
            wanted |= blocks[name][2]
    dropped = {index for name, (first, last, _) in blocks.items() if name not in reached
               for index in range(first, last + 1)}
    return "\n".join(raw for index, raw in enumerate(joined) if index not in dropped)


def key(deck, spiceinit, where):
    """Hex key of DECK run with SPICEINIT in WHERE, or None for a deck that is never kept."""
    if "d_cosim" in deck.lower():
        return None
    # a planted fault's copy of the project runs under another root
    root = str(kit.ROOT)
    digest = hashlib.sha256()
    digest.update(spiceinit.replace(root, "$ROOT").encode())
    digest.update(b"\0")
    digest.update(used_text(deck).replace(root, "$ROOT").encode())
    try:
        kit_root = kit.pdk_root().resolve()
    except RuntimeError:
        kit_root = None
    for name in INCLUDE.findall(deck):
        path = Path(name) if Path(name).is_absolute() else Path(where) / name
        if not path.is_file():
            return None
        resolved = path.resolve()
        digest.update(b"\0" + str(resolved).replace(root, "$ROOT").encode())
        if kit_root is None or kit_root not in resolved.parents:
            digest.update(resolved.read_bytes())
    return digest.hexdigest()


def outputs(deck):
    """Files that the deck's control block writes, by name."""
    return sorted(set(OUTPUT.findall(deck)))


def fetch(entry_key, deck, where):
    """The kept log of ENTRY_KEY with its output files copied into WHERE, or None."""
    base = folder()
    if base is None or entry_key is None:
        return None
    entry = base / entry_key
    log = entry / "run.log"
    if not log.is_file():
        return None
    for name in outputs(deck):
        if not (entry / "out" / name).is_file():
            return None
    for name in outputs(deck):
        shutil.copyfile(entry / "out" / name, Path(where) / name)
    return log.read_text()


def keep(entry_key, deck, where, log):
    """Keep a clean run's LOG and output files under ENTRY_KEY; a missing output keeps nothing."""
    base = folder()
    if base is None or entry_key is None:
        return
    names = outputs(deck)
    if any(not (Path(where) / name).is_file() for name in names):
        return
    final = base / entry_key
    if final.exists():
        return
    partial = base / f".partial-{os.getpid()}-{threading.get_ident()}-{entry_key[:12]}"
    shutil.rmtree(partial, ignore_errors=True)
    (partial / "out").mkdir(parents=True)
    for name in names:
        shutil.copyfile(Path(where) / name, partial / "out" / name)
    (partial / "run.log").write_text(log)
    try:
        os.rename(partial, final)
    except OSError:
        # another run kept the same deck first
        shutil.rmtree(partial, ignore_errors=True)
