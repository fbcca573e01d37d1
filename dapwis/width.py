import warnings

import numpy as np

from .design import POLARITIES, WIDTH_SLEWS, builds_width
from .flow import linear, midpoint, read_json
from .pulse import expecting, measure_sites, settings_at
from .refine import covariate_points
from .simulate import run_jobs
from .surrogate import RAMP_REFERENCE, FitError, bound_ratio, check_training_fraction, lead_edge
from .verify.interpolation import interpolate

# Columns of a site, one slew and load of the table, in ns: the ramp, the output transitions of
# the edges that lead and trail the output pulse, tmpw, the long-pulse shift c (the trailing
# edge's delay less the leading edge's) and the knee, ln(-ln F) at the smallest width.
RAMP, LEAD, TRAIL, TMPW, SHIFT, KNEE = range(6)
# F at the smallest width is held inside this margin of 0 and 1, where ln(-ln F) is finite.
KNEE_MARGIN = 1e-3
# Added points an axis may gain: the slew and load axes, whose sites are measured, and the width axis.
SITE_CAP = 12
WIDTH_CAP = 8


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
    # added holds the sites that refinement added, each as its five columns and its measured
    # output widths by width index, the smallest width among them. Every site enters as F = 1 at
    # the anchor, from the long-pulse line.

    def __init__(self, sites, axis, design, measured, percent, picoseconds, candidates=None, added=(), score=True):
        self.axis, self.first = np.asarray(axis, dtype=float), float(axis[0])
        shape = sites.shape[:2]
        base = np.asarray(sites, dtype=float).reshape(-1, KNEE)
        self.design, self.measured = [tuple(point) for point in design], np.asarray(measured, dtype=float)
        smallest = {(a, j): w for (a, j, k), w in zip(self.design, self.measured) if k == 0}
        missing = [(a, j) for a in range(shape[0]) for j in range(shape[1]) if (a, j) not in smallest]
        if missing:
            raise FitError(f"base sites {missing[:4]} have no point at the smallest width")
        order = [smallest[(a, j)] for a in range(shape[0]) for j in range(shape[1])]
        self.base_knee = knee_value(np.array(order), base, self.first)
        self.shape = shape

        # ADDED SITES
        site_of = lambda a, j: a * shape[1] + j
        points = [(site_of(a, j), k) for a, j, k in self.design]
        values = list(self.measured)
        extra, extra_first = [], []
        for number, (columns, widths) in enumerate(added, start=len(base)):
            if 0 not in widths:
                raise FitError(f"added site {number - len(base)} has no point at the smallest width")
            extra.append(columns)
            extra_first.append(widths[0])
            for k, value in sorted(widths.items()):
                points.append((number, k))
                values.append(value)
        flat = np.concatenate([base, np.asarray(extra, dtype=float).reshape(-1, KNEE)])
        knees = np.concatenate([self.base_knee, knee_value(np.array(extra_first), flat[len(base):], self.first)])
        self.sites = np.concatenate([flat, knees[:, None]], axis=1)
        self.measured = np.asarray(values, dtype=float)
        self.knee_model = Scaled(site_features(self.sites, self.first), knees)

        # TRAINING ROWS
        self.rows = np.array([site for site, _ in points] + list(range(len(flat))))
        self.anchor = ANCHOR_SCALE * self.axis[-1]
        self.above = np.array([self.axis[k] for _, k in points] + [self.anchor] * len(flat))
        width_out = np.concatenate([self.measured, long_width(self.sites, self.anchor)])
        self.target = np.log(width_out / long_width(self.sites[self.rows], self.above))
        self.first_rows = [n for n, (_, k) in enumerate(points) if k == 0]

        # A refit with the added sites keeps the variant that leave-one-out chose on the base design,
        # since scoring every fold again would cost more than the sites' ngspice runs.
        if not score:
            self.candidate = candidates[0]
            self.model = Scaled(self.candidate.features(self.sites[self.rows], self.above, self.first), self.target,
                                self.candidate.smoothness, 0.0)
            self.scores = []
            return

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
    # The six columns at any slew and load of one table. Measured sites hold their bisected tmpw
    # and measured knee. Elsewhere the knee comes from the knee model, and tmpw from the
    # placement reading that the refinement sets, or without one from the tmpw table's model.
    # Delays and transitions always come from nominal decks at the site itself.

    def __init__(self, flow, name, lead, fit, keys, tmpw_model, tmpw_covariate, tmpw_base):
        self.flow, self.name = flow, name
        self.lead, self.trail = lead, "fall" if lead == "rise" else "rise"
        self.tmpw_model, self.tmpw_covariate, self.tmpw_base = tmpw_model, tmpw_covariate, tmpw_base
        self.placement = None
        self.update(fit, keys)

    def update(self, fit, keys):
        # keys name the fit's sites in its order: the base sites, then the added ones.
        self.fit = fit
        self.base = {key: list(row) for key, row in zip(keys, fit.sites)}

    def wanted(self, points):
        # The nominal points that the columns at these sites read.
        if self.placement is not None:
            return set(points)
        other = [point for point in points if point not in self.base]
        return set(points) | set(covariate_points(other, self.tmpw_base))

    def columns(self, nominal_points, slew, load):
        # The ramp, both transitions and the shift at a site; tmpw and the knee are left at zero.
        get = lambda table: nominal_points.get(self.name, table, slew, load)
        return [self.flow.header.ramp_time(slew), get(f"{self.lead}_transition"), get(f"{self.trail}_transition"),
                0.0, get(f"cell_{self.trail}") - get(f"cell_{self.lead}"), 0.0]

    def rows(self, nominal_points, points):
        rows = np.zeros((len(points), 6))
        other = []
        for n, (s, l) in enumerate(points):
            if (s, l) in self.base:
                rows[n] = self.base[(s, l)]
                continue
            rows[n] = self.columns(nominal_points, s, l)
            other.append(n)
        if other:
            if self.placement is not None:
                rows[other, TMPW] = [self.placement(points[n]) for n in other]
            else:
                x = np.array([self.tmpw_covariate(nominal_points, *points[n]) for n in other])
                rows[other, TMPW] = self.tmpw_model.predict(x)
            rows[other, KNEE] = self.fit.knees(rows[other])
        return rows


