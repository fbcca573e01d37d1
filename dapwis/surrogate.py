import numpy as np
from scipy.optimize import least_squares
from sklearn.linear_model import Ridge

from .flow import read_json, read_spec, write_json
from .pulse import POLARITIES, levels
from .simulate import run_jobs

# Per grid point, in ns and pF: the ramp time, the load, the nominal transitions and delays of
# the output edge that leads the pulse and of the one that ends it, the delay that the load
# adds to the leading edge, the threshold shift and the slew index.
FEATURES = ["ramp", "load", "lead_transition", "trail_transition", "lead_delay", "trail_delay",
            "lead_delay_added", "threshold_shift", "slew_index"]
RAMP, ADDED, SHIFT, ROW = 0, 6, 7, 8


class FitError(RuntimeError):
    pass


# FEATURES FROM NLDM

def features(flow, arc, polarity, nominal):
    # threshold_shift is how much longer (or shorter) the input pulse stays beyond the cell's
    # DC switching threshold than its 50% width: r (1 - 2 x) for a high pulse at threshold x.
    _, _, output_pulse = levels(flow, arc, polarity)
    timing = {k: np.asarray(v) for k, v in nominal["timing"][arc["name"]].items()}
    lead, trail = ("rise", "fall") if output_pulse == "high" else ("fall", "rise")
    ramps = np.array([flow.header.ramp_time(s) for s in nominal["index_1"]])
    loads = np.array(nominal["index_2"])
    shape = timing["cell_rise"].shape
    grid = {
        "ramp": np.repeat(ramps[:, None], shape[1], axis=1),
        "load": np.repeat(loads[None, :], shape[0], axis=0),
        "lead_transition": timing[f"{lead}_transition"],
        "trail_transition": timing[f"{trail}_transition"],
        "lead_delay": timing[f"cell_{lead}"],
        "trail_delay": timing[f"cell_{trail}"],
        "lead_delay_added": timing[f"cell_{lead}"] - timing[f"cell_{lead}"][:, :1],
        "threshold_shift": np.repeat(ramps[:, None], shape[1], axis=1)
        * (1 - 2 * nominal["threshold"][arc["name"]][polarity] / flow.header.vdd) * (1 if polarity == "high" else -1),
        "slew_index": np.repeat(np.arange(shape[0])[:, None], shape[1], axis=1).astype(float),
    }
    return np.stack([grid[name] for name in FEATURES], axis=-1)


# CANDIDATE MODELS

class RidgeBasis:
    # Baseline: ridge regression on a polynomial in the ramp and the added lead delay.

    def __init__(self):
        self.name = "ridge on [r, r^2, D, rD, x]"

    @staticmethod
    def basis(x):
        r, added, shift = x[:, RAMP], x[:, ADDED], x[:, SHIFT]
        return np.stack([r, r * r, added, r * added, shift], axis=1)

    def fit(self, x, y):
        self.model = Ridge(alpha=1e-6).fit(self.basis(x), y)
        return self

    def predict(self, x):
        return np.maximum(self.model.predict(self.basis(x)), 0.0)


class SoftKnee:
    # The width needed beyond the switching threshold follows the stage term A + a D at light
    # load and D + B at heavy load, D being the delay that the load adds to the leading edge,
    # joined by a softplus of width S. A is free for each slew and held smooth over the slew
    # index; B is linear in the ramp and S in the ramp or in A. The shift may stretch by up to
    # half, since a slow ramp does not switch the first stage exactly at its DC threshold.

    def __init__(self, lam, width_rule="ramp", rows=8):
        self.lam, self.rows, self.width_rule = lam, rows, width_rule
        self.name = f"softplus knee lam={lam:g} width~{width_rule}"

    def combine(self, q, x):
        stage_rows = q[: self.rows]
        b0, b1, s0, s1, stretch, slope = q[self.rows:]
        r, added, shift = x[:, RAMP], x[:, ADDED], x[:, SHIFT]
        stage = stage_rows[x[:, ROW].astype(int)] + slope * added
        if self.width_rule == "ramp":
            width = np.maximum(s0 + s1 * r, 1e-4)
        else:
            width = np.maximum(s0 * stage, 1e-4)
        excess = (added + b0 + b1 * r - stage) / width
        knee = stage + width * np.logaddexp(0.0, excess)
        return np.maximum(knee - shift * (1.0 + stretch), 0.0)

    def fit(self, x, y):
        scale = np.maximum(0.05 * y, 0.002)
        second = np.diff(np.eye(self.rows), 2, axis=0)
        weight = np.sqrt(self.lam)

        def residuals(q):
            return np.concatenate([(self.combine(q, x) - y) / scale, weight * second @ q[: self.rows] / 0.002])

        base = max(float(np.min(y[y > 0])) if np.any(y > 0) else 0.05, 0.01)
        start = np.concatenate([np.full(self.rows, base), [0.0, 0.0, 0.3 * base if self.width_rule == "ramp" else 0.3,
                                                           0.01, 0.0, 0.1]])
        low = np.concatenate([np.full(self.rows, -np.inf), [-np.inf, -np.inf, 1e-4, 0.0, -0.5, 0.0]])
        high = np.concatenate([np.full(self.rows, np.inf), [np.inf, np.inf, np.inf, np.inf, 0.5, 1.0]])
        self.parameters = least_squares(residuals, start, bounds=(low, high), method="trf", max_nfev=1500).x
        return self

    def predict(self, x):
        return self.combine(self.parameters, x)


