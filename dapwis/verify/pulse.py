from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..design import POLARITIES, builds_width
from ..flow import file_hash, read_json, read_spec, read_toml, write_json
from ..liberty import arc_key
from ..pulse import (FINAL_BRACKET_PS, bisection_job, expecting, measure_many, measure_widths, point_settings,
                     width_job, width_site)
from .cache import Cache, key_text
from .interpolation import axis_value, interpolate, interpolate_3, interval
from .readback import PENDING, VerifyError, check_coverage, library_arcs, read_library, row_key
from .rows import find_row, miss_text, on_points, point_text, row_disagreements, stale, within

REVIEW_POINTS = "tests/cases/review_points.toml"

# Off-grid points: (interval on the slew axis, fraction, interval on the load axis, fraction).
# Refinement inserts geometric midpoints, so the points sit at 0.3 and 0.7 of an interval.
OFF_GRID = [("middle", 0.3, "middle", 0.7), ("middle", 0.7, "middle", 0.3), ("last", 0.7, "last", 0.3),
            ("last", 0.3, "middle", 0.7), ("middle", 0.3, "last", 0.7), ("quarter", 0.7, "last", 0.3),
            ("last", 0.7, "quarter", 0.3)]
# The output width tables add the interval and fraction on the axis of the width above tmpw. Each
# axis has two points in its first, a middle and its last interval; the first width interval
# holds the knee.
OFF_GRID_WIDTH = [("first", 0.3, "middle", 0.7, "last", 0.7), ("middle", 0.7, "first", 0.3, "middle", 0.3),
                  ("last", 0.7, "last", 0.3, "first", 0.3), ("middle", 0.3, "middle", 0.7, "first", 0.7),
                  ("first", 0.7, "last", 0.7, "middle", 0.7), ("last", 0.3, "first", 0.7, "last", 0.3)]
# A low pulse at heavy load clips onto the long-pulse line between far-apart widths, so every
# width interval from this one up also gets a point, at 0.3 of an even interval and 0.7 of an odd
# one. Their slews and loads take the positions of OFF_GRID in turn.
LONG_WIDTH_INTERVAL = 4
OFF_GRID_CLEARANCE = 0.01
COLLECT_PASSES = 4


# OFF-GRID AND HELD-OUT POINTS

def off_grid_points(index_1, index_2):
    return [("off", interval(index_1, a) + u, interval(index_2, b) + v) for a, u, b, v in OFF_GRID]


def off_grid_points_3(index_1, index_2, index_3):
    points = [("off", interval(index_1, a) + u, interval(index_2, b) + v, interval(index_3, c) + w)
              for a, u, b, v, c, w in OFF_GRID_WIDTH]
    for turn, k in enumerate(range(LONG_WIDTH_INTERVAL, len(index_3) - 1)):
        a, u, b, v = OFF_GRID[turn % len(OFF_GRID)]
        points.append(("off", interval(index_1, a) + u, interval(index_2, b) + v, k + (0.3 if k % 2 == 0 else 0.7)))
    return points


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


# CACHE KEYS

def point_deck_text(flow, info, arc, polarity, point):
    # The single-point decks that would measure this point, one per side state.
    jobs = [bisection_job(flow, info, arc, state, polarity, [point], "key", "verify") for state in arc["states"]]
    return "\n".join(key_text(flow, info, job["text"]) for job in jobs)


def width_deck_text(flow, info, arc, state, polarity, point):
    job = width_job(flow, info, arc, arc["states"][state], polarity, [point], "key", "verify")
    return key_text(flow, info, job["text"])


# REVIEW POINTS AND PENDING ROWS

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


