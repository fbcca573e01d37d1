import numpy as np
from scipy.optimize import least_squares

from .design import POLARITIES, base_grid, levels, single_stage
from .flow import read_json
from .refine import NominalPoints, NominalSet, TableRefinement, covariate_points, refine
from .simulate import run_jobs

# Slews enter the surrogate as u = ln(r / RAMP_REFERENCE), r the ramp time in ns.
RAMP_REFERENCE = 0.1
REFINE_CAP = 8


class FitError(RuntimeError):
    pass


# COVARIATES

def lead_edge(flow, arc, polarity):
    _, _, output_pulse = levels(flow, arc, polarity)
    return "rise" if output_pulse == "high" else "fall"


# CANDIDATE MODELS

def best_fit(name, residuals, starts):
    # Least squares from each start; the parameters of the lowest finite cost.
    best = None
    with np.errstate(over="ignore", invalid="ignore", divide="ignore", under="ignore"):
        for first in starts:
            if not np.all(np.isfinite(first)):
                continue
            try:
                q = least_squares(residuals, first, method="trf", max_nfev=2000).x
            except ValueError:
                # The exponentials can overflow on the way, which least_squares reports as
                # non-finite residuals; that start is dropped and the others stand.
                continue
            cost = float(np.sum(residuals(q) ** 2))
            if np.isfinite(cost) and (best is None or cost < best[0]):
                best = (cost, q)
    if best is None:
        raise FitError(f"{name}: no start gave a finite fit")
    return best[1]


class Knee:
    # tau, the time the pulse must spend beyond the switching level, joins a light-load line
    # a + s D and a heavy-load line D + c with a softplus of width w, D being the delay that
    # the load adds. a, s and w are exponentials and c a polynomial in u, so each is smooth in
    # slew and the surrogate can be evaluated between grid slews. With a relative width, w is
    # a fraction of a, since the knee widens as the light-load level rises at slow slews.
    # A slope of size 0 leaves the light-load line flat.
    #
    # A bent level replaces the polynomial in ln a with a line in u that bends smoothly from a
    # constant at fast slews to a slope at slow ones. The light-load tau of the delay cells is
    # flat below a ramp of about 0.1 ns and grows as a power of the ramp above it, and a cubic
    # in u leaves alternating errors of about 5% along that bend.

    def __init__(self, sizes, relative, bent=False):
        self.sizes, self.relative, self.bent = sizes, relative, bent
        self.name = (("relative " if relative else "") + ("bent " if bent else "") + "knee "
                     + "/".join(str(n) for n in sizes))

    def parts(self, q, u):
        out, k = [], 0
        if self.bent:
            base, slope, corner, log_sharpness = q[:4]
            sharpness = np.exp(log_sharpness)
            out.append(base + slope * sharpness * np.logaddexp(0.0, (u - corner) / sharpness))
            k = 4
        for n in self.sizes[1 if self.bent else 0:]:
            out.append(sum(q[k + i] * u ** i for i in range(n)))
            k += n
        return out

    def count(self):
        return sum(self.sizes) + (4 - self.sizes[0] if self.bent else 0)

    def tau(self, q, x):
        u = np.log(x[:, 0] / RAMP_REFERENCE)
        added = x[:, 1]
        log_a, log_s, offset, log_w = self.parts(q, u)
        level = np.exp(log_a)
        light = level + (np.exp(log_s) * added if self.sizes[1] else 0.0)
        heavy = added + offset
        width = np.exp(log_w) * (level if self.relative else 1.0)
        return light + width * np.logaddexp(0.0, (heavy - light) / width)

    def fit(self, x, tmpw, start=None):
        tau = tmpw + x[:, 2]
        scale = np.maximum(0.05 * np.abs(tmpw), 0.002)

        def residuals(q):
            return (self.tau(q, x) - tau) / scale

        self.parameters = best_fit(self.name, residuals, [start] if start is not None else self.starts(tau))
        return self

    def starts(self, tau):
        out = []
        level = np.log(max(float(np.min(tau)), 1e-3))
        widths = (np.log(0.1), np.log(0.3)) if self.relative else (np.log(0.02),)
        lifts = [(0.0, 0.4, corner, np.log(0.5)) for corner in (0.0, 1.0)] if self.bent else [
            (lift,) for lift in (0.0, 0.5, -0.5)]
        first = 4 if self.bent else self.sizes[0]
        for lift in lifts:
            for slope in ((-3.0, -1.0) if self.sizes[1] else (0.0,)):
                for width in widths:
                    start = np.zeros(self.count())
                    start[:len(lift)] = lift
                    start[0] += level
                    if self.sizes[1]:
                        start[first] = slope
                    start[first + self.sizes[1] + self.sizes[2]] = width
                    out.append(start)
        return out

    def predict(self, x):
        # tmpw is written as tau less the shift, with no clamp: a negative tmpw is kept.
        with np.errstate(over="ignore", invalid="ignore", divide="ignore", under="ignore"):
            return self.tau(self.parameters, x) - x[:, 2]


