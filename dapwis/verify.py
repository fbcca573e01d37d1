import hashlib
import json
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .cells import derive_arcs
from .flow import file_hash, read_json, read_spec, write_json
from .liberty import arc_key
from .pulse import POLARITIES, bisection_job, measure, point_settings

# Off-grid points in index space: mid-interval on both axes, and inside the last interval.
OFF_GRID = [(3.5, 3.5), (1.5, 5.5), (5.5, 1.5), (6.5, 6.5), (6.5, 2.5), (2.5, 6.5)]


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
    try:
        index_1 = numbers(group.get_attribute("index_1"))
        index_2 = numbers(group.get_attribute("index_2"))
        rows = group.get_attribute("values")
        values = np.array([numbers(row) for row in rows], dtype=float)
    except (TypeError, ValueError, AttributeError) as error:
        raise VerifyError(f"table {group.group_name} does not parse: {error}") from error
    if values.shape != (len(index_1), len(index_2)):
        raise VerifyError(f"table {group.group_name} has shape {values.shape}, axes {len(index_1)} by {len(index_2)}")
    return np.array(index_1), np.array(index_2), values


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


def axis_value(axis, position):
    # Geometric position between grid points, since the axes are geometric.
    low = int(np.floor(position))
    if low == position:
        return float(axis[low])
    fraction = position - low
    return float(axis[low] * (axis[low + 1] / axis[low]) ** fraction)


def verify_points(rows, columns, limit, design):
    design = {tuple(point) for point in design}
    heldout = [(i, j) for i in range(rows) for j in range(columns) if (i, j) not in design]
    if limit and limit < len(heldout):
        # A fixed, evenly spread subset; the same every run.
        picks = np.linspace(0, len(heldout) - 1, limit).round().astype(int)
        heldout = [heldout[k] for k in picks]
    return [("grid", float(i), float(j)) for i, j in heldout] + [("off", i, j) for i, j in OFF_GRID]


def check_heldout(points, design, where):
    # A training point holds the measured value, so judging it would flatter the table.
    trained = {tuple(point) for point in design}
    for kind, i, j in points:
        if kind == "grid" and (int(i), int(j)) in trained:
            raise VerifyError(f"{where}: held-out point ({int(i)}, {int(j)}) is a training point of the fit")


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


def point_deck_text(flow, info, arc, polarity, point):
    # The single-point decks that would measure this point, one per side state, with the paths
    # of the models and the netlist replaced by names. A fault copy lives in another folder,
    # and its results must still be found when its netlist and decks are unchanged.
    texts = []
    for state in arc["states"]:
        job = bisection_job(flow, info, arc, state, polarity, [point], "key", "verify")
        text_ = job["text"].replace(str(flow.kit.models_path), "MODELS")
        texts.append(text_.replace(str(flow.netlist_path(info["cell"]).resolve()), "NETLIST"))
    return "\n".join(texts)


# PULSE CHECK

def training_points(flow, cell, arc_name, polarity):
    fit = read_json(flow.corner_dir(cell) / "pulse_tables.json", "fit")
    try:
        return [tuple(point) for point in fit["design"][arc_name][polarity]]
    except (KeyError, TypeError) as error:
        raise VerifyError(f"{cell} {arc_name} {polarity}: the fit results hold no training design") from error


