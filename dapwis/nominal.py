import numpy as np

from . import decks
from .flow import delay_bound, linear, midpoint, read_json, write_json
from .liberty import NLDM_TABLES
from .simulate import SimulationError, check_errors, deck_split, place, records, run_deck, run_jobs

START_PS = 100.0
MAXLOAD_LOW = 1e-15
MAXLOAD_HIGH = 2e-12
MAXLOAD_ITERATIONS = 14
CAPACITANCE_SLEW_INDEX = 3
CAPACITANCE_LOAD = 1e-15
# Least points a nominal deck. A point costs one short transient, and the count was set against
# the 6.6 s that a deck took to load the kit's whole model section.
NOMINAL_LEAST = 16


class NominalError(RuntimeError):
    pass


# DECK JOBS

def deck_job(job):
    output = run_deck(job["folder"], job["text"])
    check_errors(output, job["folder"])
    rows = records(output, job["kind"], job["fields"], job["folder"])
    if "p" in job["fields"]:
        return place(rows, job["expect"], job["folder"])
    if len(rows) != job["expect"]:
        raise SimulationError(f"{job['folder']}: expected {job['expect']} {job['kind']} results, got {len(rows)}")
    return rows


def settle_ps(ramp_ps, load, max_load):
    # Long enough for the slowest delay cell at the largest load to finish its edge.
    return 1500.0 + 2.0 * ramp_ps + 4000.0 * load / max_load


def common_values(flow, info, arc, state, title, load=1e-15, rest=0.0):
    vdd = flow.header.vdd
    values = flow.deck_values(info, title)
    values.update({
        "circuit": decks.circuit(info, arc, state, vdd, rest, load),
        "in": arc["related_pin"],
        "out": arc["pin"],
        "rest": f"{rest:g}",
        "active": f"{vdd - rest:g}",
        "vth_in": f"{vdd * flow.header.threshold('input_threshold_pct_rise'):g}",
        "vth_out": f"{vdd * flow.header.threshold('output_threshold_pct_rise'):g}",
        "v_lower": f"{vdd * flow.header.threshold('slew_lower_threshold_pct_rise'):g}",
        "v_upper": f"{vdd * flow.header.threshold('slew_upper_threshold_pct_rise'):g}",
        "start": f"{START_PS:g}",
    })
    return values


# MAXIMUM LOAD

def maxload_job(flow, info, arc, state, index):
    values = common_values(flow, info, arc, state, f"{info['cell']} {arc['name']} maximum load")
    slew = flow.config["grid"]["maxload_slew_ns"]
    values.update({
        "target": f"{flow.header.numbers['default_max_transition'] * 1e-9:.9g}",
        "ramp": f"{flow.header.ramp_time(slew) * 1e3:.9g}",
        "settle": "30000",
        "settle_per_farad": "1e17",
        "load_low": f"{MAXLOAD_LOW:g}",
        "load_high": f"{MAXLOAD_HIGH:g}",
        "iterations": MAXLOAD_ITERATIONS,
        "step": "5p",
    })
    return {
        "folder": str(flow.run_dir("nominal", info["cell"], f"maxload_{arc['name']}_{index}")),
        "text": decks.render("maxload", values),
        "kind": "maxload",
        "fields": ["k", "load", "trans"],
        "expect": MAXLOAD_ITERATIONS + 2,
    }


def max_load_from(rows, target):
    by_k = {int(row["k"]): row for row in rows}
    if by_k[0]["trans"] >= target:
        raise NominalError(f"output transition {by_k[0]['trans']:.3g} s already exceeds the target at the smallest load")
    if by_k[1]["trans"] <= target:
        raise NominalError(f"output transition {by_k[1]['trans']:.3g} s stays below the target at the largest load")
    below = [row["load"] for row in rows if int(row["k"]) > 1 and row["trans"] <= target]
    if not below:
        raise NominalError("maximum load bisection found no load below the target")
    return max(below)


# DELAY AND TRANSITION TABLES

def expected_transition_ps(load, max_load):
    # The maximum load is where the transition reaches the header's 1.5 ns, and the output
    # transition is close to linear in the load.
    return 10.0 + 1500.0 * load / max_load


