import hashlib

import numpy as np

from . import decks
from .flow import file_hash, linear, midpoint, read_json, write_json
from .nominal import measure_points, split_intervals


def key(slew, load):
    return f"{slew:.9g}|{load:.9g}"


# NOMINAL VALUES AT ANY POINT

def source_key(flow, cell):
    # Stored results hold only while the netlist, the deck, the models and the step are unchanged.
    digest = hashlib.sha256()
    for part in (flow.netlist_path(cell).read_text(), decks.template_text("nominal"), file_hash(flow.models_path),
                 flow.kit.section, str(flow.config["deck"]["nominal_step"]), f"{flow.header.temperature:g}",
                 f"{flow.header.vdd:g}"):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


class NominalPoints:
    # Delays and transitions on the grid come from the nominal stage; anywhere else they come
    # from fresh nominal decks, which NominalSet runs, kept in refine_nominal.json so that a
    # second fit reuses them.

    def __init__(self, flow, info, arcs, nominal):
        self.flow, self.info = flow, info
        self.arcs = {arc["name"]: arc for arc in arcs}
        self.max_load = nominal["max_capacitance"]
        self.path = flow.corner_dir(info["cell"]) / "refine_nominal.json"
        self.source = source_key(flow, info["cell"])
        stored = read_json(self.path, "fit") if self.path.is_file() else {}
        if stored.get("source") != self.source:
            stored = {}
        self.values = {name: dict(stored.get("values", {}).get(name, {})) for name in self.arcs}
        for name in self.arcs:
            tables = nominal["timing"][name]
            for i, slew in enumerate(nominal["index_1"]):
                for j, load in enumerate(nominal["index_2"]):
                    self.values[name][key(slew, load)] = {t: tables[t][i][j] for t in tables}

    def missing(self, wanted):
        # wanted maps an arc name to (slew, load) points; the ones not known yet, as requests.
        requests = []
        for name, points in wanted.items():
            points = sorted({(s, l) for s, l in points if key(s, l) not in self.values[name]})
            if points:
                requests.append((self.arcs[name], points, self.info, self.max_load))
        return requests

    def store(self, requests, results):
        for (arc, points, _, _), tables in zip(requests, results):
            for k, (slew, load) in enumerate(points):
                self.values[arc["name"]][key(slew, load)] = {t: tables[t][k] for t in tables}
        write_json(self.path, {"source": self.source, "values": self.values})

    def get(self, name, table, slew, load):
        return self.values[name][key(slew, load)][table]


# ONE TABLE