class ConcaveKnee(Knee):
    # The knee with a concave light-load branch a + s d ln(1 + D / d), d being a fraction of the
    # ramp. On a two-stage arc at slow slews the first stage's internal node stops short of its
    # rail at tmpw over a widening range of loads, so tau against D bends over before the heavy
    # line takes it, which a light line convex in D cannot follow. sizes are those of ln a, ln s,
    # the fraction's logit, c and ln w, each a polynomial in u; w is relative to a. The fraction
    # lies between FRACTION_LEAST and FRACTION_MOST: at the least the branch levels off almost at
    # once, at the most it is the straight line a + s D.

    FRACTION_LEAST, FRACTION_MOST = 0.02, 5.0

    def __init__(self, sizes):
        super().__init__(sizes, True)
        self.name = "concave knee " + "/".join(str(n) for n in sizes)

    def parts(self, q, u):
        out, k = [], 0
        for n in self.sizes:
            out.append(sum(q[k + i] * u ** i for i in range(n)))
            k += n
        return out

    def count(self):
        return sum(self.sizes)

    def fraction(self, logit):
        return self.FRACTION_LEAST + (self.FRACTION_MOST - self.FRACTION_LEAST) / (1.0 + np.exp(-logit))

    def tau(self, q, x):
        ramp, added = x[:, 0], np.maximum(x[:, 1], 0.0)
        u = np.log(ramp / RAMP_REFERENCE)
        log_a, log_s, logit_d, offset, log_w = self.parts(q, u)
        level = np.exp(log_a)
        scale = ramp * self.fraction(logit_d)
        light = level + np.exp(log_s) * scale * np.log1p(added / scale)
        heavy = added + offset
        width = np.exp(log_w) * level
        return light + width * np.logaddexp(0.0, (heavy - light) / width)

    def starts(self, tau):
        out = []
        level = np.log(max(float(np.min(tau)), 1e-3))
        first_s, first_d = self.sizes[0], self.sizes[0] + self.sizes[1]
        first_w = sum(self.sizes[:4])
        for slope in (-1.0, 0.0):
            for logit in (-2.0, 0.0, 2.0):
                for width in (np.log(0.1), np.log(0.3)):
                    start = np.zeros(self.count())
                    start[0] = level
                    start[first_s] = slope
                    start[first_d] = logit
                    start[first_w] = width
                    out.append(start)
        return out


