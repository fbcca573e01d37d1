import warnings

import numpy as np

from .design import POLARITIES, WIDTH_SLEWS
from .flow import read_json
from .refine import covariate_points, linear, midpoint
from .simulate import run_jobs
from .surrogate import RAMP_REFERENCE, FitError, bound_ratio, check_training_fraction, lead_edge

# Columns of a site, one slew and load of the table, in ns: the ramp, the output transitions of
# the edges that lead and trail the output pulse, tmpw, the long-pulse shift c (the trailing
# edge's delay less the leading edge's) and the knee, ln(-ln F) at the smallest width.
RAMP, LEAD, TRAIL, TMPW, SHIFT, KNEE = range(6)
# F at the smallest width is held inside this margin of 0 and 1, where ln(-ln F) is finite.
KNEE_MARGIN = 1e-3
REFINE_CAP = 8


# GAUSSIAN PROCESS

def gaussian_process(features, target, smoothness):
    from sklearn.exceptions import ConvergenceWarning
    from sklearn.gaussian_process import GaussianProcessRegressor
    from sklearn.gaussian_process.kernels import ConstantKernel, Matern, WhiteKernel
    kernel = (ConstantKernel(1.0, (1e-3, 1e3)) * Matern(np.ones(features.shape[1]), (1e-2, 1e3), nu=smoothness)
              + WhiteKernel(1e-4, (1e-8, 1e-1)))
    # Fixed restarts and seed: the same training points give the same table every run. A length
    # scale at its upper bound only means that the feature barely matters, so that warning is
    # not shown.
    with warnings.catch_warnings():
        warnings.simplefilter("ignore", ConvergenceWarning)
        return GaussianProcessRegressor(kernel, n_restarts_optimizer=2, random_state=0).fit(features, target)


def held_mean(process, features, target, points):
    # The posterior mean with the fitted kernel held, for another set of training rows.
    matrix = process.kernel_(features) + process.alpha * np.eye(len(features))
    return process.kernel_(points, features) @ np.linalg.solve(matrix, target)


def inverse_leave_one_out(process, features, target):
    # Closed form with the kernel held: the left-out mean at row i is y_i - [K^-1 y]_i / [K^-1]_ii.
    inverse = np.linalg.inv(process.kernel_(features) + process.alpha * np.eye(len(features)))
    return target - (inverse @ target) / np.diag(inverse)


class Scaled:
    # A process on a target scaled to unit spread, and to zero mean unless a prior mean is given.
    # ln F takes a prior mean of 0: far from the training points a process returns to its mean,
    # and F = 1, the long-pulse line, is where the output width goes there. Returning to the mean
    # of the training points instead put F near 0.5 between the last trained width and the anchor.

    def __init__(self, features, target, smoothness=2.5, mean=None):
        self.mean = float(np.mean(target)) if mean is None else mean
        self.scale = float(np.sqrt(np.mean((target - self.mean) ** 2))) or 1.0
        self.features, self.target = features, (target - self.mean) / self.scale
        self.process = gaussian_process(features, self.target, smoothness)

    def predict(self, features):
        return self.process.predict(features) * self.scale + self.mean

    def leave_one_out(self):
        return inverse_leave_one_out(self.process, self.features, self.target) * self.scale + self.mean

    def held(self, features, target, points):
        return held_mean(self.process, features, (target - self.mean) / self.scale, points) * self.scale + self.mean


# FEATURES

def long_width(sites, above):
    # u + T, the output width of a long pulse, T being tmpw plus the shift.
    width = above + sites[:, TMPW] + sites[:, SHIFT]
    if np.any(width <= 0):
        raise FitError("the long-pulse output width u + T is not positive at a point of the table")
    return width


def knee_value(width_out, sites, first):
    share = np.clip(width_out / long_width(sites, first), KNEE_MARGIN, 1.0 - KNEE_MARGIN)
    return np.log(-np.log(share))


def site_features(sites, first):
    return np.stack([np.log(sites[:, RAMP] / RAMP_REFERENCE), np.log(sites[:, LEAD]), np.log(sites[:, TRAIL]),
                     np.log(first + sites[:, TMPW] + sites[:, SHIFT])], axis=1)