def candidates():
    return [SoftKnee(0.001), SoftKnee(0.01), SoftKnee(0.001, "stage"), SoftKnee(0.01, "stage"), RidgeBasis()]


# MODEL CHOICE

def bound_ratio(predicted, measured, percent, picoseconds):
    return np.abs(predicted - measured) / np.maximum(percent / 100 * np.abs(measured), picoseconds / 1e3)


def leave_one_out(model_factory, x, y, percent, picoseconds):
    ratios = []
    for k in range(len(y)):
        keep = np.arange(len(y)) != k
        model = model_factory().fit(x[keep], y[keep])
        ratios.append(bound_ratio(model.predict(x[k: k + 1])[0], y[k], percent, picoseconds))
    return np.array(ratios)


def choose(x, y, percent, picoseconds):
    # Chosen by the root mean square of leave-one-out errors, in units of the bound.
    scored = []
    for index, prototype in enumerate(candidates()):
        factory = lambda index=index: candidates()[index]
        ratios = leave_one_out(factory, x, y, percent, picoseconds)
        scored.append((float(np.sqrt(np.mean(ratios ** 2))), float(ratios.max()), index, prototype.name))
    scored.sort()
    best = scored[0]
    model = candidates()[best[2]].fit(x, y)
    return model, [{"model": name, "loo_rms_bound": rms, "loo_worst_bound": worst}
                   for rms, worst, _, name in scored]


def fit_table(grid_features, design, measured, percent, picoseconds):
    x = np.array([grid_features[i, j] for i, j in design])
    y = np.array(measured)
    model, scores = choose(x, y, percent, picoseconds)
    shape = grid_features.shape[:2]
    table = model.predict(grid_features.reshape(-1, grid_features.shape[-1])).reshape(shape)
    for (i, j), value in zip(design, y):
        table[i, j] = value
    return table, model.name, scores


# STAGE

def check_training_fraction(count, grid_size, limit, where):
    if count > limit * grid_size:
        raise FitError(f"{where}: {count} training points exceed {limit:g} of the {grid_size} grid points")


def fit_job(job):
    grid, design, measured, percent, picoseconds = job
    return fit_table(np.asarray(grid), design, measured, percent, picoseconds)


def run(flow, cell):
    spec = read_spec()["pulse"]
    arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
    nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
    train = read_json(flow.corner_dir(cell) / "pulse_train.json", "pulse")
    grid_size = len(nominal["index_1"]) * len(nominal["index_2"])
    jobs, owners = [], []
    for arc in arcs:
        for polarity in POLARITIES:
            points = train["tmpw"][arc["name"]][polarity]
            check_training_fraction(len(points), grid_size, spec["training_fraction_max"], f"{cell} {arc['name']}")
            design = [(p["i"], p["j"]) for p in points]
            grid = features(flow, arc, polarity, nominal)
            jobs.append((grid, design, [p["tmpw"] for p in points],
                         spec["heldout_error_pct"], spec["heldout_error_ps"]))
            owners.append((arc["name"], polarity, design))
    tables, choices, designs = {}, {}, {}
    for (name, polarity, design), (table, model, scores) in zip(owners, run_jobs(fit_job, jobs, flow.jobs)):
        tables.setdefault(name, {})[polarity] = table.tolist()
        choices.setdefault(name, {})[polarity] = {"model": model, "scores": scores}
        designs.setdefault(name, {})[polarity] = [list(point) for point in design]
    write_json(flow.corner_dir(cell) / "pulse_tables.json", {
        "cell": cell, "index_1": nominal["index_1"], "index_2": nominal["index_2"],
        "tmpw": tables, "models": choices, "design": designs})
