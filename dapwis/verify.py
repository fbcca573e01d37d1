import hashlib
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .cells import derive_arcs
from .flow import file_hash, read_json, read_spec, read_toml, write_json
from .liberty import arc_key
from .pulse import POLARITIES, bisection_job, measure_many, measure_widths, point_settings, width_job

PENDING = "signoff/pending"
REVIEW_POINTS = "tests/cases/review_points.toml"

# Off-grid points: (interval on the slew axis, fraction, interval on the load axis, fraction).
# Refinement inserts geometric midpoints, so the points sit at 0.3 and 0.7 of an interval.
OFF_GRID = [("middle", 0.3, "middle", 0.7), ("middle", 0.7, "middle", 0.3), ("last", 0.7, "last", 0.3),
            ("last", 0.3, "middle", 0.7), ("middle", 0.3, "last", 0.7), ("quarter", 0.7, "last", 0.3),
            ("last", 0.7, "quarter", 0.3)]
# The output width tables add the interval and fraction on the axis of the width above tmpw.
# Its first interval holds the knee.
OFF_GRID_WIDTH = [("middle", 0.3, "middle", 0.7, "middle", 0.3), ("middle", 0.7, "middle", 0.3, "first", 0.3),
                  ("last", 0.7, "last", 0.3, "last", 0.7), ("last", 0.3, "middle", 0.7, "first", 0.7),
                  ("middle", 0.3, "last", 0.7, "quarter", 0.7), ("first", 0.7, "quarter", 0.3, "middle", 0.7)]
OFF_GRID_CLEARANCE = 0.01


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


def listed(key, pending_rows):
    return any(row.split()[0].endswith(key) for row in pending_rows if row.split())


# INTERPOLATION

def interpolate(index_1, index_2, values, x, y):
    # Bilinear on the linear axes, as an STA tool reads the table; no extrapolation.
    index_1, index_2 = np.asarray(index_1), np.asarray(index_2)
    if not (index_1[0] <= x <= index_1[-1] and index_2[0] <= y <= index_2[-1]):
        raise VerifyError(f"point ({x}, {y}) lies outside the table")
    i = min(max(np.searchsorted(index_1, x) - 1, 0), len(index_1) - 2)
    j = min(max(np.searchsorted(index_2, y) - 1, 0), len(index_2) - 2)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
            + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def interpolate_3(index_1, index_2, index_3, values, x, y, z):
    # Trilinear: bilinear on the two index_3 planes around z, then linear between them.
    index_3 = np.asarray(index_3)
    if not index_3[0] <= z <= index_3[-1]:
        raise VerifyError(f"width {z} lies outside the table")
    k = min(max(np.searchsorted(index_3, z) - 1, 0), len(index_3) - 2)
    w = (z - index_3[k]) / (index_3[k + 1] - index_3[k])
    values = np.asarray(values)
    low = interpolate(index_1, index_2, values[:, :, k], x, y)
    high = interpolate(index_1, index_2, values[:, :, k + 1], x, y)
    return (1 - w) * low + w * high


def axis_value(axis, position):
    # Geometric position between grid points, since the axes are geometric.
    low = int(np.floor(position))
    if low == position:
        return float(axis[low])
    fraction = position - low
    return float(axis[low] * (axis[low + 1] / axis[low]) ** fraction)


def interval(axis, where):
    # The interval that holds the geometric middle or first quarter of the axis, or the first or
    # last one.
    axis = np.asarray(axis, dtype=float)
    if where == "last":
        return len(axis) - 2
    if where == "first":
        return 0
    share = {"middle": 0.5, "quarter": 0.25}[where]
    value = axis[0] * (axis[-1] / axis[0]) ** share
    return int(min(max(np.searchsorted(axis, value) - 1, 0), len(axis) - 2))


def off_grid_points(index_1, index_2):
    return [("off", interval(index_1, a) + u, interval(index_2, b) + v) for a, u, b, v in OFF_GRID]


def off_grid_points_3(index_1, index_2, index_3):
    return [("off", interval(index_1, a) + u, interval(index_2, b) + v, interval(index_3, c) + w)
            for a, u, b, v, c, w in OFF_GRID_WIDTH]


