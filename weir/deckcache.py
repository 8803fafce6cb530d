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
# image (d_cosim) is never kept: the image is built outside the deck. A .param
# that no other line of the deck names is left out of the key too: sign-off's
# header for a loop cell carries its channel (chan_ps), which the line bench's
# probe deck, run again by the loop bench, never reads; so are comment lines.
#
# Benches run side by side. A run claims its key while ngspice runs, and a
# second run of the same deck waits for the first one's result instead of
# simulating it again; a claim whose process has ended is taken over.
import hashlib
import os
import re
import shutil
import threading
import time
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


def uncommented(text):
    """TEXT without its comment lines, which ngspice never reads (the title line among them:
    sign-off's header for a corner names the corner and channel on one)."""
    return "\n".join(line for line in text.split("\n") if not line.lstrip().startswith("*"))


def keyed_text(deck):
    """The text that a deck's key hashes: its used subcircuits, no comments, no parameter
    that nothing reads, and no blank lines."""
    text = unread_params_dropped(uncommented(used_text(deck)))
    return "\n".join(line for line in text.split("\n") if line.strip())


PARAM = re.compile(r"^\s*\.param\s", re.I)
ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")


def unread_params_dropped(text):
    """TEXT with every .param assignment whose name no other line reads left out."""
    lines = text.split("\n")
    others = "\n".join(line.split("$")[0] for line in lines if not PARAM.match(line)).lower()
    params = [(index, ASSIGNMENT.findall(line[line.lower().index(".param") + 6:].split("$")[0]))
              for index, line in enumerate(lines) if PARAM.match(line)]
    # a parameter read by another parameter's expression is read
    read = set()
    pending = {name.lower() for _, pairs in params for name, _ in pairs}
    for name in pending:
        if re.search(rf"(?<![\w.]){re.escape(name)}(?!\w)", others):
            read.add(name)
    grew = True
    while grew:
        grew = False
        for _, pairs in params:
            for name, value in pairs:
                if name.lower() in read:
                    for other in pending - read:
                        if re.search(rf"(?<![\w.]){re.escape(other)}(?!\w)", value.lower()):
                            read.add(other)
                            grew = True
    for index, pairs in params:
        kept = [f"{name}={value}" for name, value in pairs if name.lower() in read]
        lines[index] = (".param " + " ".join(kept)) if kept else ""
    return "\n".join(lines)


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
    digest.update(keyed_text(deck).replace(root, "$ROOT").encode())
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


# ---------------------------------------------------------------- claims -----

POLL_S = 2.0


def _started(pid):
    """The start time of process PID in clock ticks since boot, or None if it is gone."""
    try:
        fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    except (OSError, IndexError):
        return None
    return fields[19]


def _claim_path(entry_key):
    return folder() / f".running-{entry_key}"


def claim(entry_key):
    """Claim ENTRY_KEY for this process: True if taken, False if a live run holds it."""
    base = folder()
    if base is None or entry_key is None:
        return True
    base.mkdir(parents=True, exist_ok=True)
    path = _claim_path(entry_key)
    mine = f"{os.getpid()} {_started(os.getpid())}"
    while True:
        try:
            descriptor = os.open(path, os.O_CREAT | os.O_EXCL | os.O_WRONLY)
        except FileExistsError:
            try:
                pid, started = path.read_text().split()
            except (OSError, ValueError):
                # written but not yet filled, or just released
                time.sleep(0.05)
                if not path.exists():
                    continue
                try:
                    pid, started = path.read_text().split()
                except (OSError, ValueError):
                    return False
            if _started(int(pid)) == started:
                return False
            # its process has ended without releasing it (killed at a time-out)
            try:
                path.unlink()
            except FileNotFoundError:
                pass
            continue
        with os.fdopen(descriptor, "w") as handle:
            handle.write(mine)
        return True


def release(entry_key):
    """Release this process's claim on ENTRY_KEY."""
    base = folder()
    if base is None or entry_key is None:
        return
    path = _claim_path(entry_key)
    try:
        pid = path.read_text().split()[0]
    except (OSError, IndexError):
        return
    if pid == str(os.getpid()):
        path.unlink(missing_ok=True)


def wait_or_claim(entry_key, deck, where, poll_s=POLL_S):
    """The kept log of ENTRY_KEY once another run has kept it, or None once this process
    holds the claim and is to run the deck itself."""
    while True:
        kept = fetch(entry_key, deck, where)
        if kept is not None:
            return kept
        if claim(entry_key):
            # the holder may have kept it just before releasing
            kept = fetch(entry_key, deck, where)
            if kept is not None:
                release(entry_key)
            return kept
        time.sleep(poll_s)
