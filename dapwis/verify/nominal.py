import math
from pathlib import Path

import numpy as np

from ..flow import delay_bound, midpoint, read_json, read_toml, write_json
from ..liberty import NLDM_TABLES as TABLES, arc_key
from ..nominal import measure_points
from .interpolation import interpolate
from .pulse import worst_row
from .readback import PENDING, VerifyError, check_coverage, library_arcs, read_library

DELAY_POINTS = "tests/cases/delay_points.toml"
# The last slew interval is the widest on the linear scale that bilinear reading uses, and the
# delay bends most there at light loads, so it is read at four more slews on the lightest loads.
LAST_INTERVAL_SIXTHS = (1, 2, 4, 5)
LAST_INTERVAL_LOADS = 4


# POINTS BETWEEN GRID POINTS

def table_points(index_1, index_2, whole=True):
    # The midpoints on the grid lines are the points that the nominal stage's last round simulated
    # and found within half the bound, so CI takes the cell centres and the last slew interval only.
    slews, loads = [float(x) for x in index_1], [float(x) for x in index_2]
    slew_middles = [midpoint(a, b) for a, b in zip(slews, slews[1:])]
    load_middles = [midpoint(a, b) for a, b in zip(loads, loads[1:])]
    points = []
    if whole:
        points += [(s, l) for s in slew_middles for l in loads]
        points += [(s, l) for s in slews for l in load_middles]
    points += [(s, l) for s in slew_middles for l in load_middles]

    # Last slew interval
    if len(slews) > 1:
        low, high = slews[-2], slews[-1]
        points += [(low * (high / low) ** (k / 6), l) for k in LAST_INTERVAL_SIXTHS
                   for l in loads[:LAST_INTERVAL_LOADS]]
    return list(dict.fromkeys(points))


def check_axes(table, where):
    if len(table) != 3:
        raise VerifyError(f"{where}: table has {len(table) - 1} axes, not 2")
    for name, axis in zip(("index_1", "index_2"), table[:2]):
        axis = np.asarray(axis, dtype=float)
        if len(axis) < 2 or not np.all(np.isfinite(axis)) or axis[0] <= 0 or np.any(np.diff(axis) <= 0):
            raise VerifyError(f"{where}: {name} is not an increasing list of two or more positive values")
    if not np.all(np.isfinite(table[2])):
        raise VerifyError(f"{where}: values hold a number that is not finite")


def inside(table, point):
    index_1, index_2, _ = table
    return index_1[0] <= point[0] <= index_1[-1] and index_2[0] <= point[1] <= index_2[-1]


# DELAY POINTS

def delay_points(path, configured):
    data = read_toml(path, "delay points")
    points = {}
    for entry in data.get("point", []):
        try:
            key = entry["table"]
            point = (float(entry["slew_ns"]), float(entry["load_pf"]))
            cell, _, _, _, name = key.split("/")
        except (AttributeError, KeyError, TypeError, ValueError) as error:
            raise VerifyError(f"{path}: delay point {entry} does not parse") from error
        if not all(math.isfinite(x) and x > 0 for x in point):
            raise VerifyError(f"{path}: delay point {entry} has a slew or load that is not a positive number")
        if name not in TABLES:
            raise VerifyError(f"{path}: delay point {key} names {name}, which is no delay or transition table")
        if cell not in configured:
            raise VerifyError(f"{path}: delay point {key} names no configured cell")
        points.setdefault(key, []).append(point)
    if not points:
        raise VerifyError(f"{path}: no delay point")
    return points


# JUDGING

def ratio(table_ns, ngspice_ns, percent, picoseconds):
    return abs(table_ns - ngspice_ns) / max(percent / 100.0 * abs(ngspice_ns), picoseconds / 1000.0)


def judge_points(table, points, measured, percent, picoseconds):
    # points are (slew_ns, load_pf), measured the ngspice values at them in ns
    if len(measured) != len(points):
        raise VerifyError(f"{len(measured)} measured values for {len(points)} points")
    rows = []
    for (slew, load), ngspice in zip(points, measured):
        value = float(interpolate(*table, slew, load))
        share = ratio(value, float(ngspice), percent, picoseconds)
        rows.append({"slew_ns": slew, "load_pf": load, "table_ps": value * 1e3, "ngspice_ps": float(ngspice) * 1e3,
                     "of_bound": share, "pass": share <= 1.0})
    return rows


def table_line(cell, arc, name, rows):
    top = worst_row(rows)
    misses = sum(not row["pass"] for row in rows)
    return (f"{cell} {arc['related_pin']}->{arc['pin']} {arc['sense']} {name}: {len(rows)} points, "
            f"{misses} beyond the bound, worst {top['of_bound']:.2f} of the bound at {top['slew_ns']:.4g} ns, "
            f"{top['load_pf']:.4g} pF (table {top['table_ps']:.1f} ps, ngspice {top['ngspice_ps']:.1f} ps)")


# TIMING GROUPS

def matching_arc(arcs, arc, where):
    # The arcs.json record of a Liberty timing group, by its pins, sense and condition.
    matches = [a for a in arcs if (a.get("related_pin"), a.get("pin"), a.get("sense"), a.get("when", ""))
               == (arc.related_pin, arc.pin, arc.sense, arc.when)]
    if len(matches) != 1:
        raise VerifyError(f"{where}: {len(matches)} records of this arc in arcs.json, not one")
    return matches[0]


