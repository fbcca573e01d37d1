import numpy as np
from scipy.optimize import least_squares

from .flow import read_json, read_spec, write_json
from .pulse import POLARITIES, levels
from .refine import NominalPoints, NominalSet, TableRefinement, refine
from .simulate import run_jobs

# Slews enter the surrogate as u = ln(r / RAMP_REFERENCE), r the ramp time in ns.
RAMP_REFERENCE = 0.1
REFINE_CAP = 8


class FitError(RuntimeError):
    pass


# COVARIATES FROM NLDM

def covariates(flow, polarity, threshold, slews, delay_lead):
    # Per point: the ramp time r, the delay that the load adds to the output edge that leads the
    # pulse, and the shift (1 - 2 f) r, signed by the pulse polarity, between the 50% width and
    # the time that the pulse spends beyond the cell's DC switching level f.
    delay_lead = np.asarray(delay_lead, dtype=float)
    ramps = np.array([flow.header.ramp_time(s) for s in slews])
    ramp = np.repeat(ramps[:, None], delay_lead.shape[1], axis=1)
    sign = 1.0 if polarity == "high" else -1.0
    shift = sign * (1.0 - 2.0 * threshold / flow.header.vdd) * ramp
    added = delay_lead - delay_lead[:, :1]
    return np.stack([ramp, added, shift], axis=-1)


def lead_edge(flow, arc, polarity):
    _, _, output_pulse = levels(flow, arc, polarity)
    return "rise" if output_pulse == "high" else "fall"


# CANDIDATE MODELS

class Knee:
    # tau, the time the pulse must spend beyond the switching level, joins a light-load line
    # a + s D and a heavy-load line D + c with a softplus of width w, D being the delay that
    # the load adds. a, s and w are exponentials and c a polynomial in u, so each is smooth in
    # slew and the surrogate can be evaluated between grid slews. With a relative width, w is
    # a fraction of a, since the knee widens as the light-load level rises at slow slews.
    # A slope of size 0 leaves the light-load line flat.

    def __init__(self, sizes, relative):
        self.sizes, self.relative = sizes, relative
        self.name = ("relative " if relative else "") + "knee " + "/".join(str(n) for n in sizes)

    def parts(self, q, u):
        out, k = [], 0
        for n in self.sizes:
            out.append(sum(q[k + i] * u ** i for i in range(n)))
            k += n
        return out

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

        starts = [start] if start is not None else self.starts(tau)
        best = None
        for first in starts:
            q = least_squares(residuals, first, method="trf", max_nfev=2000).x
            cost = float(np.sum(residuals(q) ** 2))
            if best is None or cost < best[0]:
                best = (cost, q)
        self.parameters = best[1]
        return self

    def starts(self, tau):
        out = []
        widths = (np.log(0.1), np.log(0.3)) if self.relative else (np.log(0.02),)
        for lift in (0.0, 0.5, -0.5):
            for slope in ((-3.0, -1.0) if self.sizes[1] else (0.0,)):
                for width in widths:
                    start = np.zeros(sum(self.sizes))
                    start[0] = np.log(max(float(np.min(tau)), 1e-3)) + lift
                    if self.sizes[1]:
                        start[self.sizes[0]] = slope
                    start[sum(self.sizes[:3])] = width
                    out.append(start)
        return out

    def predict(self, x):
        # tmpw is written as tau less the shift, with no clamp: a negative tmpw is kept.
        return self.tau(self.parameters, x) - x[:, 2]


CANDIDATES = [((4, 0, 2, 1), True), ((4, 0, 3, 1), True), ((4, 1, 2, 1), True), ((4, 2, 3, 1), False),
              ((4, 0, 3, 2), False)]


def candidates():
    return [Knee(sizes, relative) for sizes, relative in CANDIDATES]


# MODEL CHOICE

def bound_ratio(predicted, measured, percent, picoseconds):
    return np.abs(predicted - measured) / np.maximum(percent / 100 * np.abs(measured), picoseconds / 1e3)


def leave_one_out(model_factory, x, y, percent, picoseconds, start=None):
    # Each fold starts from the parameters of the fit to all training points.
    ratios = []
    for k in range(len(y)):
        keep = np.arange(len(y)) != k
        model = model_factory().fit(x[keep], y[keep], start)
        ratios.append(bound_ratio(model.predict(x[k: k + 1])[0], y[k], percent, picoseconds))
    return np.array(ratios)