def verify_pulse(flow, cells, limit, only_arc=None, spec_path="spec/accuracy.toml", pending_path=None):
    pending_path = pending_path or PENDING
    spec = read_spec(spec_path)["pulse"]
    percent, picoseconds = spec["heldout_error_pct"], spec["heldout_error_ps"]
    library = read_library(flow.liberty_path())
    cache = Cache(flow.verify_dir() / "pulse")
    exclude = flow.config.get("exclude", {})
    left_out = exclude.get("pulse_tables", [])
    pending = Path(pending_path).read_text().splitlines() if Path(pending_path).is_file() else []
    models_hash = file_hash(flow.kit.models_path)
    report, failed, lines, simulated, compared, skipped = [], False, [], 0, 0, 0
    for cell in cells:
        info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
        netlist_text = flow.netlist_path(cell).read_text()
        found, implied = library_arcs(library, info["name"], cell)
        check_coverage(cell, implied, found, exclude.get("arcs", []), pending)
        cell_errors, groups_seen = [], 0
        for arc, tables in found:
            if only_arc and only_arc != f"{cell}/{arc.related_pin}/{arc.pin}":
                continue
            arc_dict = arc.to_dict()
            groups_seen += 1
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                if name not in tables:
                    raise VerifyError(f"{cell} {arc.name}: {name} missing from the Liberty")
            slews, loads, _ = tables["cell_rise"]
            timing_key = arc_key(cell, arc.related_pin, arc.pin, arc.sense)
            for polarity in POLARITIES:
                group = f"tmpw_{polarity}"
                table_key = f"{timing_key}/{group}"
                if table_key in left_out:
                    if group in tables:
                        raise VerifyError(f"{table_key} is to be left out but stands in the Liberty")
                    if not listed(table_key, pending):
                        raise VerifyError(f"{table_key} is left out but has no row in {pending_path}")
                    lines.append(f"{cell} {arc.name} {group}: left out, listed in {pending_path}")
                    skipped += 1
                    continue
                if group not in tables:
                    raise VerifyError(f"{cell} {arc.name}: {group} missing from the Liberty")
                index_1, index_2, values = tables[group]
                if not (np.allclose(index_1, slews) and np.allclose(index_2, loads)):
                    raise VerifyError(f"{cell} {arc.name}: {group} axes differ from the delay tables")
                design = training_points(flow, cell, arc.name, polarity)
                chosen = verify_points(len(index_1), len(index_2), limit, design)
                check_heldout(chosen, design, table_key)
                points, keys, predicted = [], [], []
                for kind, i, j in chosen:
                    slew, load = axis_value(index_1, i), axis_value(index_2, j)
                    delay = max(interpolate(*tables[n], slew, load) for n in ("cell_rise", "cell_fall"))
                    transition = max(interpolate(*tables[n], slew, load) for n in ("rise_transition", "fall_transition"))
                    point = point_settings(flow, slew, load, delay, transition)
                    points.append(point)
                    keys.append(cache.key(netlist_text, point_deck_text(flow, info, arc_dict, polarity, point), 0,
                                          {"arc": arc_dict["name"], "polarity": polarity}, models_hash))
                    predicted.append(interpolate(index_1, index_2, values, slew, load) * 1e3)
                missing = [k for k, cache_key in enumerate(keys) if cache.get(cache_key) is None]
                if missing:
                    measured = measure(flow, info, arc_dict, polarity, [points[k] for k in missing], "verify", "heldout")
                    simulated += len(missing)
                    for k, value in zip(missing, measured):
                        cache.put(keys[k], {"tmpw_ps": value, "point": points[k], "cell": cell,
                                            "arc": arc.name, "polarity": polarity})
                rows = []
                for (kind, i, j), cache_key, table_ps, point in zip(chosen, keys, predicted, points):
                    measured_ps = cache.get(cache_key)["tmpw_ps"]
                    ok = bool(within(table_ps, measured_ps, percent, picoseconds))
                    cell_errors.append((table_ps - measured_ps, measured_ps, not ok))
                    allowed = max(percent / 100.0 * abs(measured_ps), picoseconds)
                    rows.append({"cell": cell, "arc": arc.name, "table": group, "key": table_key, "kind": kind,
                                 "i": i, "j": j, "slew_ns": point["slew"], "load_pf": point["load"],
                                 "table_ps": table_ps, "ngspice_ps": measured_ps, "error_ps": table_ps - measured_ps,
                                 "of_bound": abs(table_ps - measured_ps) / allowed, "pass": ok})
                report += rows
                compared += 1
                misses = sum(not r["pass"] for r in rows)
                failed |= misses > 0
                worst = worst_row(rows)
                lines.append(f"{table_key}: worst {worst['error_ps']:+.2f} ps ({worst['table_ps']:.1f} against "
                             f"{worst['ngspice_ps']:.1f} ps, {worst['of_bound']:.2f} of the bound) at slew "
                             f"{worst['slew_ns']:.4g} ns, load {worst['load_pf']:.4g} pF; {len(rows)} points"
                             + (f", {misses} beyond the bound  FAIL" if misses else ""))
        if not groups_seen:
            raise VerifyError(f"{cell}: no timing group to check" + (f" for {only_arc}" if only_arc else ""))
        if cell_errors:
            lines.append(f"{cell} tmpw error histogram:")
            lines += histogram(cell_errors, percent, picoseconds)
    write_json(flow.verify_dir() / "pulse.json", {"bound_pct": percent, "bound_ps": picoseconds, "points": report})
    if not report:
        failed = True
        lines.append("verify pulse: no point was compared, so nothing is verified")
    lines.append(f"verify pulse: {len(report)} points in {compared} tables, {skipped} tables left out, "
                 f"{simulated} points simulated now, {sum(not r['pass'] for r in report)} beyond "
                 f"{percent:g}% or {picoseconds:g} ps")
    lines.append("verify pulse: " + ("FAIL" if failed else "PASS"))
    return not failed, lines