# REFINEMENT ON THREE AXES

def linear_reading(table, slews, loads, site):
    # A value known at every (slew, load) of the given axes, read bilinearly at the site.
    values = np.array([[table[(s, l)] for l in loads] for s in slews])
    return float(interpolate(slews, loads, values, *site))


class WidthRefinement:
    # The output width table on its own axes. Each round checks the midpoint of every interval of
    # every axis along every grid line of the other two, as the tmpw tables do on theirs, and adds
    # the midpoints where linear reading of the surrogate misses it by more than half the bound.
    # Every slew and load that a round adds is then measured: tmpw, and the output width at the
    # probe widths, indices 0 and 2 of the base width axis. A new site whose measured widths miss
    # the linear reading of its measured neighbours by more than half the bound splits the
    # intervals beside it, since the surrogate between sites cannot be trusted to find that bend.

    AXES = ("slew", "load", "width")

    def __init__(self, name, fit, sites, axes, measured, placed, percent, picoseconds, caps=(SITE_CAP, SITE_CAP,
                                                                                             WIDTH_CAP),
                 measures_sites=True):
        # measures_sites false gives the method before the knee was measured at added sites,
        # which read tmpw and the knee there from their models; the width study compares it.
        self.name, self.fit, self.sites = name, fit, sites
        self.measures_sites = measures_sites
        self.axes = [sorted(float(v) for v in axis) for axis in axes]
        self.measured = dict(measured)
        self.placed = dict(placed)
        self.measured_axes = [list(self.axes[0]), list(self.axes[1])]
        self.base_widths = list(self.axes[2])
        self.probes = (self.axes[2][0], self.axes[2][2])
        self.percent, self.picoseconds, self.caps = percent, picoseconds / 1e3, caps
        self.added = [0, 0, 0]
        self.added_sites = []
        self.settled, self.grew = False, False
        self.capped = {}
        # Between measured sites tmpw is read from their placements, not from the tmpw table's
        # model, whose own error would look like a bend at every midpoint.
        if measures_sites:
            sites.placement = self.expected_tmpw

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

    def add(self, axis, intervals):
        # intervals: (ratio, a, b), the worst first. Midpoints within the axis's cap go on it, and
        # the others are kept as the intervals that still need a point.
        worst = {}
        for ratio, a, b in intervals:
            worst[(a, b)] = max(worst.get((a, b), 0.0), ratio)
        intervals = sorted(((ratio, a, b) for (a, b), ratio in worst.items()), reverse=True)
        room = max(self.caps[axis] - self.added[axis], 0)
        new = sorted({midpoint(a, b) for _, a, b in intervals[:room]} - set(self.axes[axis]))
        for ratio, a, b in intervals[room:]:
            self.capped[(axis, a, b)] = (f"{self.name}: {self.AXES[axis]} interval {a:.4g} to {b:.4g} still needs a "
                                         f"point ({ratio / 2:.2f} of the bound) with the axis at its cap of "
                                         f"{self.caps[axis]} added points")
        self.added[axis] += len(new)
        self.axes[axis] = sorted(self.axes[axis] + new)
        return bool(new)

    def split(self, found):
        self.grew = False
        for axis in range(3):
            mine = sorted(((ratio, a, b) for (kind, a, b), ratio in found.items() if kind == axis), reverse=True)
            self.grew |= self.add(axis, mine)

    def new_sites(self):
        if not self.measures_sites:
            return []
        return [(s, l) for s in self.axes[0] for l in self.axes[1] if (s, l) not in self.placed]

    def expected_tmpw(self, site):
        # tmpw read from the measured placements of the neighbouring sites, in ns.
        return linear_reading(self.placed, *self.measured_axes, site)

    def take(self, nominal_points, found):
        # found maps each new site to its tmpw in ns and its output widths in ns at the probe
        # widths. Returns whether a new site's miss against its neighbours split an interval.
        # The base design turns its widths up by one index at odd sites, so a base neighbour may
        # lack a probe width; the table's value there stands in for it.
        missing = [site for site in self.new_sites() if site not in found]
        if missing:
            raise FitError(f"{self.name}: new site {missing[0]} has no measurement")
        for site, (tmpw, widths) in found.items():
            if not (np.isfinite(tmpw) and len(widths) == len(self.probes)
                    and all(np.isfinite(w) and w > 0 for w in widths)):
                raise FitError(f"{self.name}: site {site} holds tmpw {tmpw} and {widths} at its probe widths")
        known = []
        for probe in self.probes:
            sites = [site for site in self.placed if (*site, probe) not in self.measured]
            table = {}
            if sites:
                rows = self.sites.rows(nominal_points, sites)
                table = dict(zip(sites, self.fit.predict(rows, np.full(len(sites), probe))))
            known.append({site: self.measured.get((*site, probe), table.get(site)) for site in self.placed})
        misses = {0: [], 1: []}
        for (s, l), (_, widths) in found.items():
            worst = 0.0
            for values, value in zip(known, widths):
                reading = linear_reading(values, *self.measured_axes, (s, l))
                bound = max(self.percent / 100 * abs(value), self.picoseconds)
                worst = max(worst, abs(reading - value) / (0.5 * bound))
            if worst <= 1:
                continue
            for axis, value in ((0, s), (1, l)):
                if value in self.measured_axes[axis]:
                    continue
                axis_values = self.axes[axis]
                k = axis_values.index(value)
                misses[axis] += [(worst, axis_values[k - 1], value), (worst, value, axis_values[k + 1])]
        for site, (tmpw, widths) in found.items():
            self.placed[site] = tmpw
            self.added_sites.append(site)
            for probe, value in zip(self.probes, widths):
                self.measured[(*site, probe)] = value
        self.measured_axes = [list(self.axes[0]), list(self.axes[1])]
        grew = False
        for axis in (0, 1):
            grew |= self.add(axis, sorted(misses[axis], reverse=True))
        return grew

    def added_columns(self, nominal_points):
        # Each added site's five columns and its measured widths by width index, for the fit.
        width_index = {value: k for k, value in enumerate(self.base_widths)}
        out = []
        for s, l in self.added_sites:
            columns = self.sites.columns(nominal_points, s, l)[:KNEE]
            columns[TMPW] = self.placed[(s, l)]
            out.append((columns, {width_index[probe]: self.measured[(s, l, probe)] for probe in self.probes}))
        return out

    def table(self, nominal_points):
        values = self.surface(nominal_points, *self.axes)
        index = [{v: n for n, v in enumerate(axis)} for axis in self.axes]
        design = []
        for (s, l, w), value in self.measured.items():
            point = (index[0][s], index[1][l], index[2][w])
            values[point] = value
            design.append(list(point))
        return {"index_1": self.axes[0], "index_2": self.axes[1], "index_3": self.axes[2],
                "values": values.tolist(), "added": list(self.added), "added_sites": len(self.added_sites),
                "placed": [[s, l, tmpw] for (s, l), tmpw in sorted(self.placed.items())],
                "capped": sorted(self.capped.values())}, sorted(design)