def cell_groups(flow, library, cell, listed, excluded_arcs, pending_rows, whole=True):
    # One entry for each timing group: its tables, the points of each and their union to measure.
    info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
    arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs").get("arcs")
    max_load = read_json(flow.corner_dir(cell) / "nominal.json", "nominal").get("max_capacitance")
    if not isinstance(arcs, list) or not isinstance(max_load, (int, float)) or max_load <= 0:
        raise VerifyError(f"{cell}: arcs.json or nominal.json holds no arcs or maximum load")
    found, implied = library_arcs(library, flow.kit.full_name(cell), cell)
    check_coverage(cell, implied, found, excluded_arcs, pending_rows)
    groups, problems, written = [], [], set()
    for arc, tables in found:
        key = arc_key(cell, arc.related_pin, arc.pin, arc.sense)
        written |= {f"{key}/{name}" for name in TABLES if name in tables}
        group = {"cell": cell, "key": key, "arc": matching_arc(arcs, arc, key), "info": info,
                 "max_load": float(max_load), "tables": {}, "points": {}}
        for name in TABLES:
            where = f"{key}/{name}"
            if name not in tables:
                problems.append(f"{where}: missing from the Liberty")
                continue
            try:
                check_axes(tables[name], where)
            except VerifyError as error:
                problems.append(str(error))
                continue
            extra = []
            for point in listed.get(where, []):
                if inside(tables[name], point):
                    extra.append(point)
                else:
                    problems.append(f"{where}: delay point at {point[0]:.6g} ns, {point[1]:.6g} pF lies outside "
                                    "the table")
            group["tables"][name] = tables[name]
            group["points"][name] = list(dict.fromkeys(table_points(*tables[name][:2], whole) + extra))
        union = [point for name in group["points"] for point in group["points"][name]]
        group["union"] = list(dict.fromkeys(union))
        if group["union"]:
            groups.append(group)
    return groups, problems, written


def collect(flow, cells, library, listed, pending_rows, whole=True):
    groups, problems = [], []
    excluded_arcs = flow.config.get("exclude", {}).get("arcs", [])
    for cell in cells:
        try:
            found, trouble, written = cell_groups(flow, library, cell, listed, excluded_arcs, pending_rows, whole)
        except (OSError, ValueError, VerifyError) as error:
            problems.append(f"{cell}: {error}")
            continue
        groups += found
        problems += trouble
        for key in listed:
            if key.split("/")[0] == cell and key not in written:
                problems.append(f"delay point {key} names no table of {cell}")
    return groups, problems


# MEASUREMENT

def measure_groups(flow, groups, measure):
    requests = [(group["arc"], group["union"], group["info"], group["max_load"]) for group in groups]
    results = measure(flow, None, requests, None, "verify", "nominal") if requests else []
    if len(results) != len(groups):
        raise VerifyError(f"{len(results)} measured groups for {len(groups)} timing groups")
    for group, result in zip(groups, results):
        for name in group["tables"]:
            values = result.get(name)
            if values is None or len(values) != len(group["union"]):
                raise VerifyError(f"{group['key']}/{name}: the measurement holds no value for every point")
    return results


# CHECK

def verify_nominal(flow, cells, measure=measure_points, points_path=DELAY_POINTS, pending_path=PENDING, whole=True):
    lines, report, problems = [], [], []
    percent = picoseconds = None
    simulated = compared = 0
    try:
        percent, picoseconds = delay_bound()
        library = read_library(flow.liberty_path())
        configured = {cell for group in flow.config["cells"].values() if isinstance(group, list) for cell in group}
        listed = delay_points(points_path, configured)
        excluded = set(flow.config.get("exclude", {}).get("cells", []))
        checked = [cell for cell in cells if cell not in excluded]
        pending = Path(pending_path).read_text().splitlines() if Path(pending_path).is_file() else []
        groups, problems = collect(flow, checked, library, listed, pending, whole)
        results = measure_groups(flow, groups, measure)
        simulated = sum(len(group["union"]) for group in groups)

        # Tables against ngspice
        for group, result in zip(groups, results):
            at = {point: k for k, point in enumerate(group["union"])}
            for name, points in group["points"].items():
                measured = [result[name][at[point]] for point in points]
                rows = judge_points(group["tables"][name], points, measured, percent, picoseconds)
                lines.append(table_line(group["cell"], group["arc"], name, rows))
                compared += 1
                for point in listed.get(f"{group['key']}/{name}", []):
                    if point not in points:
                        continue
                    row = rows[points.index(point)]
                    lines.append(f"  delay point at {point[0]:.6g} ns, {point[1]:.6g} pF: {row['of_bound']:.2f} of "
                                 f"the bound (table {row['table_ps']:.1f} ps, ngspice {row['ngspice_ps']:.1f} ps)")
                report += [{"cell": group["cell"], "arc": group["arc"]["name"], "table": name, **row} for row in rows]
    except (OSError, RuntimeError, ValueError) as error:
        problems.append(str(error))

    # Summary
    lines += [f"{problem}  FAIL" for problem in problems]
    misses = sum(not row["pass"] for row in report)
    if not report:
        lines.append("verify nominal: no point was compared, so nothing is verified")
    if percent is not None:
        lines.append(f"verify nominal: {len(report)} points in {compared} tables, {simulated} points simulated, "
                     f"{misses} beyond {percent:g}% or {picoseconds:g} ps")
    ok = bool(report) and not problems and not misses
    write_json(flow.verify_dir() / "nominal.json", {"bound_pct": percent, "bound_ps": picoseconds, "pass": ok,
                                                    "problems": problems, "points": report})
    lines.append("verify nominal: " + ("PASS" if ok else "FAIL"))
    return ok, lines