class Candidate:
    # ln F, F being the output width over u + T, as a Matern 3/2 process on the width features, the
    # site's features and the knee, ln(-ln F) at the smallest width, so that the knee's scale at
    # each site comes from its own measured point and the process shares only the shape. The
    # width enters as ln u, as ln u with ln(u / (t_lead + T)), or as the latter alone. The ratio
    # measures the width against the time that the output needs to rise and settle.
    smoothness = 1.5

    def __init__(self, name, width_features):
        self.name, self.width_features = name, width_features

    def features(self, sites, above, first):
        log_above = np.log(above)
        ratio = log_above - np.log(sites[:, LEAD] + sites[:, TMPW] + sites[:, SHIFT])
        columns = {"ln u": log_above, "ln u over settling": ratio}
        width = np.stack([columns[name] for name in self.width_features], axis=1)
        return np.concatenate([width, site_features(sites, first), sites[:, KNEE:KNEE + 1]], axis=1)


CANDIDATES = [Candidate("knee process on ln u", ["ln u"]),
              Candidate("knee process on ln u and the settling ratio", ["ln u", "ln u over settling"]),
              Candidate("knee process on the settling ratio", ["ln u over settling"])]
# The long-pulse line enters the fit at this multiple of the largest width, beyond the axis, so
# that the largest width stays an ordinary held-out point.
ANCHOR_SCALE = 1.5


# ONE TABLE

class WidthFit:
    # sites holds the base sites' columns but the knee, shape (slews, loads, 5); design the
    # (slew, load, width) indices of the measured points and measured their output widths in ns.
    # Every base site enters as F = 1 at the anchor, from the long-pulse line.

    def __init__(self, sites, axis, design, measured, percent, picoseconds, candidates=None):
        self.axis, self.first = np.asarray(axis, dtype=float), float(axis[0])
        shape = sites.shape[:2]
        flat = np.asarray(sites, dtype=float).reshape(-1, KNEE)
        self.design, self.measured = [tuple(point) for point in design], np.asarray(measured, dtype=float)
        smallest = {(a, j): w for (a, j, k), w in zip(self.design, self.measured) if k == 0}
        missing = [(a, j) for a in range(shape[0]) for j in range(shape[1]) if (a, j) not in smallest]
        if missing:
            raise FitError(f"base sites {missing[:4]} have no point at the smallest width")
        order = [smallest[(a, j)] for a in range(shape[0]) for j in range(shape[1])]
        self.base_knee = knee_value(np.array(order), flat, self.first)
        self.sites = np.concatenate([flat, self.base_knee[:, None]], axis=1)
        self.shape = shape
        self.knee_model = Scaled(site_features(self.sites, self.first), self.base_knee)

        # TRAINING ROWS
        site_of = lambda a, j: a * shape[1] + j
        self.rows = np.array([site_of(a, j) for a, j, _ in self.design] + list(range(len(flat))))
        self.anchor = ANCHOR_SCALE * self.axis[-1]
        self.above = np.array([self.axis[k] for _, _, k in self.design] + [self.anchor] * len(flat))
        width_out = np.concatenate([self.measured, long_width(self.sites, self.anchor)])
        self.target = np.log(width_out / long_width(self.sites[self.rows], self.above))
        self.first_rows = [n for n, (_, _, k) in enumerate(self.design) if k == 0]

        # CHOICE BY LEAVE-ONE-OUT
        scored = []
        for candidate in candidates or CANDIDATES:
            model = Scaled(candidate.features(self.sites[self.rows], self.above, self.first), self.target,
                           candidate.smoothness, 0.0)
            predicted = self.leave_one_out(candidate, model)
            ratios = bound_ratio(predicted, self.measured, percent, picoseconds)
            ratios = np.where(np.isfinite(ratios), ratios, np.inf)
            scored.append((float(np.sqrt(np.mean(ratios ** 2))), float(ratios.max()), candidate, model))
        scored.sort(key=lambda entry: entry[0])
        if not np.isfinite(scored[0][0]):
            raise FitError(f"no output width model fits the {len(self.measured)} training points")
        _, _, self.candidate, self.model = scored[0]
        self.scores = [{"model": c.name, "loo_rms_bound": rms, "loo_worst_bound": worst} for rms, worst, c, _ in scored]

    def leave_one_out(self, candidate, model):
        # Output widths at the measured points, each from a fit without it. Leaving out a point at
        # the smallest width also takes that site's knee from the knee model's fit without it, on
        # every row of the site, since the knee is that point's value.
        count = len(self.measured)
        target = model.leave_one_out()[:count]
        knees = self.knee_model.leave_one_out()
        for n in self.first_rows:
            site = self.rows[n]
            sites = self.sites[self.rows].copy()
            sites[self.rows == site, KNEE] = knees[site]
            keep = np.arange(len(self.rows)) != n
            features = candidate.features(sites, self.above, self.first)
            target[n] = model.held(features[keep], self.target[keep], features[n: n + 1])[0]
        return np.exp(target) * long_width(self.sites[self.rows[:count]], self.above[:count])

    def knees(self, sites):
        # The knee model's value at each site. Sites keeps the measured knee at the base sites.
        return self.knee_model.predict(site_features(np.asarray(sites, dtype=float), self.first))

    def predict(self, sites, above):
        # sites with all six columns, one row per point.
        features = self.candidate.features(sites, above, self.first)
        return np.exp(self.model.predict(features)) * long_width(sites, above)