def refine_widths(nominal_points, refinements, measure, refit):
    # refinements: (name known to nominal_points, WidthRefinement). Each round fetches the sites
    # that the next check reads in one pool, splits, measures every new site of every table in
    # one pool and fits the tables that gained sites again. measure takes (name, refinement,
    # sites) for each table and returns, for each, a map of site to tmpw and probe widths; refit
    # takes the refinements that gained sites. Returns the nominal points simulated.
    simulated, rounds = 0, 0
    while True:
        active = [(name, r) for name, r in refinements if not r.settled]
        if not active:
            return simulated
        rounds += 1
        wanted = {}
        for name, r in active:
            wanted.setdefault(name, set()).update(r.sites.wanted(r.needs()))
        # These decks take a tag of their own, so that the run records tell them from the tmpw
        # refinement's. The tag names only the deck folder and the record label; the decks and
        # results are the same.
        simulated += nominal_points.fetch(wanted, "width_nominal")
        for _, r in active:
            r.split(r.misses(nominal_points))
        waiting = [(name, r, r.new_sites()) for name, r in active]
        waiting = [entry for entry in waiting if entry[2]]
        for _, r in active:
            r.settled = not r.grew and not r.new_sites()
        if not waiting:
            continue
        print(f"fit width: round {rounds} measures {sum(len(sites) for _, _, sites in waiting)} new sites of "
              f"{len(waiting)} tables", flush=True)
        wanted = {}
        for name, _, sites in waiting:
            wanted.setdefault(name, set()).update(sites)
        simulated += nominal_points.fetch(wanted, "width_nominal")
        for (_, r, _), found in zip(waiting, measure(waiting)):
            r.take(nominal_points, found)
        refit([r for _, r, _ in waiting])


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