def base_points(flow, cell, arc_name, polarity, points):
    # The grid points on the output width table's base axes, which the width stage recorded, and
    # every point off the grid.
    where = f"{cell} {arc_name} pulse_width_out_{polarity}"
    try:
        train = read_json(flow.corner_dir(cell) / "width_train.json", "width")
    except (OSError, ValueError) as error:
        raise VerifyError(f"{where}: {error}") from error
    try:
        record = train["output_width"][arc_name][polarity]
        base = [set(float(v) for v in record[f"index_{k}"]) for k in (1, 2, 3)]
    except (KeyError, TypeError, ValueError) as error:
        raise VerifyError(f"{where}: the width results hold no base axes") from error
    return [point for point in points if point[0] != "grid" or all(v in axis for v, axis in zip(point[1:], base))]


def point_at(flow, tables, slew, load):
    # A bisection point's settings from the written delay and transition tables.
    delay = max(interpolate(*tables[n], slew, load) for n in ("cell_rise", "cell_fall"))
    transition = max(interpolate(*tables[n], slew, load) for n in ("rise_transition", "fall_transition"))
    return point_settings(flow, slew, load, delay, transition)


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

    def pending(self):
        return sum(len(group[3]) for group in (*self.wanted.values(), *self.widths.values()))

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
        self.fits = {}

    def tmpw_record(self, arc, tables, polarity, slew, load, where, expected_ps, width=False):
        # tmpw measured at this point, bisected around the expected value, or None while
        # collecting. An output width point takes a tmpw bisected to the finer final bracket and
        # needs the kept side state, which a record made before states were kept lacks.
        arc_dict = arc.to_dict()
        point = point_at(self.flow, tables, slew, load)
        point = expecting(width_site(point) if width else point, expected_ps)
        key = self.cache.key(self.netlist_text, point_deck_text(self.flow, self.info, arc_dict, polarity, point),
                             0, {"arc": arc_dict["name"], "polarity": polarity,
                                 "final_ps": point.get("final", FINAL_BRACKET_PS)}, self.models_hash)
        record = self.cache.get(key)
        if record is not None and "state" not in record and len(arc_dict["states"]) == 1:
            record = {**record, "state": 0}
        if record is None or (width and "state" not in record):
            if self.batch is None:
                raise VerifyError(f"{where}: no measured tmpw at {slew:.6g} ns, {load:.6g} pF")
            self.batch.add(self.info, arc_dict, polarity, point, key,
                           {"cell": self.info["cell"], "arc": arc.name, "polarity": polarity})
            return None, point
        return record, point

    def expected_tmpw(self, arc, tables, polarity, slew, load):
        # The tmpw table of the polarity in ps, from the Liberty or, for a left-out table, the fit.
        group = f"tmpw_{polarity}"
        if group not in tables:
            if (arc.name, group) not in self.fits:
                self.fits[(arc.name, group)] = fit_table(self.flow, self.info["cell"], arc.name, group)
            return interpolate(*self.fits[(arc.name, group)], slew, load) * 1e3
        return interpolate(*tables[group], slew, load) * 1e3

    def rows(self, arc, tables, polarity, table, where, points):
        # points are (kind, slew_ns, load_pf)
        index_1, index_2, values = table
        rows = []
        for kind, slew, load in points:
            table_ps = interpolate(index_1, index_2, values, slew, load) * 1e3
            record, _ = self.tmpw_record(arc, tables, polarity, slew, load, where, table_ps)
            measured = record is not None
            if record is None:
                record = {"tmpw_ps": table_ps, "step_ps": 1.0}
            rows.append({**self.row(arc, f"tmpw_{polarity}", where, kind, slew, load, table_ps, record["tmpw_ps"],
                                    record["step_ps"]), "measured": measured})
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
            record, point = self.tmpw_record(arc, tables, polarity, slew, load, where,
                                             self.expected_tmpw(arc, tables, polarity, slew, load), width=True)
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
            measured = measured_ps is not None
            if measured_ps is None:
                measured_ps = table_ps
            # A width trial inherits the bisection step of the tmpw that places it.
            rows.append({**self.row(arc, where.rsplit("/", 1)[1], where, kind, slew, load, table_ps, measured_ps,
                                    step_ps), "above_ns": above, "measured": measured})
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