# SITES

class Sites:
    # The six columns at any slew and load of one table. Base sites hold the measured tmpw and
    # knee; elsewhere tmpw comes from the tmpw table's model and the knee from the knee model.
    # Delays and transitions always come from nominal decks at the site itself.

    def __init__(self, flow, name, lead, base, fit, tmpw_model, tmpw_covariate, tmpw_base):
        self.flow, self.name, self.fit = flow, name, fit
        self.lead, self.trail = lead, "fall" if lead == "rise" else "rise"
        self.base = base
        self.tmpw_model, self.tmpw_covariate, self.tmpw_base = tmpw_model, tmpw_covariate, tmpw_base

    def wanted(self, points):
        # The nominal points that the columns at these sites read.
        other = [point for point in points if point not in self.base]
        return set(points) | set(covariate_points(other, self.tmpw_base))

    def rows(self, nominal_points, points):
        get = lambda table, s, l: nominal_points.get(self.name, table, s, l)
        rows = np.zeros((len(points), 6))
        other = []
        for n, (s, l) in enumerate(points):
            if (s, l) in self.base:
                rows[n] = self.base[(s, l)]
                continue
            rows[n, :TMPW] = [self.flow.header.ramp_time(s), get(f"{self.lead}_transition", s, l),
                              get(f"{self.trail}_transition", s, l)]
            rows[n, SHIFT] = get(f"cell_{self.trail}", s, l) - get(f"cell_{self.lead}", s, l)
            other.append(n)
        if other:
            x = np.array([self.tmpw_covariate(nominal_points, *points[n]) for n in other])
            rows[other, TMPW] = self.tmpw_model.predict(x)
            rows[other, KNEE] = self.fit.knees(rows[other])
        return rows


# REFINEMENT ON THREE AXES