def check_added_sites(counts, site_size, fraction, where):
    # Each added site holds at most the fraction of its widths, as the base design holds at most
    # the fraction of the base grid (width_records), so refinement never raises the share of
    # measured points.
    for number, count in enumerate(counts):
        if count > fraction * site_size:
            raise FitError(f"{where}: added site {number} holds {count} measured points, more than {fraction:g} of "
                           f"its {site_size} widths")


def refit_job(job):
    from threadpoolctl import threadpool_limits
    *base, candidate, added = job
    with threadpool_limits(1):
        return WidthFit(*base, [candidate], added=added, score=False)


def fit_widths(flow, cells, nominal_points, tmpw_models, percent, picoseconds, fraction, measures_sites=True):
    # tmpw_models maps (cell, arc name, polarity) to the tmpw table's model, covariate and base
    # site. Returns per cell the tables, models and designs of the output width tables, and the
    # nominal points simulated for their refinement. measures_sites false refines as the method
    # before the knee was measured at added sites, with every axis capped at WIDTH_CAP.
    tables, jobs = [], []
    for cell in cells:
        arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
        nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
        info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
        train = read_json(flow.corner_dir(cell) / "width_train.json", "width")
        for arc in arcs:
            for polarity in POLARITIES:
                if not builds_width(flow, cell, arc, polarity):
                    continue
                where = f"{cell} {arc['name']} pulse_width_out_{polarity}"
                record, design = width_records(train, arc["name"], polarity, fraction, where)
                measured = {(p["slew_index"], p["load_index"], p["width_index"]): p["width_out"]
                            for p in record["points"]}
                t = {"cell": cell, "info": info, "arc": arc, "polarity": polarity, "name": (cell, arc["name"]),
                     "where": where, "record": record, "design": design, "lead": lead_edge(flow, arc, polarity),
                     "columns": base_columns(flow, arc, polarity, nominal, record, where),
                     "measured": [measured[point] for point in design]}
                tables.append(t)
                jobs.append((t["columns"], record["index_3"], design, t["measured"], percent, picoseconds))

    refinements = []
    for t, fit in zip(tables, run_jobs(fit_job, jobs, flow.jobs, "fit width")):
        record = t["record"]
        t["fit"], t["job"] = fit, jobs[len(refinements)]
        keys = [(s, l) for s in record["index_1"] for l in record["index_2"]]
        model, covariate, tmpw_base = tmpw_models[(t["cell"], t["arc"]["name"], t["polarity"])]
        sites = Sites(flow, t["name"], t["lead"], fit, keys, model, covariate, tmpw_base)
        measured = {(record["index_1"][a], record["index_2"][j], record["index_3"][k]): value
                    for (a, j, k), value in zip(t["design"], t["measured"])}
        placed = {(s, l): record["tmpw"][a][j] for a, s in enumerate(record["index_1"])
                  for j, l in enumerate(record["index_2"])}
        axes = (record["index_1"], record["index_2"], record["index_3"])
        caps = (SITE_CAP, SITE_CAP, WIDTH_CAP) if measures_sites else (WIDTH_CAP,) * 3
        t["refinement"] = WidthRefinement(t["where"], fit, sites, axes, measured, placed, percent, picoseconds, caps,
                                          measures_sites)
        refinements.append((t["name"], t["refinement"]))
    owner = {id(t["refinement"]): t for t in tables}

    def measure(waiting):
        requests = []
        for name, r, new in waiting:
            t = owner[id(r)]
            points = [expecting(settings_at(flow, nominal_points, name, s, l), 1e3 * r.expected_tmpw((s, l)))
                      for s, l in new]
            requests.append((t["arc"], t["polarity"], t["info"], points, [list(r.probes)] * len(points)))
        return [dict(zip(new, values)) for (_, _, new), values in
                zip(waiting, measure_sites(flow, requests, "fit", "width_site"))]

    def refit(grown):
        jobs = [owner[id(r)]["job"] + (owner[id(r)]["fit"].candidate, r.added_columns(nominal_points)) for r in grown]
        for r, fit in zip(grown, run_jobs(refit_job, jobs, flow.jobs, "fit width again")):
            keys = [(s, l) for s in owner[id(r)]["record"]["index_1"] for l in owner[id(r)]["record"]["index_2"]]
            r.fit = fit
            r.sites.update(fit, keys + r.added_sites)

    simulated = refine_widths(nominal_points, refinements, measure, refit)

    results = {}
    for t in tables:
        refinement = t["refinement"]
        table, design = refinement.table(nominal_points)
        check_added_sites([len(refinement.probes)] * len(refinement.added_sites), len(t["record"]["index_3"]), fraction,
                          t["where"])
        entry = results.setdefault(t["cell"], {"tables": {}, "models": {}, "design": {}, "capped": []})
        entry["tables"].setdefault(t["arc"]["name"], {})[f"pulse_width_out_{t['polarity']}"] = table
        entry["models"].setdefault(t["arc"]["name"], {})[t["polarity"]] = {
            "model": t["fit"].candidate.name, "scores": t["fit"].scores}
        entry["design"].setdefault(t["arc"]["name"], {})[t["polarity"]] = design
        entry["capped"] += table["capped"]
    return results, simulated