class SingleStage:
    # tmpw follows the delay of the output edge that leads the pulse, plus an offset e and a share
    # of the ramp. The share blends from h_L at slow ramps and light loads to h_H where the output
    # only integrates the pulse's charge, along G(z) = 1 - exp(-e^z) in ln(T / r), T being the
    # leading output transition at the fastest slew and the same load. The centre c is a constant
    # and the width exp(w0 + w1 u) smooth in slew. h_L r is held at minus half the shift, the
    # quasi-static share, so e, h_H, c, w0 and w1 are fitted.
    #
    # A free low share fits h_L as well. Where the pulsed input's pFET sits between the rail and
    # a middle node of a stack, tmpw - d_lead falls with load at fast slews, and h_L then lies
    # below the quasi-static share.
    #
    # A light offset e_L gives the light-load level an offset of its own. On a stack that level
    # lies above the heavy-load line at fast ramps and below it at slow ones, and with one shared
    # offset their difference (h_L - h_H) r (1 - G) cannot change sign.

    def __init__(self, free_low=False, light_offset=False):
        self.free_low, self.light_offset = free_low, light_offset
        self.name = "single stage" + (" free low" if free_low else "") + (" light offset" if light_offset else "")

    @staticmethod
    def blend(centre, width, tilt, x):
        ramp = x[:, 0]
        z = (np.log(x[:, 4] / ramp) - centre) / np.exp(width + tilt * np.log(ramp / RAMP_REFERENCE))
        return -np.expm1(-np.exp(z))

    def tmpw(self, q, x):
        offset, high, centre, width, tilt = q[:5]
        extra = iter(q[5:])
        ramp, shift = x[:, 0], x[:, 2]
        low = -shift / 2 + (next(extra) * ramp if self.free_low else 0.0)
        low = low + (next(extra) if self.light_offset else 0.0)
        return x[:, 3] + offset + low + (high * ramp - low) * self.blend(centre, width, tilt, x)

    def fit(self, x, tmpw, start=None):
        scale = np.maximum(0.05 * np.abs(tmpw), 0.002)

        def residuals(q):
            return (self.tmpw(q, x) - tmpw) / scale

        starts = [start] if start is not None else self.starts(x, tmpw, scale)
        self.parameters = best_fit(self.name, residuals, starts)
        return self

    def starts(self, x, tmpw, scale):
        # e, h_H, the low share's lift and the light offset enter linearly, so each start of c and
        # w0 takes them from a weighted linear fit.
        ramp, shift = x[:, 0], x[:, 2]
        out = []
        for centre in (-1.0, 1.0):
            for width in (-0.5, 0.5):
                with np.errstate(over="ignore", invalid="ignore", divide="ignore", under="ignore"):
                    blend = self.blend(centre, width, 0.0, x)
                    target = (tmpw - x[:, 3] + shift / 2 * (1.0 - blend)) / scale
                    columns = ([np.ones_like(ramp), ramp * blend] + ([ramp * (1.0 - blend)] if self.free_low else [])
                               + ([1.0 - blend] if self.light_offset else []))
                    basis = np.stack(columns, axis=1) / scale[:, None]
                linear = (np.linalg.lstsq(basis, target, rcond=None)[0]
                          if np.all(np.isfinite(basis)) and np.all(np.isfinite(target)) else np.zeros(len(columns)))
                out.append(np.array([linear[0], linear[1], centre, width, 0.0] + list(linear[2:])))
        return out

    def predict(self, x):
        with np.errstate(over="ignore", invalid="ignore", divide="ignore", under="ignore"):
            return self.tmpw(self.parameters, x)


# Sizes of ln a, ln s, c and ln w, whether w is relative to a, and whether ln a is bent.
KNEES = [((4, 0, 2, 1), True, False), ((4, 0, 3, 1), True, False), ((4, 1, 2, 1), True, False),
         ((4, 2, 3, 1), False, False), ((4, 0, 3, 2), False, False),
         ((4, 0, 2, 1), True, True), ((4, 0, 3, 1), True, True), ((4, 1, 2, 1), True, True),
         ((4, 0, 3, 2), True, True)]


# Sizes of ln a, ln s, the fraction's logit, c and ln w of the concave knees.
CONCAVE_KNEES = [(4, 2, 2, 3, 1), (4, 2, 2, 3, 2), (4, 3, 3, 4, 2)]


def candidates():
    return ([Knee(sizes, relative, bent) for sizes, relative, bent in KNEES]
            + [SingleStage(free, light) for light in (False, True) for free in (False, True)]
            + [ConcaveKnee(sizes) for sizes in CONCAVE_KNEES])


def convex_candidates():
    # The candidates before the concave knees, which the surrogate study compares with.
    return [model for model in candidates() if not isinstance(model, ConcaveKnee)]


def family_candidates(settings, cell):
    # The concave knees serve the single- and two-stage families, whose two-stage arcs they were
    # found on. Offered to the delay cell dlygate4sd3_1, leave-one-out chose one for its high
    # pulse, and the table missed at an off-grid point where the convex choice had passed.
    return candidates if single_stage(settings, cell) else convex_candidates


def shared_offset_candidates():
    # The candidates before the light offset, which the surrogate study compares with.
    return [model for model in convex_candidates() if not getattr(model, "light_offset", False)]


# MODEL CHOICE

def bound_ratio(predicted, measured, percent, picoseconds):
    return np.abs(predicted - measured) / np.maximum(percent / 100 * np.abs(measured), picoseconds / 1e3)


