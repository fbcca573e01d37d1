import re
from pathlib import Path

# Rows may name parts left out of the library, or parts not built yet. A row that would hold
# an accuracy gate open is refused: gates fail CI when missed.
GATES = [
    (re.compile(r"^[^:]+:(arcs|reference|logic)(:|$)"), "signoff's accuracy and function checks"),
    (re.compile(r"^[^:]+:liberty(:(?![^ ]*/present$)|$)"), "signoff's liberty check, other than a left-out part"),
    (re.compile(r"^verify(:|$)"), "a dapwis verify gate"),
]


class PendingError(ValueError):
    pass


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split(None, 1)
        if len(fields) < 2 or not fields[1].strip():
            raise PendingError(f"{path}:{number}: row {fields[0]!r} has no reason")
        rows.append((fields[0], fields[1].strip()))
    return rows


def check_rows(rows):
    for key, _ in rows:
        for pattern, what in GATES:
            if pattern.search(key):
                raise PendingError(f"pending row {key} would hold {what} open; a gate cannot stand on the list")
    return rows