def verify_points(index_1, index_2, limit, design, index_3=None):
    # Held-out grid points on the table's own axes, then the off-grid points.
    design = {tuple(point) for point in design}
    axes = [index_1, index_2] + ([] if index_3 is None else [index_3])
    heldout = [point for point in np.ndindex(*[len(axis) for axis in axes]) if point not in design]
    if limit and limit < len(heldout):
        # A fixed, evenly spread subset; the same every run.
        picks = np.linspace(0, len(heldout) - 1, limit).round().astype(int)
        heldout = [heldout[k] for k in picks]
    off = off_grid_points(index_1, index_2) if index_3 is None else off_grid_points_3(index_1, index_2, index_3)
    return [("grid", *map(float, point)) for point in heldout] + off


def check_off_grid(points, axes, where):
    # An off-grid point next to an index value checks the table only along one axis.
    names = ("slew", "load", "width")
    for kind, *positions in points:
        if kind != "off":
            continue
        for axis, position, name in zip(axes, positions, names):
            value = axis_value(axis, position)
            nearest = min(abs(value / x - 1.0) for x in axis)
            if nearest < OFF_GRID_CLEARANCE:
                raise VerifyError(f"{where}: off-grid {name} {value:.6g} lies within {100 * nearest:.2f}% "
                                  f"of an index value of its table")


def check_heldout(points, design, where):
    # A training point holds the measured value, so judging it would flatter the table.
    trained = {tuple(point) for point in design}
    for kind, *positions in points:
        index = tuple(int(p) for p in positions)
        if kind == "grid" and index in trained:
            raise VerifyError(f"{where}: held-out point {index} is a training point of the fit")


# ERROR BOUND

def within(table, measured, percent, picoseconds):
    return abs(table - measured) <= max(percent / 100.0 * abs(measured), picoseconds)


def histogram(errors, percent, picoseconds):
    # Points where the percentage is the larger bound go in five percent bins, the others in five
    # bins of their error in ps; misses go in the last bin.
    edges = np.linspace(0.0, percent, 6)
    times = np.linspace(0.0, picoseconds, 6)
    labels = [f"{a:g}-{b:g}%" for a, b in zip(edges, edges[1:])]
    labels += [f"{a:g}-{b:g} ps" for a, b in zip(times, times[1:])]
    labels.append("beyond the bound")
    counts = [0] * len(labels)
    for error_ps, measured_ps, failed in errors:
        if failed:
            counts[-1] += 1
        elif percent / 100.0 * abs(measured_ps) >= picoseconds:
            relative = 100.0 * abs(error_ps) / abs(measured_ps)
            counts[min(int(relative / percent * 5), 4)] += 1
        else:
            counts[5 + min(int(abs(error_ps) / picoseconds * 5), 4)] += 1
    width = max(counts) or 1
    return [f"  {label:>16} {count:4d} {'#' * round(30 * count / width)}" for label, count in zip(labels, counts)]


def worst_row(rows):
    # The row farthest from ngspice in units of its own bound; the first of equals.
    if not rows:
        raise VerifyError("no point to judge")
    best = rows[0]
    for row in rows[1:]:
        if row["of_bound"] > best["of_bound"]:
            best = row
    return best


# RESULT CACHE

class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)

    def key(self, netlist_text, deck_text, seed, point, models_hash=""):
        digest = hashlib.sha256()
        for part in (netlist_text, deck_text, models_hash, str(seed), json.dumps(point, sort_keys=True)):
            digest.update(part.encode())
            digest.update(b"\0")
        return digest.hexdigest()

    def get(self, key):
        path = self.folder / key[:2] / f"{key}.json"
        return json.loads(path.read_text()) if path.is_file() else None

    def put(self, key, record):
        path = self.folder / key[:2] / f"{key}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record, sort_keys=True))


def key_text(flow, info, text_):
    # A deck with the paths of the models and the netlist replaced by names. A fault copy lives
    # in another folder, and its results must still be found when its netlist and decks are
    # unchanged.
    text_ = text_.replace(str(flow.kit.models_path), "MODELS")
    return text_.replace(str(flow.netlist_path(info["cell"]).resolve()), "NETLIST")