def leave_one_out(model_factory, x, y, percent, picoseconds, start=None):
    # Each fold starts from the parameters of the fit to all training points. Returns the
    # error at each left-out point in units of the bound, and the fold models.
    ratios, folds = [], []
    for k in range(len(y)):
        keep = np.arange(len(y)) != k
        model = model_factory().fit(x[keep], y[keep], start)
        ratio = bound_ratio(model.predict(x[k: k + 1])[0], y[k], percent, picoseconds)
        ratios.append(ratio if np.isfinite(ratio) else np.inf)
        folds.append(model)
    return np.array(ratios), folds


def judged_folds(points, slews, loads):
    # The folds that the choice scores: every training point but the table's four corners. The
    # table holds the measured value at each corner, so it never extrapolates beyond one, and a
    # fold that leaves a corner out tests only that extrapolation. On the study grids of a21oi_1
    # and xnor2_1 the slow light-load corner's fold alone decided several choices.
    slew_ends, load_ends = (min(slews), max(slews)), (min(loads), max(loads))
    return np.array([not (s in slew_ends and l in load_ends) for s, l in points])


def choose(x, y, percent, picoseconds, with_folds=False, judged=None, forms=None):
    # Chosen by the root mean square of the judged folds' leave-one-out errors, in units of the
    # bound; all folds when judged is None. A candidate that finds no finite fit scores infinity.
    # forms gives fresh candidates, all of them unless a study asks for fewer.
    forms = forms or candidates
    judged = np.ones(len(y), bool) if judged is None else np.asarray(judged, bool)
    if judged.shape != (len(y),) or not judged.any():
        raise FitError(f"no fold of the {len(y)} training points is judged")
    scored, fitted = [], []
    for index, prototype in enumerate(forms()):
        factory = lambda index=index: forms()[index]
        try:
            whole = prototype.fit(x, y)
            ratios, folds = leave_one_out(factory, x, y, percent, picoseconds, whole.parameters)
        except FitError:
            whole, ratios, folds = None, np.array([np.inf]), None
        ratios = ratios[judged] if len(ratios) == len(y) else ratios
        scored.append((float(np.sqrt(np.mean(ratios ** 2))), float(ratios.max()), index, prototype.name))
        fitted.append((whole, folds))
    scored.sort()
    if not np.isfinite(scored[0][0]):
        raise FitError(f"no candidate model fits the {len(y)} training points")
    model, folds = fitted[scored[0][2]]
    scores = [{"model": name, "loo_rms_bound": rms, "loo_worst_bound": worst} for rms, worst, _, name in scored]
    return (model, scores, folds) if with_folds else (model, scores)


# SEQUENTIAL DESIGN

def spread(folds, x):
    # Jackknife standard error of the prediction at each point, from the leave-one-out fits.
    predictions = np.array([fold.predict(x) for fold in folds])
    n = len(folds)
    return np.sqrt((n - 1) / n * np.sum((predictions - predictions.mean(axis=0)) ** 2, axis=0))


def added_points(score, rows, design, count, threshold):
    # score holds the jackknife spread in units of the bound at each candidate point, and rows
    # its slew. Each slew row offers its most uncertain candidate outside the design; the rows
    # with the highest offers at or above the threshold give up to count points.
    score = np.asarray(score, dtype=float)
    if np.isnan(score).any():
        raise FitError("the spread of the leave-one-out fits is undefined at a candidate point")
    taken = set(design)
    best = {}
    for k, (value, row) in enumerate(zip(score, rows)):
        if k not in taken and (row not in best or value > best[row][0]):
            best[row] = (value, k)
    offers = sorted((value, k) for value, k in best.values() if value >= threshold)[::-1]
    return sorted(k for _, k in offers[:count])


def next_points(x, rows, design, measured, percent, picoseconds, count, threshold, judged=None, forms=None):
    # x holds the covariates of every candidate point and design the candidates measured so far.
    # Returns the candidates to add and the current fit at every candidate.
    model, _, folds = choose(x[design], np.array(measured), percent, picoseconds, with_folds=True, judged=judged,
                             forms=forms)
    predicted = model.predict(x)
    bound = np.maximum(percent / 100 * np.abs(predicted), picoseconds / 1e3)
    return added_points(spread(folds, x) / bound, rows, design, count, threshold), predicted.tolist()