class WidthRefinement:
    # The output width table on its own axes. Each round checks the midpoint of every interval of
    # every axis along every grid line of the other two, as the tmpw tables do on theirs, and adds
    # the midpoints where linear reading of the surrogate misses it by more than half the bound.

    AXES = ("slew", "load", "width")

    def __init__(self, name, fit, sites, axes, measured, percent, picoseconds, cap=REFINE_CAP):
        self.name, self.fit, self.sites = name, fit, sites
        self.axes = [sorted(float(v) for v in axis) for axis in axes]
        self.measured = dict(measured)
        self.percent, self.picoseconds, self.cap = percent, picoseconds / 1e3, cap
        self.added = [0, 0, 0]
        self.settled = False
        self.capped = []

    def needs(self):
        slews, loads, _ = self.axes
        middle = lambda values: [midpoint(a, b) for a, b in zip(values, values[1:])]
        return ([(s, l) for s in slews + middle(slews) for l in loads]
                + [(s, l) for s in slews for l in middle(loads)])

    def surface(self, nominal_points, slews, loads, widths):
        points = [(s, l) for s in slews for l in loads]
        rows = self.sites.rows(nominal_points, points)
        count = len(widths)
        values = self.fit.predict(np.repeat(rows, count, axis=0), np.tile(np.asarray(widths, dtype=float),
                                                                          len(points)))
        return values.reshape(len(slews), len(loads), count)

    def misses(self, nominal_points):
        own = self.surface(nominal_points, *self.axes)
        found = {}
        for axis in range(3):
            values = self.axes[axis]
            middle = [midpoint(a, b) for a, b in zip(values, values[1:])]
            if not middle:
                continue
            axes = list(self.axes)
            axes[axis] = middle
            truth = np.moveaxis(self.surface(nominal_points, *axes), axis, 0)
            ends = np.moveaxis(own, axis, 0)
            for n, (a, b) in enumerate(zip(values, values[1:])):
                table = linear(a, b, ends[n], ends[n + 1], middle[n])
                bound = np.maximum(self.percent / 100 * np.abs(truth[n]), self.picoseconds)
                ratio = float(np.max(np.abs(table - truth[n]) / (0.5 * bound)))
                if ratio > 1:
                    found[(axis, a, b)] = ratio
        return found

    def split(self, found):
        grew = False
        for axis in range(3):
            mine = sorted(((ratio, a, b) for (kind, a, b), ratio in found.items() if kind == axis), reverse=True)
            room = max(self.cap - self.added[axis], 0)
            new = [midpoint(a, b) for _, a, b in mine[:room]]
            for ratio, a, b in mine[room:]:
                self.capped.append(f"{self.name}: {self.AXES[axis]} interval {a:.4g} to {b:.4g} still needs a point "
                                   f"({ratio / 2:.2f} of the bound at its midpoint) with the axis at its cap of "
                                   f"{self.cap} added points")
            self.added[axis] += len(new)
            self.axes[axis] = sorted(self.axes[axis] + new)
            grew |= bool(new)
        self.settled = not grew

    def table(self, nominal_points):
        values = self.surface(nominal_points, *self.axes)
        index = [{v: n for n, v in enumerate(axis)} for axis in self.axes]
        design = []
        for (s, l, w), value in self.measured.items():
            point = (index[0][s], index[1][l], index[2][w])
            values[point] = value
            design.append(list(point))
        return {"index_1": self.axes[0], "index_2": self.axes[1], "index_3": self.axes[2],
                "values": values.tolist(), "added": list(self.added), "capped": self.capped}, sorted(design)


def refine_widths(nominal_points, refinements):
    # refinements: (name known to nominal_points, WidthRefinement). Each round fetches the sites
    # that the next check reads in one pool. Returns the nominal points simulated.
    simulated = 0
    while True:
        active = [(name, r) for name, r in refinements if not r.settled]
        if not active:
            return simulated
        wanted = {}
        for name, r in active:
            wanted.setdefault(name, set()).update(r.sites.wanted(r.needs()))
        # These decks take a tag of their own, so that the run records tell them from the tmpw
        # refinement's. The tag names only the deck folder and the record label; the decks and
        # results are the same.
        simulated += nominal_points.fetch(wanted, "width_nominal")
        for _, r in active:
            r.split(r.misses(nominal_points))


# TRAINING RECORDS

FIELDS = {"slew_index", "load_index", "width_index", "width_out"}