def choose(x, y, percent, picoseconds):
    # Chosen by the root mean square of leave-one-out errors, in units of the bound.
    scored, fitted = [], []
    for index, prototype in enumerate(candidates()):
        whole = prototype.fit(x, y)
        factory = lambda index=index: candidates()[index]
        ratios = leave_one_out(factory, x, y, percent, picoseconds, whole.parameters)
        scored.append((float(np.sqrt(np.mean(ratios ** 2))), float(ratios.max()), index, prototype.name))
        fitted.append(whole)
    scored.sort()
    model = fitted[scored[0][2]]
    return model, [{"model": name, "loo_rms_bound": rms, "loo_worst_bound": worst}
                   for rms, worst, _, name in scored]


def fit_table(grid, design, measured, percent, picoseconds):
    # grid holds the covariates at every point of the table; the table keeps the measured
    # values at the training points and the predictions elsewhere.
    x = np.array([grid[i, j] for i, j in design])
    y = np.array(measured)
    model, scores = choose(x, y, percent, picoseconds)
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
    grid, design, measured, percent, picoseconds = job
    return fit_table(np.asarray(grid), design, measured, percent, picoseconds)


def point_covariate(flow, name, polarity, threshold, lead, base_load):
    sign = 1.0 if polarity == "high" else -1.0

    def covariate(nominal_points, slew, load):
        ramp = flow.header.ramp_time(slew)
        added = (nominal_points.get(name, f"cell_{lead}", slew, load)
                 - nominal_points.get(name, f"cell_{lead}", slew, base_load))
        return [ramp, added, sign * (1.0 - 2.0 * threshold / flow.header.vdd) * ramp]

    return covariate


def final_design(design, slews, loads, table):
    return [[table["index_1"].index(slews[i]), table["index_2"].index(loads[j])] for i, j in design]


def run(flow, cells):
    # All cells' fits share one pool, and their refinements one pool of nominal decks a round.
    spec = read_spec()["pulse"]
    percent, picoseconds = spec["heldout_error_pct"], spec["heldout_error_ps"]

    # FIT ON THE BASE GRID
    jobs, owners, members, base_loads = [], [], {}, {}
    for cell in cells:
        info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
        arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
        nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
        train = read_json(flow.corner_dir(cell) / "pulse_train.json", "pulse")
        slews, loads = nominal["index_1"], nominal["index_2"]
        members[cell] = NominalPoints(flow, info, arcs, nominal)
        for arc in arcs:
            name = (cell, arc["name"])
            base_loads[name] = loads[0]
            for polarity in POLARITIES:
                points = train["tmpw"][arc["name"]][polarity]
                check_training_fraction(len(points), len(slews) * len(loads), spec["training_fraction_max"],
                                        f"{cell} {arc['name']}")
                design = [(p["i"], p["j"]) for p in points]
                lead = lead_edge(flow, arc, polarity)
                threshold = nominal["threshold"][arc["name"]][polarity]
                grid = covariates(flow, polarity, threshold, slews, nominal["timing"][arc["name"]][f"cell_{lead}"])
                jobs.append((grid, design, [p["tmpw"] for p in points], percent, picoseconds))
                owners.append((cell, arc, polarity, design, slews, loads,
                               point_covariate(flow, name, polarity, threshold, lead, loads[0])))
    fitted = run_jobs(fit_job, jobs, flow.jobs, "fit")

    # REFINED AXES
    refinements = []
    for (cell, arc, polarity, design, slews, loads, covariate), (table, model, _) in zip(owners, fitted):
        label = f"{cell} {arc['name']} tmpw_{polarity}"
        refinements.append(((cell, arc["name"]), TableRefinement(label, model, covariate, slews, loads, table,
                                                                 percent, picoseconds, REFINE_CAP)))
    simulated = refine(NominalSet(members), refinements, base_loads)
    print(f"fit: {simulated} nominal points simulated for refinement", flush=True)

    results = {cell: {"cell": cell, "tables": {}, "models": {}, "design": {}} for cell in cells}
    for (cell, arc, polarity, design, slews, loads, _), (table, model, scores), (_, refinement) in zip(
            owners, fitted, refinements):
        final = refinement.table()
        check_training_fraction(len(design), len(final["index_1"]) * len(final["index_2"]),
                                spec["training_fraction_max"], f"{cell} {arc['name']}")
        entry = results[cell]
        entry["tables"].setdefault(arc["name"], {})[f"tmpw_{polarity}"] = final
        entry["models"].setdefault(arc["name"], {})[polarity] = {"model": model.name, "scores": scores}
        entry["design"].setdefault(arc["name"], {})[polarity] = final_design(design, slews, loads, final)
        for line in final["capped"]:
            print(f"fit: {line}", flush=True)
    for cell, entry in results.items():
        write_json(flow.corner_dir(cell) / "pulse_tables.json", entry)


run.whole_library = True
run.pulse_tables = True
