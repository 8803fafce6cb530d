# ---------------------------------------------------------------------------
# weir/deck.py  bench deck files filled with a corner's numbers
# ---------------------------------------------------------------------------
import re
from pathlib import Path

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

