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


def left_out_arcs(rows):
    """(cell, corner, related pin) triples that the list leaves out of the written libraries, from
    rows keyed arc:CELL/CORNER/PIN: every timing group of that pin at that corner."""
    result = set()
    for row in rows:
        if row["key"].startswith("arc:"):
            match = _ARC.match(row["key"])
            if match is None:
                raise PendingError(f"pending key {row['key']!r} is not arc:CELL/CORNER/PIN")
            result.add(match.groups())
    return result


_VARIATION = re.compile(r"^cornersigma-variation:([^/\s]+)/([^/\s]+)/([^/\s]+)/(rise|fall)$")


def listed_variation(rows):
    """(cell, corner, arc-state, output edge) of the variation models that the list names as missing
    their sensitivity check, from rows keyed cornersigma-variation:CELL/CORNER/STATE/EDGE."""
    result = set()
    for row in rows:
        if row["key"].startswith("cornersigma-variation:"):
            match = _VARIATION.match(row["key"])
            if match is None:
                raise PendingError(f"pending key {row['key']!r} is not cornersigma-variation:CELL/CORNER/STATE/EDGE")
            result.add(match.groups())
    return result
