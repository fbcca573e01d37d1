from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..cells import derive_arcs
from ..liberty import arc_key

PENDING = "signoff/pending"


class VerifyError(RuntimeError):
    pass


# LIBERTY READ-BACK

def text(value):
    return str(getattr(value, "value", value)).strip('"')


def numbers(value):
    if isinstance(value, list):
        return [x for item in value for x in numbers(item)]
    return [float(x) for x in text(value).replace(",", " ").split()]


def read_table(group):
    # A table with index_3 comes back as three axes and an array of their shape.
    try:
        axes = [numbers(group.get_attribute(f"index_{k}")) for k in (1, 2)]
        if group.get_attribute("index_3") is not None:
            axes.append(numbers(group.get_attribute("index_3")))
        rows = group.get_attribute("values")
        values = np.array([numbers(row) for row in rows], dtype=float)
    except (TypeError, ValueError, AttributeError) as error:
        raise VerifyError(f"table {group.group_name} does not parse: {error}") from error
    shape = tuple(len(axis) for axis in axes)
    expected = (shape[0], shape[1]) if len(shape) == 2 else (shape[0] * shape[1], shape[2])
    if values.shape != expected:
        raise VerifyError(f"table {group.group_name} has shape {values.shape}, axes {' by '.join(map(str, shape))}")
    return (*[np.array(axis) for axis in axes], values.reshape(shape))


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"Liberty {path} not found")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise VerifyError(f"Liberty {path} does not parse: {error}") from error


def library_arcs(library, full_name, cell):
    # Every timing group of one cell, with its tables, matched to the arc that its function gives.
    groups = [g for g in library.get_groups("cell") if text(g.args[0]) == full_name]
    if len(groups) != 1:
        raise VerifyError(f"cell {full_name} not in the Liberty")
    group = groups[0]
    inputs = [text(p.args[0]) for p in group.get_groups("pin") if text(p.get_attribute("direction")) == "input"]
    found, implied = [], []
    for pin in group.get_groups("pin"):
        if text(pin.get_attribute("direction")) != "output":
            continue
        function = pin.get_attribute("function")
        if function is None:
            raise VerifyError(f"{full_name} pin {text(pin.args[0])} has no function")
        arcs = derive_arcs(cell, inputs, text(pin.args[0]), text(function))
        implied += arcs
        for timing in pin.get_groups("timing"):
            related = text(timing.get_attribute("related_pin"))
            sense = text(timing.get_attribute("timing_sense"))
            when = text(timing.get_attribute("when", ""))
            matches = [a for a in arcs if a.related_pin == related and a.sense == sense and a.when == when]
            if len(matches) != 1:
                raise VerifyError(f"{full_name}: timing group {related} {sense} {when!r} matches no arc of the function")
            tables = {}
            for sub in timing.groups:
                tables[sub.group_name] = read_table(sub)
            found.append((matches[0], tables))
    return found, implied


def check_coverage(cell, implied, found, excluded_arcs, pending_rows):
    # Every arc that the function implies has a timing group, or is left out with a pending row.
    have = {arc_key(cell, a.related_pin, a.pin, a.sense) for a, _ in found}
    for arc in implied:
        key = arc_key(cell, arc.related_pin, arc.pin, arc.sense)
        if key in have:
            continue
        if key not in excluded_arcs:
            raise VerifyError(f"{key}: the function implies this arc, but the Liberty has no timing group for it")
        if not listed(key, pending_rows):
            raise VerifyError(f"{key} is left out but has no row in {PENDING}")


def row_key(row):
    # A row's key less its prefix, matched whole.
    return row.split()[0].rsplit(":", 1)[-1]


def listed(key, pending_rows):
    return any(row_key(row) == key for row in pending_rows if row.split())
