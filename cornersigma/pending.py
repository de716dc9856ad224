import re
from pathlib import Path

PENDING = Path("signoff/pending")
_ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(RuntimeError):
    pass


def read(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: pending list missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = _ROW.match(line.strip())
        if match is None:
            raise PendingError(f"{path}:{number}: a row needs a key and a reason")
        rows.append({"key": match.group(1), "reason": match.group(2)})
    return rows


def left_out(rows, name="cornersigma"):
    """(cell, corner) pairs that the list leaves out of the written libraries."""
    result = set()
    pattern = re.compile(r"^%s:liberty:([^/\s]+)/([^/\s]+)/present$" % re.escape(name))
    for row in rows:
        match = pattern.match(row["key"])
        if match:
            result.add((match.group(1), match.group(2)))
    return result


_ARC = re.compile(r"^arc:([^/\s]+)/([^/\s]+)/([^/\s]+)$")
_VARIATION = re.compile(r"^cornersigma-variation:([^/\s]+)/([^/\s]+)/([^/\s]+)/(rise|fall)$")
_LVF = re.compile(r"^cornersigma-lvf:([^/\s]+)/([^/\s]+)/([^/\s]+)$")


def _keyed(rows, prefix, pattern, form):
    result = set()
    for row in rows:
        if row["key"].startswith(prefix):
            match = pattern.match(row["key"])
            if match is None:
                raise PendingError(f"pending key {row['key']!r} is not {form}")
            result.add(match.groups())
    return result


def left_out_arcs(rows):
    """(cell, corner, related pin) triples that the list leaves out of the written libraries, from
    rows keyed arc:CELL/CORNER/PIN: every timing group of that pin at that corner."""
    return _keyed(rows, "arc:", _ARC, "arc:CELL/CORNER/PIN")


def listed_variation(rows):
    """(cell, corner, arc-state, output edge) of the variation models that the list names as missing
    their sensitivity check, from rows keyed cornersigma-variation:CELL/CORNER/STATE/EDGE."""
    return _keyed(rows, "cornersigma-variation:", _VARIATION, "cornersigma-variation:CELL/CORNER/STATE/EDGE")


def listed_lvf(rows):
    """(cell, corner, arc-state) whose sigma misses the Monte Carlo, from rows keyed
    cornersigma-lvf:CELL/CORNER/STATE: the arc through that state is written without LVF tables."""
    return _keyed(rows, "cornersigma-lvf:", _LVF, "cornersigma-lvf:CELL/CORNER/STATE")