def fit_table(grid, design, measured, percent, picoseconds, forms=None):
    # grid holds the covariates at every point of the table; the table keeps the measured
    # values at the training points and the predictions elsewhere.
    x = np.array([grid[i, j] for i, j in design])
    y = np.array(measured)
    rows, columns = grid.shape[:2]
    model, scores = choose(x, y, percent, picoseconds, judged=judged_folds(design, range(rows), range(columns)),
                           forms=forms)
    shape = grid.shape[:2]
    table = model.predict(grid.reshape(-1, grid.shape[-1])).reshape(shape)
    for (i, j), value in zip(design, y):
        table[i, j] = value
    return table, model, scores


# STAGE

def check_training_fraction(count, grid_size, limit, where):
    if count > limit * grid_size:
        raise FitError(f"{where}: {count} training points exceed {limit:g} of the {grid_size} grid points")


def fit_job(job):
    x, measured, grid, percent, picoseconds, judged, forms = job
    model, scores = choose(np.asarray(x), np.asarray(measured), percent, picoseconds, judged=judged, forms=forms)
    grid = np.asarray(grid)
    return model.predict(grid.reshape(-1, grid.shape[-1])).reshape(grid.shape[:2]), model, scores


def point_covariate(flow, name, polarity, threshold, lead, base):
    # base is the table's (fastest slew, smallest load); covariate_points names the nominal
    # points that a covariate at (slew, load) reads.
    sign = 1.0 if polarity == "high" else -1.0
    base_slew, base_load = base

    def covariate(nominal_points, slew, load):
        ramp = flow.header.ramp_time(slew)
        delay = nominal_points.get(name, f"cell_{lead}", slew, load)
        added = delay - nominal_points.get(name, f"cell_{lead}", slew, base_load)
        transition = nominal_points.get(name, f"{lead}_transition", base_slew, load)
        return [ramp, added, sign * (1.0 - 2.0 * threshold / flow.header.vdd) * ramp, delay, transition]

    return covariate


def final_design(design, table):
    return [[table["index_1"].index(slew), table["index_2"].index(load)] for slew, load in design]


def training_records(train, arc_name, polarity, where):
    # Each training point carries its slew, load, measured tmpw and design round.
    try:
        points = train["tmpw"][arc_name][polarity]
    except (KeyError, TypeError):
        raise FitError(f"{where}: the pulse results hold no training points") from None
    fields = {"slew", "load", "tmpw", "round"}
    for point in points:
        if not isinstance(point, dict) or set(point) != fields:
            raise FitError(f"{where}: training point {point!r} does not hold exactly {sorted(fields)}")
        if not all(isinstance(point[name], (int, float)) and np.isfinite(point[name]) for name in fields):
            raise FitError(f"{where}: training point {point!r} holds a value that is not a finite number")
    if not points:
        raise FitError(f"{where}: the pulse results hold no training points")
    return points


def rounds_within(rounds, base_size, grid_size, limit, where):
    # rounds holds the design round of each training point. The first round is held to the base
    # grid alone, and refinement cannot lend it points. Returns the last round whose points, with
    # those of the rounds before it, stay within the limit of the table's refined grid.
    check_training_fraction(sum(1 for r in rounds if r == 0), base_size, limit, where)
    for last in sorted(set(rounds), reverse=True):
        if sum(1 for r in rounds if r <= last) <= limit * grid_size:
            return last
    check_training_fraction(len(rounds), grid_size, limit, where)
    raise FitError(f"{where}: no training points")