class TableRefinement:
    # A pulse table on its own axes. The surrogate gives the values at added points, and the
    # base values (the measured ones at training points) stay where they are.

    def __init__(self, name, model, covariate, slews, loads, base, percent, picoseconds, cap):
        self.name, self.model, self.covariate = name, model, covariate
        self.slews, self.loads = list(slews), list(loads)
        self.values = {(s, l): float(base[i][j]) for i, s in enumerate(slews) for j, l in enumerate(loads)}
        self.percent, self.picoseconds, self.cap = percent, picoseconds / 1e3, cap
        self.added = {"slew": 0, "load": 0}
        self.settled = False
        self.capped = {}

    def candidates(self):
        # Interval midpoints along every grid line of the other axis.
        points = [(midpoint(a, b), l) for a, b in zip(self.slews, self.slews[1:]) for l in self.loads]
        return points + [(s, midpoint(a, b)) for s in self.slews for a, b in zip(self.loads, self.loads[1:])]

    def predict(self, nominal, points):
        if not points:
            return np.zeros(0)
        x = np.array([self.covariate(nominal, s, l) for s, l in points])
        return self.model.predict(x)

    def misses(self, nominal):
        # Intervals where linear interpolation along the grid line misses the surrogate at the
        # midpoint by more than half of the bound, with the worst ratio of each.
        # Both ends are read from the surrogate too, not from the table. A training point holds
        # its measured value, and where that lies off the surrogate every later midpoint would be
        # drawn toward it until the axis reached its cap.
        found = {}
        own = dict(zip(self.values, self.predict(nominal, list(self.values))))
        lines = [("slew", self.slews, [(lambda m, l=l: (m, l)) for l in self.loads])]
        lines.append(("load", self.loads, [(lambda m, s=s: (s, m)) for s in self.slews]))
        for axis, values, places in lines:
            for a, b in zip(values, values[1:]):
                mid = midpoint(a, b)
                truth = self.predict(nominal, [place(mid) for place in places])
                for place, value in zip(places, truth):
                    table = linear(a, b, own[place(a)], own[place(b)], mid)
                    ratio = abs(table - value) / (0.5 * max(self.percent / 100 * abs(value), self.picoseconds))
                    if ratio > 1:
                        found[(axis, a, b)] = max(found.get((axis, a, b), 0.0), ratio)
        return found

    def split(self, found):
        # Returns the new grid points.
        new, capped = split_intervals(self.name, found, self.added, self.cap)
        self.capped.update(capped)
        self.slews = sorted(self.slews + new["slew"])
        self.loads = sorted(self.loads + new["load"])
        self.settled = not (new["slew"] or new["load"])
        return [(s, l) for s in self.slews for l in self.loads if (s, l) not in self.values]

    def extend(self, slews, loads):
        # Puts the given slews and loads on the axes, counted as added points, and returns the
        # grid points that now need a value.
        new = {"slew": sorted(set(slews) - set(self.slews)), "load": sorted(set(loads) - set(self.loads))}
        for axis in new:
            self.added[axis] += len(new[axis])
        self.slews = sorted(self.slews + new["slew"])
        self.loads = sorted(self.loads + new["load"])
        return [(s, l) for s in self.slews for l in self.loads if (s, l) not in self.values]

    def hold(self, points, values):
        for point, value in zip(points, values):
            self.values[point] = float(value)

    def fill(self, nominal, points):
        for (s, l), value in zip(points, self.predict(nominal, points)):
            self.values[(s, l)] = float(value)

    def table(self):
        return {"index_1": self.slews, "index_2": self.loads,
                "values": [[self.values[(s, l)] for l in self.loads] for s in self.slews],
                "added_slews": self.added["slew"], "added_loads": self.added["load"],
                "capped": sorted(self.capped.values())}


def covariate_points(points, base):
    # The covariates at (s, l) need the nominal values at (s, l), at the smallest load of the
    # row and at the fastest slew of the column; base is the (fastest slew, smallest load).
    base_slew, base_load = base
    return list(points) + [(s, base_load) for s, _ in points] + [(base_slew, l) for _, l in points]


class NominalSet:
    # NominalPoints of several cells, fetched in one pool; names are (cell, arc name).

    def __init__(self, members):
        self.members = members

    def fetch(self, wanted, tag="nominal"):
        split = {}
        for (cell, name), points in wanted.items():
            split.setdefault(cell, {})[name] = points
        requests, owners = [], []
        for cell, part in split.items():
            mine = self.members[cell].missing(part)
            requests += mine
            owners += [cell] * len(mine)
        if not requests:
            return 0
        member = next(iter(self.members.values()))
        results = measure_points(member.flow, None, requests, None, "refine", tag)
        for cell in split:
            chosen = [(request, result) for request, result, owner in zip(requests, results, owners) if owner == cell]
            if chosen:
                self.members[cell].store([r for r, _ in chosen], [t for _, t in chosen])
        return sum(len(points) for _, points, _, _ in requests)

    def get(self, name, table, slew, load):
        cell, arc_name = name
        return self.members[cell].get(arc_name, table, slew, load)


def refine(nominal_points, tables, bases):
    # tables: (name, TableRefinement), where name is what nominal_points knows the arc by, and
    # bases gives each name its fastest slew and smallest load. Rounds run until every table is
    # settled.
    # Each round fetches, in one pool, the values at the points just added and at the
    # midpoints that the next round checks.
    wanted = {}
    for name, t in tables:
        wanted.setdefault(name, set()).update(covariate_points(t.candidates(), bases[name]))
    simulated = nominal_points.fetch(wanted)
    while True:
        active = [(name, t) for name, t in tables if not t.settled]
        if not active:
            return simulated
        fills, wanted = [], {}
        for name, t in active:
            points = t.split(t.misses(nominal_points))
            fills.append((name, t, points))
            if not t.settled:
                wanted.setdefault(name, set()).update(covariate_points(points + t.candidates(), bases[name]))
        simulated += nominal_points.fetch(wanted)
        for name, t, points in fills:
            t.fill(nominal_points, points)