def point_deck_text(flow, info, arc, polarity, point):
    # The single-point decks that would measure this point, one per side state.
    jobs = [bisection_job(flow, info, arc, state, polarity, [point], "key", "verify") for state in arc["states"]]
    return "\n".join(key_text(flow, info, job["text"]) for job in jobs)


def width_deck_text(flow, info, arc, state, polarity, point):
    job = width_job(flow, info, arc, arc["states"][state], polarity, [point], "key", "verify")
    return key_text(flow, info, job["text"])


# REVIEW POINTS AND PENDING ROWS

MISS = re.compile(r"^\s*(\S+) ns, (\S+) pF, (?:(\S+) ns above tmpw, )?(\S+) against (\S+) ps\s*$")


def review_points(path=REVIEW_POINTS):
    data = read_toml(path, "review points")
    points = {}
    for entry in data.get("point", []):
        try:
            points.setdefault(entry["table"], []).append((float(entry["slew_ns"]), float(entry["load_pf"])))
        except (KeyError, TypeError, ValueError) as error:
            raise VerifyError(f"{path}: review point {entry} does not parse") from error
    if not points:
        raise VerifyError(f"{path}: no review point")
    return points


def row_misses(key, pending_rows, where):
    # The points that a left-out table's row lists as missing, each as its point (slew and load,
    # and for an output width table the width above tmpw) and the table and ngspice values.
    rows = [row for row in pending_rows if row.split() and row.split()[0].endswith(key)]
    if len(rows) != 1:
        raise VerifyError(f"{key} is left out but has {len(rows)} rows in {where}, not one")
    if "misses:" not in rows[0]:
        raise VerifyError(f"{where}: the row of {key} lists no missing point")
    misses = []
    for entry in rows[0].split("misses:", 1)[1].split(";"):
        match = MISS.match(entry)
        if match is None:
            raise VerifyError(f"{where}: the row of {key} has a garbled point {entry.strip()!r}")
        slew, load, above, table_ps, ngspice_ps = match.groups()
        width = key.rsplit("/", 1)[-1].startswith("pulse_width_out")
        if width != (above is not None):
            raise VerifyError(f"{where}: the row of {key} has a point {entry.strip()!r} "
                              + ("without its width above tmpw" if width else "with a width above tmpw"))
        try:
            point = tuple(float(x) for x in (slew, load, above) if x is not None)
            misses.append((point, float(table_ps), float(ngspice_ps)))
        except ValueError:
            raise VerifyError(f"{where}: the row of {key} has a garbled point {entry.strip()!r}") from None
    return misses


def point_text(point):
    text_ = f"{point[0]:.6g} ns, {point[1]:.6g} pF"
    return text_ + (f", {point[2]:.6g} ns above tmpw" if len(point) == 3 else "")


def miss_text(row):
    point = (row["slew_ns"], row["load_pf"]) + ((row["above_ns"],) if "above_ns" in row else ())
    return f"{point_text(point)}, {row['table_ps']:.3f} against {row['ngspice_ps']:.3f} ps"


def stale(listed_miss, row, percent, picoseconds):
    # A listed miss is stale when it now meets the bound, or its error moved by more than one
    # bisection step. Returns the reason, or an empty string while the row holds.
    _, table_ps, ngspice_ps = listed_miss
    if within(row["table_ps"], row["ngspice_ps"], percent, picoseconds):
        return "now meets the bound"
    moved = abs((row["table_ps"] - row["ngspice_ps"]) - (table_ps - ngspice_ps))
    if moved > row["step_ps"]:
        return f"error moved by {moved:.3f} ps, more than one bisection step ({row['step_ps']:.3f} ps)"
    return ""


# PULSE CHECK

def training_points(flow, cell, arc_name, polarity, width=False):
    fit = read_json(flow.corner_dir(cell) / "pulse_tables.json", "fit")
    try:
        return [tuple(point) for point in fit["width_design" if width else "design"][arc_name][polarity]]
    except (KeyError, TypeError) as error:
        raise VerifyError(f"{cell} {arc_name} {polarity}: the fit results hold no training design") from error