def fit_tmpw(flow, cells, percent, picoseconds, fraction):
    # All cells' fits share one pool, and their refinements one pool of nominal decks a round.
    # A table whose training points exceed a quarter of its refined grid drops its last design
    # round and is fitted and refined again, since the added axis points depend on the fit.
    # Returns the results per cell, the tables with their models, and the nominal points.

    # TABLES
    tables, members, bases = [], {}, {}
    for cell in cells:
        info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
        arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
        nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
        train = read_json(flow.corner_dir(cell) / "pulse_train.json", "pulse")
        slews, loads, _ = base_grid(flow.config["pulse"], cell, nominal["index_1"], nominal["index_2"])
        members[cell] = NominalPoints(flow, info, arcs, nominal)
        for arc in arcs:
            name = (cell, arc["name"])
            bases[name] = (slews[0], loads[0])
            for polarity in POLARITIES:
                points = training_records(train, arc["name"], polarity, f"{cell} {arc['name']} {polarity}")
                lead = lead_edge(flow, arc, polarity)
                threshold = nominal["threshold"][arc["name"]][polarity]
                tables.append({
                    "cell": cell, "arc": arc, "polarity": polarity, "name": name, "points": points,
                    "last": max(p["round"] for p in points), "slews": slews, "loads": loads,
                    "covariate": point_covariate(flow, name, polarity, threshold, lead, bases[name])})

    # COVARIATES ON THE BASE GRIDS
    nominal_points = NominalSet(members)
    wanted = {}
    for t in tables:
        grid = [(s, l) for s in t["slews"] for l in t["loads"]]
        wanted.setdefault(t["name"], set()).update(covariate_points(grid, bases[t["name"]]))
    simulated = nominal_points.fetch(wanted)
    for t in tables:
        t["grid"] = np.array([[t["covariate"](nominal_points, s, l) for l in t["loads"]] for s in t["slews"]])

    # FIT AND REFINED AXES
    waiting = list(tables)
    while waiting:
        jobs = []
        for t in waiting:
            used = [p for p in t["points"] if p["round"] <= t["last"]]
            t["design"] = [(p["slew"], p["load"]) for p in used]
            t["measured"] = [p["tmpw"] for p in used]
        wanted = {}
        for t in waiting:
            wanted.setdefault(t["name"], set()).update(covariate_points(t["design"], bases[t["name"]]))
        simulated += nominal_points.fetch(wanted)
        for t in waiting:
            x = [t["covariate"](nominal_points, s, l) for s, l in t["design"]]
            jobs.append((x, t["measured"], t["grid"], percent, picoseconds,
                         judged_folds(t["design"], t["slews"], t["loads"]),
                         family_candidates(flow.config["pulse"], t["cell"])))

        # Training points off the base grid join the axes first, so that the table holds them.
        refinements, extended = [], {}
        for t, (table, model, scores) in zip(waiting, run_jobs(fit_job, jobs, flow.jobs, "fit")):
            t["model"], t["scores"] = model, scores
            label = f"{t['cell']} {t['arc']['name']} tmpw_{t['polarity']}"
            refinement = TableRefinement(label, model, t["covariate"], t["slews"], t["loads"], table,
                                         percent, picoseconds, REFINE_CAP)
            extended[label] = refinement.extend([s for s, _ in t["design"]], [l for _, l in t["design"]])
            refinements.append((t["name"], refinement))
        wanted = {}
        for (name, refinement) in refinements:
            wanted.setdefault(name, set()).update(covariate_points(extended[refinement.name], bases[name]))
        simulated += nominal_points.fetch(wanted)
        for t, (_, refinement) in zip(waiting, refinements):
            refinement.fill(nominal_points, extended[refinement.name])
            refinement.hold(t["design"], t["measured"])
        simulated += refine(nominal_points, refinements, bases)

        again = []
        for t, (_, refinement) in zip(waiting, refinements):
            t["final"] = refinement.table()
            size = len(t["final"]["index_1"]) * len(t["final"]["index_2"])
            where = f"{t['cell']} {t['arc']['name']} tmpw_{t['polarity']}"
            last = rounds_within([p["round"] for p in t["points"] if p["round"] <= t["last"]],
                                 len(t["slews"]) * len(t["loads"]), size, fraction, where)
            if last < t["last"]:
                print(f"fit: {where}: {len(t['design'])} training points exceed {fraction:g} of the {size} "
                      f"points of the refined table; fitted again without design round {t['last']}", flush=True)
                t["last"] = max(p["round"] for p in t["points"] if p["round"] < t["last"])
                again.append(t)
        waiting = again
    print(f"fit: {simulated} nominal points simulated for refinement", flush=True)

    results = {cell: {"cell": cell, "tables": {}, "models": {}, "design": {}} for cell in cells}
    for t in tables:
        final, name = t["final"], t["arc"]["name"]
        check_training_fraction(len(t["design"]), len(final["index_1"]) * len(final["index_2"]), fraction,
                                f"{t['cell']} {name}")
        entry = results[t["cell"]]
        entry["tables"].setdefault(name, {})[f"tmpw_{t['polarity']}"] = final
        entry["models"].setdefault(name, {})[t["polarity"]] = {"model": t["model"].name, "scores": t["scores"],
                                                               "design_rounds": t["last"]}
        entry["design"].setdefault(name, {})[t["polarity"]] = final_design(t["design"], final)
        for line in final["capped"]:
            print(f"fit: {line}", flush=True)
    return results, tables, nominal_points, bases