@dataclass
class Settings:
    flow: object
    cells: list
    only_arc: object
    library: object
    exclude: dict
    left_out: list
    pending: list
    pending_path: str
    reviews: dict
    limit: int
    whole: bool
    percent: float
    picoseconds: float
    rows: dict = field(default_factory=dict)


@dataclass
class Tally:
    report: list = field(default_factory=list)
    lines: list = field(default_factory=list)
    failed: bool = False
    compared: int = 0
    skipped: int = 0


def verify_pulse(flow, cells, limit, only_arc=None, spec_path="spec/accuracy.toml", pending_path=None,
                 review_path=None, whole=False):
    pending_path = pending_path or PENDING
    spec = read_spec(spec_path)["pulse"]
    percent, picoseconds = spec["heldout_error_pct"], spec["heldout_error_ps"]
    cache = Cache(flow.verify_dir() / "pulse")
    exclude = flow.config.get("exclude", {})
    settings = Settings(flow, cells, only_arc, read_library(flow.liberty_path()), exclude,
                        exclude.get("pulse_tables", []),
                        Path(pending_path).read_text().splitlines() if Path(pending_path).is_file() else [],
                        pending_path, review_points(review_path or REVIEW_POINTS), limit, whole, percent, picoseconds)
    settings.rows = parse_rows(settings)
    models_hash = file_hash(flow.models_path)
    batch = Batch(flow, cache)

    # An output width trial starts from a measured tmpw, and a left-out width table's whole set
    # follows from its base axes' results, so collecting runs until it finds nothing new. A run
    # that would still find points after the last pass fails rather than judge on placeholders.
    simulated = 0
    for number in range(COLLECT_PASSES + 1):
        judge_tables(settings, lambda info: Judge(flow, info, cache, models_hash, percent, picoseconds, batch))
        if number == COLLECT_PASSES and batch.pending():
            raise VerifyError(f"{batch.pending()} points are still unmeasured after {COLLECT_PASSES} collecting passes")
        found = batch.run()
        simulated += found
        if not found:
            break
    ok, lines, report = judge_tables(settings, lambda info: Judge(flow, info, cache, models_hash, percent, picoseconds))
    write_json(flow.verify_dir() / "pulse.json", {"bound_pct": percent, "bound_ps": picoseconds, "points": report})
    lines[-2] = lines[-2].replace("SIMULATED", str(simulated))
    return ok, lines


def judge_tables(settings, make_judge):
    tally = Tally()
    flow = settings.flow
    known, in_library = set(), set()
    for cell in settings.cells:
        info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
        judge = make_judge(info)
        found, implied = library_arcs(settings.library, info["name"], cell)
        check_coverage(cell, implied, found, settings.exclude.get("arcs", []), settings.pending)
        cell_errors, groups_seen = [], 0
        for arc, tables in found:
            timing_key = arc_key(cell, arc.related_pin, arc.pin, arc.sense)
            pulse = bool(flow.pulse_cells([cell]))
            if pulse:
                known |= {f"{timing_key}/{group}{polarity}" for group in ("tmpw_", "pulse_width_out_")
                          for polarity in POLARITIES}
            if settings.only_arc and settings.only_arc != f"{cell}/{arc.related_pin}/{arc.pin}":
                continue
            groups_seen += 1
            for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                if name not in tables:
                    raise VerifyError(f"{cell} {arc.name}: {name} missing from the Liberty")
            if not pulse:
                stray = [name for name in tables if name.startswith(("tmpw_", "pulse_width_out_"))]
                if stray:
                    raise VerifyError(f"{timing_key}: {stray[0]} written for a cell with delay tables only")
                continue
            for polarity in POLARITIES:
                for group in (f"tmpw_{polarity}", f"pulse_width_out_{polarity}"):
                    where = f"{timing_key}/{group}"
                    if where in settings.left_out:
                        judge_left_out(settings, tally, judge, arc, tables, polarity, group, where)
                    else:
                        in_library.add(where)
                        cell_errors += judge_in_library(settings, tally, judge, arc, tables, polarity, group, where)
        if not groups_seen:
            raise VerifyError(f"{cell}: no timing group to check"
                              + (f" for {settings.only_arc}" if settings.only_arc else ""))
        if cell_errors:
            tally.lines.append(f"{cell} pulse table error histogram:")
            tally.lines += histogram(cell_errors, settings.percent, settings.picoseconds)
    check_rows(settings, in_library)
    check_review_keys(settings, known)

    lines, report = tally.lines, tally.report
    if not report:
        tally.failed = True
        lines.append("verify pulse: no point was compared, so nothing is verified")
    lines.append(f"verify pulse: {len(report)} points in {tally.compared} tables, {tally.skipped} tables left out, "
                 f"SIMULATED points simulated now, {sum(not r['pass'] for r in report)} beyond "
                 f"{settings.percent:g}% or {settings.picoseconds:g} ps")
    lines.append("verify pulse: " + ("FAIL" if tally.failed else "PASS"))
    return not tally.failed, lines, report