def width_records(train, arc_name, polarity, fraction, where):
    # The width stage's record of one table. Any design is taken that puts a point at the smallest
    # width of every base site and holds at most the training fraction of the base grid.
    try:
        record = train["output_width"][arc_name][polarity]
        points = record["points"]
        shape = (len(record["index_1"]), len(record["index_2"]), len(record["index_3"]))
        tmpw = np.asarray(record["tmpw"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise FitError(f"{where}: the width results hold no output width training points") from None
    if tmpw.shape != shape[:2] or not np.all(np.isfinite(tmpw)) or not points:
        raise FitError(f"{where}: output width training record does not match its axes")
    design = []
    for point in points:
        if not isinstance(point, dict) or set(point) != FIELDS:
            raise FitError(f"{where}: output width point {point!r} does not hold exactly {sorted(FIELDS)}")
        index = tuple(point[name] for name in ("slew_index", "load_index", "width_index"))
        value = point["width_out"]
        if not (all(isinstance(i, int) and 0 <= i < n for i, n in zip(index, shape))
                and isinstance(value, (int, float)) and np.isfinite(value) and value > 0):
            raise FitError(f"{where}: output width point {point!r} lies off the axes or holds no width")
        design.append(index)
    if len(set(design)) != len(design):
        raise FitError(f"{where}: an output width training point is listed twice")
    missing = [(a, j) for a in range(shape[0]) for j in range(shape[1]) if (a, j, 0) not in design]
    if missing:
        raise FitError(f"{where}: base site (slew {missing[0][0]}, load {missing[0][1]}) has no training point at "
                       f"the smallest width")
    check_training_fraction(len(design), int(np.prod(shape)), fraction, where)
    return record, design


# STAGE

def fit_job(job):
    from threadpoolctl import threadpool_limits
    # One BLAS thread, so that the optimiser takes the same path on a machine of any size and
    # a left-out table's listed errors stay put.
    with threadpool_limits(1):
        return WidthFit(*job)


def base_columns(flow, arc, polarity, nominal, record, where):
    # The five columns of every base site but the knee, from the nominal tables, since the base
    # slews and loads are points of the nominal grid.
    if (list(record["index_1"]) != [nominal["index_1"][i] for i in WIDTH_SLEWS]
            or list(record["index_2"]) != list(nominal["index_2"])):
        raise FitError(f"{where}: the output width record's slews and loads are not those of the nominal grid")
    lead = lead_edge(flow, arc, polarity)
    trail = "fall" if lead == "rise" else "rise"
    timing = {name: np.asarray(values, dtype=float) for name, values in nominal["timing"][arc["name"]].items()}
    return np.array([[[flow.header.ramp_time(nominal["index_1"][i]), timing[f"{lead}_transition"][i, j],
                       timing[f"{trail}_transition"][i, j], record["tmpw"][a][j],
                       timing[f"cell_{trail}"][i, j] - timing[f"cell_{lead}"][i, j]]
                      for j in range(len(nominal["index_2"]))] for a, i in enumerate(WIDTH_SLEWS)])


def fit_widths(flow, cells, nominal_points, tmpw_models, percent, picoseconds, fraction):
    # tmpw_models maps (cell, arc name, polarity) to the tmpw table's model, covariate and base
    # site. Returns per cell the tables, models and designs of the output width tables, and the
    # nominal points simulated for their refinement.
    tables, jobs = [], []
    for cell in cells:
        arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
        nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
        train = read_json(flow.corner_dir(cell) / "width_train.json", "width")
        for arc in arcs:
            for polarity in POLARITIES:
                where = f"{cell} {arc['name']} pulse_width_out_{polarity}"
                record, design = width_records(train, arc["name"], polarity, fraction, where)
                measured = {(p["slew_index"], p["load_index"], p["width_index"]): p["width_out"]
                            for p in record["points"]}
                t = {"cell": cell, "arc": arc, "polarity": polarity, "name": (cell, arc["name"]), "where": where,
                     "record": record, "design": design, "lead": lead_edge(flow, arc, polarity),
                     "columns": base_columns(flow, arc, polarity, nominal, record, where),
                     "measured": [measured[point] for point in design]}
                tables.append(t)
                jobs.append((t["columns"], record["index_3"], design, t["measured"], percent, picoseconds))

    refinements = []
    for t, fit in zip(tables, run_jobs(fit_job, jobs, flow.jobs, "fit width")):
        record = t["record"]
        t["fit"] = fit
        knees = fit.base_knee.reshape(fit.shape)
        base = {(s, l): list(t["columns"][a, j]) + [knees[a, j]]
                for a, s in enumerate(record["index_1"]) for j, l in enumerate(record["index_2"])}
        model, covariate, tmpw_base = tmpw_models[(t["cell"], t["arc"]["name"], t["polarity"])]
        sites = Sites(flow, t["name"], t["lead"], base, fit, model, covariate, tmpw_base)
        measured = {(record["index_1"][a], record["index_2"][j], record["index_3"][k]): value
                    for (a, j, k), value in zip(t["design"], t["measured"])}
        axes = (record["index_1"], record["index_2"], record["index_3"])
        refinements.append((t["name"], WidthRefinement(t["where"], fit, sites, axes, measured, percent, picoseconds)))
    simulated = refine_widths(nominal_points, refinements)

    results = {}
    for t, (_, refinement) in zip(tables, refinements):
        table, design = refinement.table(nominal_points)
        size = len(table["index_1"]) * len(table["index_2"]) * len(table["index_3"])
        check_training_fraction(len(design), size, fraction, t["where"])
        entry = results.setdefault(t["cell"], {"tables": {}, "models": {}, "design": {}, "capped": []})
        entry["tables"].setdefault(t["arc"]["name"], {})[f"pulse_width_out_{t['polarity']}"] = table
        entry["models"].setdefault(t["arc"]["name"], {})[t["polarity"]] = {
            "model": t["fit"].candidate.name, "scores": t["fit"].scores}
        entry["design"].setdefault(t["arc"]["name"], {})[t["polarity"]] = design
        entry["capped"] += table["capped"]
    return results, simulated
