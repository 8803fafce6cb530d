# ---------------------------------------------------------------------------
# weir/deck.py  bench deck files filled with a corner's numbers
# ---------------------------------------------------------------------------
import re
from pathlib import Path

from weir import stress

ROOT = Path(__file__).resolve().parent.parent
FIELD = re.compile(r"@([A-Z][A-Z0-9_]*)@")


class DeckError(ValueError):
    pass


def fill(template, **values):
    """TEMPLATE (a path under benches/ or the text) with each @NAME@ replaced by values[NAME].

    Every field must be given and every value used, so a renamed field fails
    rather than leaving a deck that ngspice reads differently.
    """
    path = ROOT / "benches" / template if isinstance(template, str) and "\n" not in template else None
    text = Path(path).read_text() if path is not None else template
    fields = set(FIELD.findall(text))
    missing = fields - set(values)
    unused = set(values) - fields
    if missing or unused:
        raise DeckError(f"deck fields missing {sorted(missing)}, unused {sorted(unused)}")
    return FIELD.sub(lambda match: str(values[match.group(1)]), text)


# ngspice mishandles a very long line: a .nodeset line of about 11,000
# characters left every subcircuit's local models undefined ("Unable to find
# definition of model"), so long statements go out a few entries a line.
ENTRIES_PER_LINE = 40


def statement(keyword, entries):
    """KEYWORD (.ic, .nodeset) over ENTRIES, ENTRIES_PER_LINE a line; empty for none."""
    entries = list(entries)
    return "\n".join(f"{keyword} " + " ".join(entries[k:k + ENTRIES_PER_LINE])
                     for k in range(0, len(entries), ENTRIES_PER_LINE))


def node_sets(values, skip=()):
    """.nodeset statement from operating-point VALUES, less the nets named in SKIP, the
    nodes inside an instance named in SKIP with a trailing dot, and the resistors'
    thermal nodes."""
    inside = tuple(name for name in skip if name.endswith("."))
    return statement(".nodeset", [f"v({node})={value:.9g}" for node, value in values.items()
                                  if node not in skip and not node.startswith(inside)
                                  and not node.endswith(".dt")])


# ---------------------------------------------------------------------------
# node sets under KLU
# ---------------------------------------------------------------------------
# A node joined only by the kit's resistors (r3_cmc through OSDI) and by
# voltage sources has no diagonal entry in the matrix. Sparse makes one for a
# node set there, but KLU refuses the whole deck, so such node sets are
# dropped before a KLU run.
RESISTORS = ("rsil", "rppd", "rhigh")


def _scopes(text):
    """Top level and every subcircuit: (ports, element lines)."""
    scopes = {"": ([], [])}
    current = ""
    for line in (line.lower() for line in stress.logical_lines(text)):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2 or current:
                raise DeckError(f"subcircuit line without a name or inside another: {line}")
            current = words[1]
            scopes[current] = ([w for w in words[2:] if "=" not in w], [])
        elif words[0] == ".ends":
            if not current:
                raise DeckError(f".ends outside a subcircuit: {line}")
            current = ""
        elif not line.startswith("."):
            scopes[current][1].append(words)
    if current:
        raise DeckError(f"subcircuit {current} has no .ends")
    return scopes


def _instance(words):
    """Nodes and subcircuit of an x line."""
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) < 2:
        raise DeckError(f"instance without nodes or subcircuit: {' '.join(words)}")
    return plain[:-1], plain[-1]


def resistor_only_nodes(text):
    """Hierarchical names of the nodes that only the kit's resistors and voltage sources
    join in deck TEXT.

    Every word of any other element counts as a node, so a doubtful node is
    kept, and the deck fails loudly rather than losing a node set it needs.
    """
    scopes = _scopes(text)
    local = {}
    for name, (ports, elements) in scopes.items():
        resistor, other = set(), set()
        for words in elements:
            if words[0].startswith("x"):
                nodes, cell = _instance(words)
                if cell in RESISTORS and len(nodes) == 3:
                    resistor.update(nodes[:2])
                    other.add(nodes[2])
                    continue
                other.update(nodes)
            elif words[0].startswith(("v", "e", "h")) and len(words) >= 3:
                resistor.update(words[1:3])
                other.update(w for w in words[3:5] if words[0].startswith("e") and "=" not in w)
            else:
                other.update(w for w in words[1:] if "=" not in w and "(" not in w)
        # a dotted name reaches into an instance, where its other connections are
        local[name] = {node for node in resistor - other - set(ports) - {"0", "gnd"} if "." not in node}

    found = set()

    def walk(scope, prefix, depth):
        if depth > 20:
            raise DeckError(f"subcircuits nest deeper than 20 under {prefix}")
        found.update(prefix + node for node in local[scope])
        for words in scopes[scope][1]:
            if words[0].startswith("x"):
                cell = _instance(words)[1]
                if cell in scopes:
                    walk(cell, f"{prefix}{words[0]}.", depth + 1)

    walk("", "", 0)
    return found


def klu_node_sets(text):
    """Deck TEXT with its node sets on resistor-only nodes taken out."""
    if not re.search(r"^\.nodeset", text, re.I | re.M):
        return text
    dropped = resistor_only_nodes(text)
    entry = re.compile(r"v\(([^)]+)\)=\S+", re.I)

    def needed(word):
        found = entry.fullmatch(word)
        return not (found and found.group(1).lower() in dropped)

    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".nodeset"):
            kept = [word for word in line.split()[1:] if needed(word)]
            if not kept:
                continue
            line = ".nodeset " + " ".join(kept)
        lines.append(line)
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")