def parse_rows(settings):
    # Every pulse row read whole once, by its table's key, whichever cells the run judges. A width
    # table says that it is out with its tmpw table exactly when that table is out too.
    keys = [row_key(line) for line in settings.pending if line.startswith("pulse:")]
    rows = {key: find_row(key, settings.pending, settings.pending_path, settings.percent, settings.picoseconds)
            for key in keys}
    for row in rows.values():
        check_beside(settings, row)
    return rows


def check_rows(settings, in_library):
    # Every pulse row names a table that the configuration leaves out.
    for key in settings.rows:
        if key in in_library:
            raise VerifyError(f"{settings.pending_path}: row pulse:{key} is for a table that stands in the Liberty")
        if key not in settings.left_out:
            raise VerifyError(f"{settings.pending_path}: row pulse:{key} names no table left out of the library")


def check_beside(settings, row):
    timing_key, group = row.key.rsplit("/", 1)
    tmpw = f"tmpw_{group.rsplit('_', 1)[-1]}"
    out = group.startswith("pulse_width_out") and f"{timing_key}/{tmpw}" in settings.left_out
    if out and not row.beside:
        raise VerifyError(f"{settings.pending_path}: the row of {row.key} does not say that it is out with its "
                          f"{tmpw} table, which is left out")
    if row.beside and not out:
        raise VerifyError(f"{settings.pending_path}: the row of {row.key} says that it is out with its {tmpw} "
                          "table, which stands in the library")


def check_review_keys(settings, known):
    # A review point is judged under its exact key, so a misspelt one would drop out unseen.
    configured = {cell for group in settings.flow.config["cells"].values() if isinstance(group, list)
                  for cell in group}
    for key in settings.reviews:
        cell = key.split("/", 1)[0]
        if cell not in configured:
            raise VerifyError(f"review point {key} names no configured cell")
        if cell in settings.cells and key not in known:
            raise VerifyError(f"review point {key} names no pulse table of {cell}")