def fit_table(flow, cell, arc_name, group):
    # A left-out table is judged on the fit results, since the Liberty does not hold it.
    fit = read_json(flow.corner_dir(cell) / "pulse_tables.json", "fit")
    try:
        table = fit["tables"][arc_name][group]
        axes = [np.array(table[f"index_{k}"]) for k in (1, 2, 3) if f"index_{k}" in table]
        values = np.array(table["values"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise VerifyError(f"{cell} {arc_name} {group} missing from the fit results") from error
    if values.shape != tuple(len(axis) for axis in axes):
        raise VerifyError(f"{cell} {arc_name} {group}: fit table has shape {values.shape}, "
                          f"axes {' by '.join(str(len(axis)) for axis in axes)}")
    return (*axes, values)


class Batch:
    # Points that no cached result covers, gathered over every table so that one pool of decks
    # measures them all.

    def __init__(self, flow, cache):
        self.flow, self.cache = flow, cache
        self.wanted, self.widths = {}, {}

    def add(self, info, arc_dict, polarity, point, key, meta):
        group = self.wanted.setdefault((info["cell"], arc_dict["name"], polarity), (info, arc_dict, polarity, {}))
        group[3].setdefault(key, (point, meta))

    def add_width(self, info, arc_dict, polarity, state, point, key, meta):
        group = self.widths.setdefault((info["cell"], arc_dict["name"], polarity), (info, arc_dict, polarity, {}))
        group[3].setdefault(key, (point, state, meta))

    def run(self):
        count = 0
        groups = list(self.wanted.values())
        if groups:
            requests = [(arc_dict, polarity, [point for point, _ in points.values()], info)
                        for info, arc_dict, polarity, points in groups]
            measured, steps, kept = measure_many(self.flow, None, requests, "verify", "heldout", steps=True, kept=True)
            for (info, arc_dict, polarity, points), values, brackets, states in zip(groups, measured, steps, kept):
                for (key, (point, meta)), value, step, state in zip(points.items(), values, brackets, states):
                    self.cache.put(key, {"tmpw_ps": value, "step_ps": step, "state": state, "point": point, **meta})
                count += len(points)
        groups = list(self.widths.values())
        if groups:
            requests = [(arc_dict, polarity, [point for point, _, _ in points.values()], info,
                         [state for _, state, _ in points.values()]) for info, arc_dict, polarity, points in groups]
            measured = measure_widths(self.flow, requests, "verify", "width")
            for (info, arc_dict, polarity, points), values in zip(groups, measured):
                for (key, (point, state, meta)), value in zip(points.items(), values):
                    self.cache.put(key, {"width_out_ps": value[0], "state": state, "point": point, **meta})
                count += len(points)
        self.wanted, self.widths = {}, {}
        return count


class Judge:
    # Compares a table with tmpw measured at its points. While collecting, it only gathers the
    # points that the cache lacks; the rows it returns then are placeholders.

    def __init__(self, flow, info, cache, models_hash, percent, picoseconds, batch=None):
        self.flow, self.info, self.cache, self.batch = flow, info, cache, batch
        self.models_hash, self.percent, self.picoseconds = models_hash, percent, picoseconds
        self.netlist_text = flow.netlist_path(info["cell"]).read_text()

    def tmpw_record(self, arc, tables, polarity, slew, load, where, need_state=False):
        # tmpw measured at this point, or None while collecting; the kept side state is needed
        # for an output width, and a record made before states were kept lacks it.
        arc_dict = arc.to_dict()
        delay = max(interpolate(*tables[n], slew, load) for n in ("cell_rise", "cell_fall"))
        transition = max(interpolate(*tables[n], slew, load) for n in ("rise_transition", "fall_transition"))
        point = point_settings(self.flow, slew, load, delay, transition)
        key = self.cache.key(self.netlist_text, point_deck_text(self.flow, self.info, arc_dict, polarity, point),
                             0, {"arc": arc_dict["name"], "polarity": polarity}, self.models_hash)
        record = self.cache.get(key)
        if record is not None and "state" not in record and len(arc_dict["states"]) == 1:
            record = {**record, "state": 0}
        if record is None or (need_state and "state" not in record):
            if self.batch is None:
                raise VerifyError(f"{where}: no measured tmpw at {slew:.6g} ns, {load:.6g} pF")
            self.batch.add(self.info, arc_dict, polarity, point, key,
                           {"cell": self.info["cell"], "arc": arc.name, "polarity": polarity})
            return None, point
        return record, point

    def rows(self, arc, tables, polarity, table, where, points):
        # points are (kind, slew_ns, load_pf)
        index_1, index_2, values = table
        rows = []
        for kind, slew, load in points:
            table_ps = interpolate(index_1, index_2, values, slew, load) * 1e3
            record, _ = self.tmpw_record(arc, tables, polarity, slew, load, where)
            if record is None:
                record = {"tmpw_ps": table_ps, "step_ps": 1.0}
            rows.append(self.row(arc, f"tmpw_{polarity}", where, kind, slew, load, table_ps, record["tmpw_ps"],
                                 record["step_ps"]))
        return rows

    def width_rows(self, arc, tables, polarity, table, where, points):
        # points are (kind, slew_ns, load_pf, width above tmpw in ns). The output width is
        # measured at tmpw, bisected at that slew and load, plus the width above it, in the
        # side state that tmpw kept.
        arc_dict = arc.to_dict()
        rows = []
        for kind, slew, load, above in points:
            table_ps = interpolate_3(*table, slew, load, above) * 1e3
            measured_ps, step_ps = None, 1.0
            record, point = self.tmpw_record(arc, tables, polarity, slew, load, where, need_state=True)
            if record is not None:
                state, step_ps = int(record["state"]), record["step_ps"]
                trial = {**point, "widths": [record["tmpw_ps"] + above * 1e3]}
                key = self.cache.key(self.netlist_text, width_deck_text(self.flow, self.info, arc_dict, state,
                                                                        polarity, trial),
                                     0, {"arc": arc_dict["name"], "polarity": polarity, "table": "width"},
                                     self.models_hash)
                width = self.cache.get(key)
                if width is not None:
                    measured_ps = width["width_out_ps"]
                elif self.batch is not None:
                    self.batch.add_width(self.info, arc_dict, polarity, state, trial, key,
                                         {"cell": self.info["cell"], "arc": arc.name, "polarity": polarity})
                else:
                    raise VerifyError(f"{where}: no measured output width at {slew:.6g} ns, {load:.6g} pF, "
                                      f"{above * 1e3:.2f} ps above tmpw")
            if measured_ps is None:
                measured_ps = table_ps
            # A width trial inherits the bisection step of the tmpw that places it.
            rows.append({**self.row(arc, where.rsplit("/", 1)[1], where, kind, slew, load, table_ps, measured_ps,
                                    step_ps), "above_ns": above})
        return rows

    def row(self, arc, table_name, where, kind, slew, load, table_ps, measured_ps, step_ps):
        allowed = max(self.percent / 100.0 * abs(measured_ps), self.picoseconds)
        return {"cell": self.info["cell"], "arc": arc.name, "table": table_name, "key": where,
                "kind": kind, "slew_ns": slew, "load_pf": load, "table_ps": table_ps,
                "ngspice_ps": measured_ps, "step_ps": step_ps, "error_ps": table_ps - measured_ps,
                "of_bound": abs(table_ps - measured_ps) / allowed,
                "pass": bool(within(table_ps, measured_ps, self.percent, self.picoseconds))}


def table_points(index_1, index_2, limit, design, reviews, where, index_3=None):
    chosen = verify_points(index_1, index_2, limit, design, index_3)
    check_heldout(chosen, design, where)
    axes = [index_1, index_2] + ([] if index_3 is None else [index_3])
    check_off_grid(chosen, axes, where)
    points = [(kind, *[axis_value(axis, p) for axis, p in zip(axes, positions)]) for kind, *positions in chosen]
    return points + [("review", *point) for point in reviews]


def summary(where, rows):
    worst = worst_row(rows)
    misses = sum(not r["pass"] for r in rows)
    return (f"{where}: worst {worst['error_ps']:+.2f} ps ({worst['table_ps']:.1f} against {worst['ngspice_ps']:.1f} ps, "
            f"{worst['of_bound']:.2f} of the bound) at slew {worst['slew_ns']:.4g} ns, load {worst['load_pf']:.4g} pF"
            + (f", {1e3 * worst['above_ns']:.4g} ps above tmpw" if "above_ns" in worst else "")
            + f" ({worst['kind']}); {len(rows)} points" + (f", {misses} beyond the bound" if misses else ""))


def verify_pulse(flow, cells, limit, only_arc=None, spec_path="spec/accuracy.toml", pending_path=None,
                 review_path=None, whole=False):
    pending_path = pending_path or PENDING
    spec = read_spec(spec_path)["pulse"]
    percent, picoseconds = spec["heldout_error_pct"], spec["heldout_error_ps"]
    library = read_library(flow.liberty_path())
    cache = Cache(flow.verify_dir() / "pulse")
    exclude = flow.config.get("exclude", {})
    left_out = exclude.get("pulse_tables", [])
    pending = Path(pending_path).read_text().splitlines() if Path(pending_path).is_file() else []
    reviews = review_points(review_path or REVIEW_POINTS)
    models_hash = file_hash(flow.kit.models_path)
    batch = Batch(flow, cache)
    settings = (flow, cells, only_arc, library, exclude, left_out, pending, pending_path, reviews, limit, whole,
                percent, picoseconds)
    # An output width trial starts from a measured tmpw, so collecting runs twice.
    simulated = 0
    for _ in range(2):
        judge_tables(*settings, lambda info: Judge(flow, info, cache, models_hash, percent, picoseconds, batch))
        simulated += batch.run()
    ok, lines, report = judge_tables(*settings, lambda info: Judge(flow, info, cache, models_hash, percent, picoseconds))
    write_json(flow.verify_dir() / "pulse.json", {"bound_pct": percent, "bound_ps": picoseconds, "points": report})
    lines[-2] = lines[-2].replace("SIMULATED", str(simulated))
    return ok, lines


def judge_tables(flow, cells, only_arc, library, exclude, left_out, pending, pending_path, reviews, limit, whole,
                 percent, picoseconds, make_judge):
    report, failed, lines, compared, skipped = [], False, [], 0, 0
    for cell in cells:
        info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
        judge = make_judge(info)
        found, implied = library_arcs(library, info["name"], cell)
        check_coverage(cell, implied, found, exclude.get("arcs", []), pending)
        cell_errors, groups_seen = [], 0
        for arc, tables in found:
            if only_arc and only_arc != f"{cell}/{arc.related_pin}/{arc.pin}":
                continue
            groups_seen += 1
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                if name not in tables:
                    raise VerifyError(f"{cell} {arc.name}: {name} missing from the Liberty")
            timing_key = arc_key(cell, arc.related_pin, arc.pin, arc.sense)
            if not flow.pulse_cells([cell]):
                stray = [name for name in tables if name.startswith(("tmpw_", "pulse_width_out_"))]
                if stray:
                    raise VerifyError(f"{timing_key}: {stray[0]} written for a cell with delay tables only")
                continue
            for polarity in POLARITIES:
                for group in (f"tmpw_{polarity}", f"pulse_width_out_{polarity}"):
                    where = f"{timing_key}/{group}"
                    width = group.startswith("pulse_width_out")
                    rows_of = judge.width_rows if width else judge.rows
                    design = training_points(flow, cell, arc.name, polarity, width)

                    # LEFT-OUT TABLES
                    if where in left_out:
                        if group in tables:
                            raise VerifyError(f"{where} is to be left out but stands in the Liberty")
                        if not listed(where, pending):
                            raise VerifyError(f"{where} is left out but has no row in {pending_path}")
                        skipped += 1
                        table = fit_table(flow, cell, arc.name, group)
                        misses = row_misses(where, pending, pending_path)
                        rows = rows_of(arc, tables, polarity, table, where, [("listed", *miss[0]) for miss in misses])
                        for miss, row in zip(misses, rows):
                            reason = stale(miss, row, percent, picoseconds)
                            if reason:
                                failed = True
                                lines.append(f"{where}: listed miss at {point_text(miss[0])} {reason}: "
                                             f"{miss_text(row)}  STALE ROW")
                        lines.append(f"{where}: left out; {len(rows)} listed misses measured again")
                        listed_points = {miss[0] for miss in misses}
                        others = [("review", *point) for point in reviews.get(where, []) if point not in listed_points]
                        for row in rows_of(arc, tables, polarity, table, where, others):
                            lines.append(f"  review point, not listed: {miss_text(row)}, "
                                         f"{'within' if row['pass'] else 'beyond'} the bound")
                        if whole:
                            rows = rows_of(arc, tables, polarity, table, where,
                                           table_points(table[0], table[1], 0, design, reviews.get(where, []), where,
                                                        table[2] if width else None))
                            bad = [r for r in rows if not r["pass"]]
                            lines.append("  whole held-out set: " + summary(where, rows))
                            lines.append("  row: " + (f"misses: {'; '.join(miss_text(r) for r in bad)}" if bad else
                                                      "no miss; the table can go back into the library"))
                        continue

                    # TABLES IN THE LIBRARY
                    if group not in tables:
                        raise VerifyError(f"{cell} {arc.name}: {group} missing from the Liberty")
                    table = tables[group]
                    if len(table) != (4 if width else 3):
                        raise VerifyError(f"{where}: table has {len(table) - 1} axes, not {3 if width else 2}")
                    rows = rows_of(arc, tables, polarity, table, where,
                                   table_points(table[0], table[1], limit, design, reviews.get(where, []), where,
                                                table[2] if width else None))
                    for row in rows:
                        cell_errors.append((row["error_ps"], row["ngspice_ps"], not row["pass"]))
                    report += rows
                    compared += 1
                    failed |= any(not r["pass"] for r in rows)
                    lines.append(summary(where, rows) + ("  FAIL" if any(not r["pass"] for r in rows) else ""))
                    for row in rows:
                        if not row["pass"]:
                            lines.append(f"  miss ({row['kind']}): {miss_text(row)}")
        if not groups_seen:
            raise VerifyError(f"{cell}: no timing group to check" + (f" for {only_arc}" if only_arc else ""))
        if cell_errors:
            lines.append(f"{cell} pulse table error histogram:")
            lines += histogram(cell_errors, percent, picoseconds)
    if not report:
        failed = True
        lines.append("verify pulse: no point was compared, so nothing is verified")
    lines.append(f"verify pulse: {len(report)} points in {compared} tables, {skipped} tables left out, "
                 f"SIMULATED points simulated now, {sum(not r['pass'] for r in report)} beyond "
                 f"{percent:g}% or {picoseconds:g} ps")
    lines.append("verify pulse: " + ("FAIL" if failed else "PASS"))
    return not failed, lines, report


# MAXIMUM LOAD BY A SECOND ROUTE

MAX_TRANSITION_TOLERANCE = 0.02


def max_capacitance_rows(library, full_names, max_transition):
    # The written transition at the smallest slew and the written maximum load, read back, must
    # give the header's maximum transition: that is how the maximum load was defined.
    rows = []
    for full_name in full_names:
        groups = [g for g in library.get_groups("cell") if text(g.args[0]) == full_name]
        if len(groups) != 1:
            raise VerifyError(f"cell {full_name} not in the Liberty")
        for pin in groups[0].get_groups("pin"):
            if text(pin.get_attribute("direction")) != "output":
                continue
            limit = pin.get_attribute("max_capacitance")
            if limit is None:
                raise VerifyError(f"{full_name} pin {text(pin.args[0])} has no max_capacitance")
            limit = float(limit)
            slowest = None
            for timing in pin.get_groups("timing"):
                for name in ("rise_transition", "fall_transition"):
                    groups_found = timing.get_groups(name)
                    if len(groups_found) != 1:
                        raise VerifyError(f"{full_name}: {name} missing from a timing group")
                    index_1, index_2, values = read_table(groups_found[0])
                    value = interpolate(index_1, index_2, values, index_1[0], limit)
                    slowest = value if slowest is None else max(slowest, value)
            if slowest is None:
                raise VerifyError(f"{full_name} pin {text(pin.args[0])} has no timing group")
            rows.append({"cell": full_name, "pin": text(pin.args[0]), "max_capacitance": limit,
                         "transition": slowest, "error": slowest / max_transition - 1,
                         "pass": abs(slowest / max_transition - 1) <= MAX_TRANSITION_TOLERANCE})
    return rows


def verify_limits(flow, cells):
    library = read_library(flow.liberty_path())
    excluded = set(flow.config.get("exclude", {}).get("cells", []))
    names = [flow.kit.full_name(cell) for cell in cells if cell not in excluded]
    if not names:
        return False, ["verify limits: no cell to check  FAIL"]
    target = flow.header.numbers["default_max_transition"]
    rows = max_capacitance_rows(library, names, target)
    lines = [f"{r['cell']} {r['pin']}: max_capacitance {r['max_capacitance'] * 1e3:.2f} fF gives a transition of "
             f"{r['transition']:.4f} ns at the smallest slew, {100 * r['error']:+.2f}% from {target:g} ns"
             + ("" if r["pass"] else "  FAIL") for r in rows]
    ok = all(r["pass"] for r in rows)
    lines.append("verify limits: " + ("PASS" if ok else "FAIL"))
    return ok, lines


# YOSYS MAPPING

MAP_SCRIPT = "synth/map.tcl"
STAT_TOTAL = re.compile(r"^\s+(\d+)\s+cells\s*$")
STAT_CELL = re.compile(r"^\s+(\d+)\s+(?:[\d.]+\s+)?(\S+)\s*$")


def mapped_cells(stat_text):
    # Cell types and counts from the lines that follow the cell total of Yosys's stat report.
    cells, total, inside = {}, None, False
    for line in stat_text.splitlines():
        match = STAT_TOTAL.match(line)
        if match:
            total, inside = int(match.group(1)), True
            continue
        match = STAT_CELL.match(line) if inside else None
        if match is None:
            inside = False
            continue
        cells[match.group(2)] = cells.get(match.group(2), 0) + int(match.group(1))
    if total is None:
        raise VerifyError("the Yosys report has no cell total")
    if sum(cells.values()) != total:
        raise VerifyError(f"the Yosys report lists {sum(cells.values())} cells against a total of {total}")
    return cells


def check_mapping(cells, prefix):
    if not cells:
        raise VerifyError("the Yosys report lists no cell")
    foreign = sorted(name for name in cells if not name.startswith(prefix))
    if foreign:
        raise VerifyError(f"Yosys left cells unmapped to the library: {', '.join(foreign)}")
    return cells


def verify_map(flow, liberty=None, script=MAP_SCRIPT):
    liberty = Path(liberty or flow.liberty_path())
    if not liberty.is_file():
        raise VerifyError(f"Liberty {liberty} not found")
    if shutil.which("yosys") is None:
        raise VerifyError("yosys not found on PATH")
    output = flow.verify_dir() / "map_stat.txt"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    run = subprocess.run(["yosys", "-q", "-c", script], capture_output=True, text=True,
                         env={**os.environ, "LIBERTY": str(liberty.resolve()), "OUTPUT": str(output.resolve())})
    log = (run.stdout + run.stderr).strip()
    if run.returncode != 0:
        return False, [line for line in log.splitlines() if "ERROR" in line or "failed" in line or "cannot" in line]\
            + [f"verify map: Yosys exited with {run.returncode}", "verify map: FAIL"]
    if not output.is_file():
        raise VerifyError(f"Yosys wrote no report {output}")
    cells = check_mapping(mapped_cells(output.read_text()), f"{flow.kit.library}__")
    lines = [f"  {count:3d} {name}" for name, count in sorted(cells.items())]
    return True, ["verify map: the design mapped onto these library cells:"] + lines + ["verify map: PASS"]