def table_job(flow, info, arc, state, index, points, max_load, chunk, stage="nominal", tag="table"):
    rest = 0.0
    values = common_values(flow, info, arc, state, f"{info['cell']} {arc['name']} state {index}", rest=rest)
    ramps = [flow.header.ramp_time(slew) * 1e3 for slew, _ in points]
    loads = [load * 1e-12 for _, load in points]
    values.update({
        "ramps": decks.numbers(ramps),
        "loads": decks.numbers(loads),
        "settles": decks.numbers([settle_ps(r, l * 1e12, max_load) for r, l in zip(ramps, loads)]),
        "steps": decks.numbers([flow.step_ps("nominal", r, expected_transition_ps(l * 1e12, max_load))
                                for r, l in zip(ramps, loads)]),
        "count": len(points),
    })
    return {
        "folder": str(flow.run_dir(stage, info["cell"], f"{tag}_{arc['name']}_{index}_{chunk}")),
        "text": decks.render("nominal", values),
        "kind": "nominal",
        "fields": ["p", "delay1", "trans1", "delay2", "trans2", "vstart", "vsettled", "vfinal"],
        "expect": len(points),
    }


def edges_to_tables(flow, arc, rows, shape):
    vdd = flow.header.vdd
    tables = {name: np.full(shape, np.nan) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    rising_first = arc["sense"] == "positive_unate"
    if len(rows) != int(np.prod(shape)):
        raise NominalError(f"{arc['name']}: {len(rows)} results for a grid of {int(np.prod(shape))} points")
    for flat, row in enumerate(rows):
        index = np.unravel_index(flat, shape)
        if row is None:
            raise NominalError(f"{arc['name']}: no result for point {index}")
        start_low = row["vstart"] < vdd / 2
        if start_low != rising_first:
            raise NominalError(f"{arc['name']}: output rests {'low' if start_low else 'high'}, against its sense")
        band = 0.02 * vdd
        active = vdd if start_low else 0.0
        if abs(row["vsettled"] - active) > band or abs(row["vfinal"] - (vdd - active)) > band:
            raise NominalError(f"{arc['name']} point {index}: output did not settle "
                               f"({row['vsettled']:.3f} V, {row['vfinal']:.3f} V)")
        first, second = ("rise", "fall") if start_low else ("fall", "rise")
        tables[f"cell_{first}"][index] = row["delay1"] * 1e9
        tables[f"{first}_transition"][index] = row["trans1"] * 1e9 / flow.header.numbers["slew_derate_from_library"]
        tables[f"cell_{second}"][index] = row["delay2"] * 1e9
        tables[f"{second}_transition"][index] = row["trans2"] * 1e9 / flow.header.numbers["slew_derate_from_library"]
    for name, values in tables.items():
        if np.isnan(values).any():
            raise NominalError(f"{arc['name']}: {name} has no value at {np.argwhere(np.isnan(values))[0].tolist()}")
    return tables


def slowest(tables_by_state):
    # A group without `when` keeps, point by point, the slowest side state.
    if not tables_by_state:
        raise ValueError("no side state to choose from")
    names = tables_by_state[0].keys()
    return {name: np.max(np.stack([t[name] for t in tables_by_state]), axis=0) for name in names}


def smallest_max_load(loads):
    # The cell's maximum load is the least over its arcs and side states, so no arc passes the
    # maximum transition within it.
    if not loads:
        raise NominalError("no maximum load to choose from")
    return min(loads)


def switching_level(levels, polarity):
    # The side state that holds an input pulse beyond its DC switching level for the shortest
    # time: the highest level for a high pulse, the lowest for a low one.
    if not levels:
        raise NominalError("no switching level to choose from")
    return max(levels) if polarity == "high" else min(levels)


def measure_points(flow, info, requests, max_load, stage, tag):
    # Delay and transition tables at arbitrary (slew, load) points, each request being
    # (arc, points), or (arc, points, info, max_load) for another cell; all decks run in one
    # pool, and the slowest side state is kept, as on the grid.
    requests = [request if len(request) == 4 else (*request, info, max_load) for request in requests]
    groups = [(r, i, state) for r, (arc, _, _, _) in enumerate(requests) for i, state in enumerate(arc["states"])]
    split = deck_split([len(requests[r][1]) for r, _, _ in groups], flow.jobs, least=NOMINAL_LEAST,
                       most=decks.COMPOSE_MOST)
    jobs, owners = [], []
    for (r, i, state), parts in zip(groups, split):
        arc, points, owner, limit = requests[r]
        for part_number, part in enumerate(parts):
            jobs.append(table_job(flow, owner, arc, state, i, [points[k] for k in part], limit,
                                  f"{r}_{part_number}", stage, tag))
            owners.append((r, i, part))
    placed = [[[None] * len(points) for _ in arc["states"]] for arc, points, _, _ in requests]
    for (r, i, part), rows in zip(owners, run_jobs(deck_job, jobs, flow.jobs, f"{stage} {tag}")):
        for k, row in zip(part, rows):
            placed[r][i][k] = row
    results = []
    for (arc, points, _, _), per_state in zip(requests, placed):
        tables = slowest([edges_to_tables(flow, arc, rows, (1, len(points))) for rows in per_state])
        results.append({name: values[0].tolist() for name, values in tables.items()})
    return results


# GRID REFINEMENT

def split_intervals(name, found, added, cap):
    # The midpoints of the worst intervals first, within the cap on each axis, which added counts
    # up; and a line for each interval left at the cap.
    new, capped = {"slew": [], "load": []}, {}
    for axis in ("slew", "load"):
        mine = sorted(((ratio, a, b) for (kind, a, b), ratio in found.items() if kind == axis), reverse=True)
        room = max(cap - added[axis], 0)
        new[axis] = [midpoint(a, b) for _, a, b in mine[:room]]
        unit = "ns" if axis == "slew" else "pF"
        for ratio, a, b in mine[room:]:
            capped[(axis, a, b)] = (f"{name}: {axis} interval {a:.4g} to {b:.4g} {unit} still needs a point "
                                    f"({ratio / 2:.2f} of the bound at its midpoint) with the axis at its cap of "
                                    f"{cap} added points")
        added[axis] += len(new[axis])
    return new, capped


class DelayGrid:
    # The four tables of one arc on axes of their own. An interval gains its geometric midpoint
    # where linear reading between its ends misses the value simulated there by more than half of
    # the bound, in any of the four tables on any grid line of the other axis.

    def __init__(self, name, slews, loads, tables, percent, picoseconds, cap):
        self.name = name
        self.slews, self.loads = list(slews), list(loads)
        self.values = {(s, l): {t: float(tables[t][i][j]) for t in NLDM_TABLES}
                       for i, s in enumerate(self.slews) for j, l in enumerate(self.loads)}
        self.percent, self.floor, self.cap = percent, picoseconds / 1e3, cap
        self.added = {"slew": 0, "load": 0}
        self.capped = []
        self.settled = False

    def candidates(self):
        points = [(midpoint(a, b), l) for a, b in zip(self.slews, self.slews[1:]) for l in self.loads]
        return points + [(s, midpoint(a, b)) for s in self.slews for a, b in zip(self.loads, self.loads[1:])]

    def wanted(self):
        # Grid points and midpoints that have no value yet, in a fixed order.
        grid = [(s, l) for s in self.slews for l in self.loads]
        return list(dict.fromkeys(p for p in grid + self.candidates() if p not in self.values))

    def hold(self, points, tables):
        for k, point in enumerate(points):
            self.values[point] = {t: float(tables[t][k]) for t in NLDM_TABLES}

    def ratio(self, x0, x1, x, ends, middle):
        # The largest miss over the four tables, in units of half the bound.
        worst = 0.0
        for t in NLDM_TABLES:
            value = self.values[middle][t]
            reading = linear(x0, x1, self.values[ends[0]][t], self.values[ends[1]][t], x)
            worst = max(worst, abs(reading - value) / (0.5 * max(self.percent / 100 * abs(value), self.floor)))
        return worst

    def misses(self):
        found = {}
        for a, b in zip(self.slews, self.slews[1:]):
            mid = midpoint(a, b)
            for l in self.loads:
                ratio = self.ratio(a, b, mid, ((a, l), (b, l)), (mid, l))
                if ratio > 1:
                    found[("slew", a, b)] = max(found.get(("slew", a, b), 0.0), ratio)
        for a, b in zip(self.loads, self.loads[1:]):
            mid = midpoint(a, b)
            for s in self.slews:
                ratio = self.ratio(a, b, mid, ((s, a), (s, b)), (s, mid))
                if ratio > 1:
                    found[("load", a, b)] = max(found.get(("load", a, b), 0.0), ratio)
        return found

    def split(self, found):
        new, capped = split_intervals(self.name, found, self.added, self.cap)
        self.capped += list(capped.values())
        self.slews = sorted(self.slews + new["slew"])
        self.loads = sorted(self.loads + new["load"])
        self.settled = not (new["slew"] or new["load"])

    def tables(self):
        record = {"index_1": self.slews, "index_2": self.loads, "added_slews": self.added["slew"],
                  "added_loads": self.added["load"], "capped": self.capped}
        for t in NLDM_TABLES:
            record[t] = [[self.values[(s, l)][t] for l in self.loads] for s in self.slews]
        return record


def refine_grids(flow, members):
    # members: (DelayGrid, arc, info, max_load). Each round simulates, in one pool, the points
    # that the last split put on the grid and the midpoints of the new intervals.
    active, rounds, simulated = list(members), 0, 0
    while active:
        wanted = [(grid, (arc, grid.wanted(), info, max_load)) for grid, arc, info, max_load in active]
        wanted = [(grid, request) for grid, request in wanted if request[1]]
        if wanted:
            results = measure_points(flow, None, [request for _, request in wanted], None, "nominal",
                                     f"refine_{rounds}")
            for (grid, (_, points, _, _)), tables in zip(wanted, results):
                grid.hold(points, tables)
                simulated += len(points)
        for grid, _, _, _ in active:
            grid.split(grid.misses())
        active = [member for member in active if not member[0].settled]
        rounds += 1
    return rounds, simulated


# PIN CAPACITANCE

def capacitance_job(flow, info, arc, state, slew):
    values = common_values(flow, info, arc, state, f"{info['cell']} {arc['related_pin']} capacitance")
    ramp = flow.header.ramp_time(slew) * 1e3
    values.update({
        "ramp": f"{ramp:.9g}",
        "settle": f"{2000 + 2 * ramp:.9g}",
        "load": f"{CAPACITANCE_LOAD:g}",
        "swing": f"{flow.header.vdd:g}",
        "step": "2p",
    })
    return {
        "folder": str(flow.run_dir("nominal", info["cell"], f"capacitance_{arc['related_pin']}")),
        "text": decks.render("capacitance", values),
        "kind": "capacitance",
        "fields": ["rise", "fall"],
        "expect": 1,
    }


# SWITCHING THRESHOLD

def threshold_job(flow, info, arc, state, index):
    values = common_values(flow, info, arc, state, f"{info['cell']} {arc['name']} switching threshold")
    values.update({"vdd": f"{flow.header.vdd:g}", "step": "0.0005"})
    return {
        "folder": str(flow.run_dir("nominal", info["cell"], f"threshold_{arc['name']}_{index}")),
        "text": decks.render("threshold", values),
        "kind": "threshold",
        "fields": ["volts"],
        "expect": 1,
    }


# STAGE

def grid_points(slews, loads):
    return [(s, l) for s in slews for l in loads]


def run(flow, cells):
    # All cells share each pool of decks, so the stage scales with the cores.
    target = flow.header.numbers["default_max_transition"] * 1e-9
    slews = flow.slew_axis()
    cases = []
    for cell in cells:
        info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
        arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
        pairs = [(arc, i, state) for arc in arcs for i, state in enumerate(arc["states"])]
        pins = {}
        for arc in arcs:
            pins.setdefault(arc["related_pin"], arc)
        cases.append({"cell": cell, "info": info, "arcs": arcs, "pairs": pairs, "pins": pins})

    # MAXIMUM LOAD, THRESHOLD AND PIN CAPACITANCE
    jobs, owners = [], []
    for c, case in enumerate(cases):
        info = case["info"]
        for arc, i, state in case["pairs"]:
            jobs += [maxload_job(flow, info, arc, state, i), threshold_job(flow, info, arc, state, i)]
            owners += [(c, "maxload", arc["name"]), (c, "threshold", arc["name"])]
        for pin, arc in case["pins"].items():
            jobs.append(capacitance_job(flow, info, arc, arc["states"][0], slews[CAPACITANCE_SLEW_INDEX]))
            owners.append((c, "capacitance", pin))
    for case in cases:
        case.update({"maxload": [], "levels": {}, "capacitance": {}})
    for (c, kind, name), rows in zip(owners, run_jobs(deck_job, jobs, flow.jobs, "nominal limits")):
        case = cases[c]
        if kind == "maxload":
            case["maxload"].append(max_load_from(rows, target))
        elif kind == "threshold":
            case["levels"].setdefault(name, []).append(rows[0]["volts"])
        else:
            rise, fall = rows[0]["rise"] * 1e12, rows[0]["fall"] * 1e12
            case["capacitance"][name] = {"capacitance": (rise + fall) / 2, "rise_capacitance": rise,
                                         "fall_capacitance": fall}
    for case in cases:
        case["max_load"] = smallest_max_load(case["maxload"]) * 1e12
        case["threshold"] = {name: {polarity: switching_level(levels, polarity) for polarity in ("high", "low")}
                             for name, levels in case["levels"].items()}

    # DELAY AND TRANSITION TABLES
    groups = [(c, arc, i, state) for c, case in enumerate(cases) for arc, i, state in case["pairs"]]
    for case in cases:
        case["loads"] = flow.load_axis(case["max_load"])
        case["points"] = grid_points(slews, case["loads"])
    split = deck_split([len(cases[c]["points"]) for c, _, _, _ in groups], flow.jobs, least=NOMINAL_LEAST,
                       most=decks.COMPOSE_MOST)
    jobs, owners = [], []
    for (c, arc, i, state), parts in zip(groups, split):
        case = cases[c]
        for k, part in enumerate(parts):
            jobs.append(table_job(flow, case["info"], arc, state, i, [case["points"][n] for n in part],
                                  case["max_load"], k))
            owners.append((c, (arc["name"], i), part))
    placed = [{} for _ in cases]
    for (c, owner, part), rows in zip(owners, run_jobs(deck_job, jobs, flow.jobs, "nominal tables")):
        slots = placed[c].setdefault(owner, [None] * (len(slews) * len(cases[c]["loads"])))
        for k, row in zip(part, rows):
            slots[k] = row

    percent, picoseconds = delay_bound()
    cap = flow.config["grid"]["added_points"]
    members = []
    for c, case in enumerate(cases):
        shape = (len(slews), len(case["loads"]))
        case["timing"], case["grids"] = {}, {}
        for arc in case["arcs"]:
            per_state = [edges_to_tables(flow, arc, placed[c][(arc["name"], i)], shape)
                         for i in range(len(arc["states"]))]
            tables = {name: table.tolist() for name, table in slowest(per_state).items()}
            case["timing"][arc["name"]] = tables
            grid = DelayGrid(f"{case['cell']} {arc['name']}", slews, case["loads"], tables, percent, picoseconds, cap)
            case["grids"][arc["name"]] = grid
            members.append((grid, arc, case["info"], case["max_load"]))

    # GRID REFINEMENT
    rounds, simulated = refine_grids(flow, members)
    added = sum(grid.added["slew"] + grid.added["load"] for grid, _, _, _ in members)
    print(f"nominal grid: {added} axis points added to {len(members)} arcs in {rounds} rounds, "
          f"{simulated} points simulated", flush=True)
    for grid, _, _, _ in members:
        for line in grid.capped:
            print(f"nominal grid: {line}", flush=True)

    for case in cases:
        write_json(flow.corner_dir(case["cell"]) / "nominal.json", {
            "cell": case["cell"],
            "max_capacitance": case["max_load"],
            "index_1": slews,
            "index_2": case["loads"],
            "timing": case["timing"],
            "tables": {name: grid.tables() for name, grid in case["grids"].items()},
            "pins": case["capacitance"],
            "threshold": case["threshold"],
        })


run.whole_library = True