def judge_left_out(settings, tally, judge, arc, tables, polarity, group, where):
    # A left-out table is judged on the fit results at the misses that its row lists, and in a
    # whole-set run on its whole held-out set, which must find exactly those misses.
    flow = settings.flow
    cell = judge.info["cell"]
    width = group.startswith("pulse_width_out")
    rows_of = judge.width_rows if width else judge.rows
    if group in tables:
        raise VerifyError(f"{where} is to be left out but stands in the Liberty")
    if where not in settings.rows:
        raise VerifyError(f"{where} is left out but has no row in {settings.pending_path}")
    tally.skipped += 1
    row = settings.rows[where]
    if width and not builds_width(flow, cell, arc.to_dict(), polarity):
        tally.lines.append(f"{where}: left out with {row.beside} and not built in the {flow.cell_set} set; "
                           f"make library measures its row's {row.bad} listed misses")
        return
    table = fit_table(flow, cell, arc.name, group)
    axes = table[:3] if width else table[:2]
    design = training_points(flow, cell, arc.name, polarity, width)
    chosen = table_points(table[0], table[1], 0, design, settings.reviews.get(where, []), where,
                          table[2] if width else None)
    known = [point[1:] for point in chosen]

    # Listed misses
    rows = rows_of(arc, tables, polarity, table, where,
                   [("listed", *on_points(miss[0], known, axes)) for miss in row.misses])
    for miss, measured in zip(row.misses, rows):
        reason = stale(miss, measured, settings.percent, settings.picoseconds)
        if reason:
            tally.failed = True
            tally.lines.append(f"{where}: listed miss at {point_text(miss[0])} {reason}: {miss_text(measured)}"
                               "  STALE ROW")
    tally.lines.append(f"{where}: left out; {len(rows)} listed misses measured again")
    listed_points = {miss[0] for miss in row.misses}
    others = [("review", *point) for point in settings.reviews.get(where, []) if point not in listed_points]
    for measured in rows_of(arc, tables, polarity, table, where, others):
        tally.lines.append(f"  review point, not listed: {miss_text(measured)}, "
                           f"{'within' if measured['pass'] else 'beyond'} the bound")
    if not settings.whole:
        return

    # A width table is first judged on the held-out points of its base axes and its off-grid
    # points. Any miss there keeps it out, and only a table with none is measured on the points
    # that refinement added. A width table out with its tmpw table is measured the same way, each
    # point at the tmpw bisected there, and stays out with its count whatever it finds.
    first = base_points(flow, cell, arc.name, polarity, chosen) if width else chosen
    rows = rows_of(arc, tables, polarity, table, where, first)
    bad = [r for r in rows if not r["pass"]]
    base_only = False
    if len(first) < len(chosen):
        if not bad and all(r["measured"] for r in rows):
            rows = rows_of(arc, tables, polarity, table, where, chosen)
            bad = [r for r in rows if not r["pass"]]
        else:
            base_only = True
    scope = (f"held-out set on the base axes and off the grid ({len(chosen) - len(first)} added points not measured)"
             if base_only else "whole held-out set")
    tally.lines.append(f"  {scope}: " + summary(where, rows))
    if bad:
        tally.lines.append(f"  row: misses: {'; '.join(miss_text(r) for r in bad)}")
    else:
        tally.lines.append("  row: no miss; " + (f"stays out with {row.beside}" if row.beside else
                                                 "the table can go back into the library"))
    for problem in row_disagreements(row, rows, bad, base_only):
        tally.failed = True
        tally.lines.append(f"{where}: {problem}  STALE ROW")


def judge_in_library(settings, tally, judge, arc, tables, polarity, group, where):
    # A table in the library is judged on its held-out points, off-grid points and review points.
    width = group.startswith("pulse_width_out")
    rows_of = judge.width_rows if width else judge.rows
    if group not in tables:
        raise VerifyError(f"{judge.info['cell']} {arc.name}: {group} missing from the Liberty")
    table = tables[group]
    if len(table) != (4 if width else 3):
        raise VerifyError(f"{where}: table has {len(table) - 1} axes, not {3 if width else 2}")
    design = training_points(settings.flow, judge.info["cell"], arc.name, polarity, width)
    rows = rows_of(arc, tables, polarity, table, where,
                   table_points(table[0], table[1], settings.limit, design, settings.reviews.get(where, []), where,
                                table[2] if width else None))
    tally.report += rows
    tally.compared += 1
    missed = any(not r["pass"] for r in rows)
    tally.failed |= missed
    tally.lines.append(summary(where, rows) + ("  FAIL" if missed else ""))
    for row in rows:
        if not row["pass"]:
            tally.lines.append(f"  miss ({row['kind']}): {miss_text(row)}")
    return [(row["error_ps"], row["ngspice_ps"], not row["pass"]) for row in rows]
