import math

import numpy as np

from . import decks
from .design import (POLARITIES, WIDTH_SLEWS, base_grid, builds_width, candidate_points, levels, width_axis,
                     width_design, width_design_kind)
from .flow import read_json, read_spec, write_json
from .nominal import START_PS
from .refine import NominalPoints, NominalSet, covariate_points
from .simulate import check_errors, deck_split, place, records, run_deck, run_jobs
from .surrogate import family_candidates, judged_folds, lead_edge, next_points, point_covariate

STATUS = {0: "measured", 1: "flat input passes", 2: "upper end never passes", 3: "output never returns",
          4: "transient stopped early", 5: "final bracket off the lattice"}
TRIAL_FIELDS = ["p", "phase", "width", "margin", "width_out", "vend"]
RESULT_FIELDS = ["p", "status", "upper", "lower", "doubled", "halved", "moved", "fell"]
WIDTH_FIELDS = ["p", "k", "width", "margin", "width_out", "vend", "reached", "stop"]
# The output has returned when it lies within this share of the supply of its resting level.
RETURN_BAND = 0.1
# Least points a deck. A bisection takes about a dozen transients and a width trial one. The
# counts were set against the 6.6 s that a deck took to load the kit's whole model section.
BISECTION_LEAST = 4
WIDTH_LEAST = 16


class PulseError(RuntimeError):
    pass


# BISECTION DECK

def deck_values(flow, info, arc, state, polarity, points, title):
    vdd = flow.header.vdd
    input_rest, output_rest, output_pulse = levels(flow, arc, polarity)
    values = flow.deck_values(info, f"{info['cell']} {arc['name']} {polarity} {title}")
    values.update({
        "circuit": decks.circuit(info, arc, state, vdd, input_rest),
        "out": arc["pin"],
        "rest": f"{input_rest:g}",
        "active": f"{vdd - input_rest:g}",
        "vth_out": f"{vdd * flow.header.threshold('output_threshold_pct_rise'):g}",
        "out_rest": f"{output_rest:g}",
        "return_band": f"{RETURN_BAND * vdd:g}",
        "extreme": "maximum" if output_pulse == "high" else "minimum",
        "sign": "1" if output_pulse == "high" else "-1",
        "start": f"{START_PS:g}",
        "ramps": decks.numbers([flow.header.ramp_time(p["slew"]) * 1e3 for p in points]),
        "loads": decks.numbers([p["load"] * 1e-12 for p in points]),
        "settles": decks.numbers([p["settle"] for p in points]),
        "steps": decks.numbers([flow.step_ps("pulse", flow.header.ramp_time(p["slew"]) * 1e3, p["transition"])
                                for p in points]),
        "count": len(points),
    })
    return values


# BRACKET

# Where a tmpw is expected, the bracket spans it by this share of its size, and at least by
# NARROW_LEAST_PS, on each side. Every bracket halves down to one cell of a lattice of its final
# width, FINAL_BRACKET_PS for the tmpw tables, a tenth of the 2 ps floor of the accuracy bound.
# A point may ask for a finer final width, as the tmpw that places an output width point does.
NARROW_SHARE = 0.1
NARROW_LEAST_PS = 10.0
FINAL_BRACKET_PS = 0.2
WIDTH_BRACKET_PS = 0.025
# A ratio within this share of a whole number counts as that number, so that the last bit of a
# sum on the lattice neither adds a halving nor drops a bracket's lower end by a cell.
ROUNDING = 1e-9


def halving_count(width_ps, final_ps=FINAL_BRACKET_PS):
    # The fewest halvings that bring a bracket of this width to at most final_ps.
    if not (math.isfinite(width_ps) and width_ps > 0):
        raise PulseError(f"bracket width {width_ps} ps cannot be halved")
    count = 0
    while width_ps / 2 ** count > final_ps * (1 + ROUNDING):
        count += 1
    return max(count, 1)


def lattice_bracket(low_ps, high_ps, final_ps):
    # The bracket (lower, upper, halvings) from the lattice end at or below low_ps, of width
    # final_ps 2^n with the fewest halvings n that reach high_ps.
    lower = math.floor(low_ps / final_ps + ROUNDING) * final_ps
    count = halving_count(high_ps - lower, final_ps)
    return lower, lower + final_ps * 2 ** count, count


def bracket(point, ramp_ps, doublings):
    # The starting bracket of a point in ps as (lower, upper, narrow, halvings), and the full
    # bracket as (lower, upper, halvings after 0 to doublings doublings). The full bracket starts
    # at or below the flat input and reaches the point's upper end. A doubling keeps the half it
    # moved into and doubles the span, which adds one halving.
    final = point.get("final", FINAL_BRACKET_PS)
    lower, upper, count = lattice_bracket(-ramp_ps, point["upper"], final)
    full = (lower, upper, [count + d for d in range(doublings + 1)])
    expected = point.get("expected")
    if expected is not None:
        margin = max(NARROW_SHARE * abs(expected), NARROW_LEAST_PS)
        if expected + margin > -ramp_ps:
            low, high, halvings = lattice_bracket(expected - margin, expected + margin, final)
            return (low, high, 1, halvings), full
    return (lower, upper, 0, count), full


def bisection_job(flow, info, arc, state, polarity, points, name, stage="pulse"):
    pulse = flow.config["pulse"]
    doublings, moves = pulse["doublings"], pulse["moves"]
    values = deck_values(flow, info, arc, state, polarity, points, "pulse")
    starts, fulls = zip(*[bracket(p, flow.header.ramp_time(p["slew"]) * 1e3, doublings) for p in points])
    finals = [p.get("final", FINAL_BRACKET_PS) for p in points]
    trials = max(2 + moves + start[3] + 2 + doublings + max(full[2]) for start, full in zip(starts, fulls))
    values.update({
        "doublings": doublings,
        "moves": moves,
        "lowers": decks.numbers([start[0] for start in starts]),
        "uppers": decks.numbers([start[1] for start in starts]),
        "narrows": decks.numbers([start[2] for start in starts]),
        "halvings": decks.numbers([start[3] for start in starts]),
        "full_lowers": decks.numbers([full[0] for full in fulls]),
        "full_uppers": decks.numbers([full[1] for full in fulls]),
        "full_halvings": decks.numbers([count for full in fulls for count in full[2]]),
        "finals": decks.numbers(finals),
        "stride": doublings + 1,
        "trials": trials,
    })
    return {
        "folder": str(flow.run_dir(stage, info["cell"], name)),
        "text": decks.render("pulse", values),
        "count": len(points),
        "finals": finals,
    }


def bisection_run(job):
    output = run_deck(job["folder"], job["text"])
    check_errors(output, job["folder"])
    trials = records(output, "trial", TRIAL_FIELDS, job["folder"])
    results = records(output, "tmpw", RESULT_FIELDS, job["folder"])

    # ngspice echoes six digits, too few for a 0.025 ps lattice from 1 ns up, so the ends of a
    # measured final bracket are put back on their lattice.
    for result in results:
        p = int(result["p"])
        if int(result["status"]) == 0 and 0 <= p < len(job["finals"]):
            final = job["finals"][p]
            result["upper"] = round(result["upper"] / final) * final
            result["lower"] = round(result["lower"] / final) * final
    return {"trials": trials, "results": results}


def interpret(result, trials, point, where):
    # Turn one point's deck result into tmpw in ps, or stop with the values that failed.
    status = int(result["status"])
    if status == 0:
        if int(result["halved"]) < 1:
            raise PulseError(f"{where}: bisection made no halving")
        return result["upper"]
    mine = [t for t in trials if int(t["p"]) == int(result["p"])]
    detail = "; ".join(f"w={t['width']:.1f} ps margin={t['margin']:.3f} V end={t['vend']:.3f} V" for t in mine)
    raise PulseError(f"{where}: {STATUS.get(status, 'unknown status')} at slew {point['slew']:.4g} ns, "
                     f"load {point['load']:.4g} pF, upper {point['upper']:.1f} ps ({detail})")


# POINT SETTINGS FROM NLDM

def point_settings(flow, slew, load, delay_ns, transition_ns):
    ramp = flow.header.ramp_time(slew) * 1e3
    delay, transition = delay_ns * 1e3, transition_ns * 1e3
    return {
        "slew": slew,
        "load": load,
        "upper": 2.0 * delay + ramp,
        "settle": 500.0 + 2.0 * (delay + transition),
        "transition": transition,
    }


def widest(values, where):
    # The side state kept for tmpw is the one that needs the widest pulse, since a pulse narrower
    # than that can be lost in some state.
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[0] == 0:
        raise PulseError(f"{where}: no side state to choose from")
    if np.isnan(values).any():
        raise PulseError(f"{where}: a point has no result")
    return values.max(axis=0)


def kept_states(values, where):
    # The index of the side state that widest keeps at each point; the first of equals.
    widest(values, where)
    return np.asarray(values, dtype=float).argmax(axis=0).tolist()


def measure_many(flow, info, requests, stage, tag, steps=False, kept=False, counts=False):
    # Each request is (arc, polarity, points), or (arc, polarity, points, info) for another
    # cell; all their decks run in one pool. Returns tmpw in ps for each request and point, the
    # widest side state kept, with steps also the width of the final bracket (the largest over
    # the states), with kept the index of the kept state, and with counts the transients that
    # each point took over all its states and its share of the decks' seconds, by transients.
    requests = [request if len(request) == 4 else (*request, info) for request in requests]
    groups = [(r, s, state) for r, (arc, _, _, _) in enumerate(requests) for s, state in enumerate(arc["states"])]
    most = decks.COMPOSE_MOST // (flow.config["pulse"]["doublings"] + 1)
    split = deck_split([len(requests[r][2]) for r, _, _ in groups], flow.jobs, least=BISECTION_LEAST, most=most)
    jobs, owners = [], []
    for (r, s, state), parts in zip(groups, split):
        arc, polarity, points, owner = requests[r]
        for d, part in enumerate(parts):
            name = f"{tag}_{arc['name']}_{polarity}_{s}_{d}_{r}"
            jobs.append(bisection_job(flow, owner, arc, state, polarity, [points[k] for k in part], name, stage))
            owners.append((r, s, part))
    outputs, times = run_jobs(bisection_run, jobs, flow.jobs, f"{stage} {tag}", with_times=True)
    shape = lambda arc, points: (len(arc["states"]), len(points))
    values = [np.full(shape(arc, points), np.nan) for arc, _, points, _ in requests]
    brackets = [np.full(shape(arc, points), np.nan) for arc, _, points, _ in requests]
    transients = [np.zeros(shape(arc, points)) for arc, _, points, _ in requests]
    seconds = [np.zeros(shape(arc, points)) for arc, _, points, _ in requests]
    for (r, s, part), job, output, elapsed in zip(owners, jobs, outputs, times):
        points = requests[r][2]
        for k, result in zip(part, place(output["results"], job["count"], job["folder"])):
            values[r][s, k] = interpret(result, output["trials"], points[k], job["folder"])
            brackets[r][s, k] = result["upper"] - result["lower"]
        for trial in output["trials"]:
            transients[r][s, part[int(trial["p"])]] += 1
            seconds[r][s, part[int(trial["p"])]] += elapsed / len(output["trials"])
    tmpw = [widest(table, f"{owner['cell']} {arc['name']} {polarity}").tolist()
            for table, (arc, polarity, _, owner) in zip(values, requests)]
    extra = []
    if steps:
        extra.append([bracket.max(axis=0).tolist() for bracket in brackets])
    if kept:
        extra.append([kept_states(table, f"{owner['cell']} {arc['name']} {polarity}")
                      for table, (arc, polarity, _, owner) in zip(values, requests)])
    if counts:
        extra.append([table.sum(axis=0).astype(int).tolist() for table in transients])
        extra.append([table.sum(axis=0).tolist() for table in seconds])
    return (tmpw, *extra) if extra else tmpw


def measure(flow, info, arc, polarity, points, stage, tag):
    return measure_many(flow, info, [(arc, polarity, points)], stage, tag)[0]


# OUTPUT WIDTH DECK

def width_job(flow, info, arc, state, polarity, points, name, stage="pulse"):
    # Each point carries its input widths in ps.
    firsts = np.cumsum([0] + [len(p["widths"]) for p in points[:-1]])
    values = deck_values(flow, info, arc, state, polarity, points, "width")
    values.update({
        "widths": decks.numbers([w for p in points for w in p["widths"]]),
        "firsts": decks.numbers(firsts),
        "counts": decks.numbers([len(p["widths"]) for p in points]),
    })
    return {
        "folder": str(flow.run_dir(stage, info["cell"], name)),
        "text": decks.render("width", values),
        "count": len(points),
        "widths": [len(p["widths"]) for p in points],
    }


def width_run(job):
    output = run_deck(job["folder"], job["text"])
    check_errors(output, job["folder"])
    return records(output, "width", WIDTH_FIELDS, job["folder"])


def output_widths(rows, points, output_rest, band, where):
    # Output width in ps of every input width of every point. Each trial must reach its stop time,
    # pass and return to rest; one that does not stops the point with its values, never a default.
    found = {}
    for row in rows:
        key = (int(row["p"]), int(row["k"]))
        if not (0 <= key[0] < len(points) and 0 <= key[1] < len(points[key[0]]["widths"])) or key in found:
            raise PulseError(f"{where}: width trial {key} unexpected or reported twice")
        found[key] = row
    out = []
    for p, point in enumerate(points):
        widths = []
        for k, width in enumerate(point["widths"]):
            row = found.get((p, k))
            if row is None:
                raise PulseError(f"{where}: no result for input width {width:.1f} ps at point {p}")
            problem = ("the transient stopped early" if row["reached"] < 0.9999 * row["stop"] else
                       "the pulse was filtered" if row["margin"] <= 0 else
                       "the output never returned" if abs(row["vend"] - output_rest) >= band else "")
            if problem:
                raise PulseError(f"{where}: {problem} at slew {point['slew']:.4g} ns, load {point['load']:.4g} pF, "
                                 f"input width {row['width']:.2f} ps (margin {row['margin']:.3f} V, "
                                 f"end {row['vend']:.3f} V)")
            widths.append(row["width_out"])
        out.append(widths)
    return out


def measure_widths(flow, requests, stage, tag, times=False):
    # Each request is (arc, polarity, points, info, states), states holding the side state of
    # each point. Returns the output widths in ps for each request, point and input width, and
    # with times each point's share of its deck's seconds, by width trials.
    # A width trial is one transient, against a dozen for a bisection, so one deck a worker
    # is enough to keep the pool balanced.
    for arc, polarity, _, owner, states in requests:
        for state in states:
            if not (isinstance(state, (int, np.integer)) and 0 <= state < len(arc["states"])):
                raise PulseError(f"{owner['cell']} {arc['name']} {polarity}: kept side state {state!r} is not one "
                                 f"of the arc's {len(arc['states'])} states")
    groups = [(r, s, state, [k for k, kept in enumerate(requests[r][4]) if kept == s])
              for r, (arc, _, _, _, _) in enumerate(requests) for s, state in enumerate(arc["states"])]
    widest_point = max((len(point["widths"]) for _, _, points, _, _ in requests for point in points), default=1)
    split = deck_split([len(mine) for _, _, _, mine in groups], flow.jobs, per_worker=1, least=WIDTH_LEAST,
                       most=decks.COMPOSE_MOST // max(widest_point, 1))
    jobs, owners = [], []
    for (r, s, state, mine), parts in zip(groups, split):
        arc, polarity, points, owner, _ = requests[r]
        for d, indices in enumerate(parts):
            part = [mine[k] for k in indices]
            name = f"{tag}_{arc['name']}_{polarity}_{s}_{d}_{r}"
            jobs.append(width_job(flow, owner, arc, state, polarity, [points[i] for i in part], name, stage))
            owners.append((r, part))
    outputs, elapsed = run_jobs(width_run, jobs, flow.jobs, f"{stage} {tag}", with_times=True)
    results = [[None] * len(points) for _, _, points, _, _ in requests]
    seconds = [[0.0] * len(points) for _, _, points, _, _ in requests]
    for (r, part), job, rows, deck_seconds in zip(owners, jobs, outputs, elapsed):
        arc, polarity, points, owner, _ = requests[r]
        _, output_rest, _ = levels(flow, arc, polarity)
        widths = output_widths(rows, [points[i] for i in part], output_rest, RETURN_BAND * flow.header.vdd,
                               job["folder"])
        for i, value in zip(part, widths):
            results[r][i] = value
            seconds[r][i] = deck_seconds * len(value) / len(rows)
    return (results, seconds) if times else results


def measure_sites(flow, requests, stage, tag):
    # Each request is (arc, polarity, info, points, above): bisection settings with their
    # expected tmpw, and for each point the widths above tmpw in ns. tmpw is bisected to the width
    # bracket and the output width measured at each width above it in the side state that tmpw
    # kept. Returns per request and point the tmpw and the output widths, in ns.
    points = [[width_site(point) for point in request[3]] for request in requests]
    tmpw, kept = measure_many(flow, None, [(arc, polarity, mine, info) for (arc, polarity, info, _, _), mine
                                           in zip(requests, points)], stage, f"{tag}_tmpw", kept=True)
    trials = [(arc, polarity, [dict(point, widths=[value + 1e3 * u for u in widths])
                               for point, value, widths in zip(mine, values, above)], info, states)
              for (arc, polarity, info, _, above), mine, values, states in zip(requests, points, tmpw, kept)]
    widths = measure_widths(flow, trials, stage, tag)
    return [[(value / 1e3, [w / 1e3 for w in out]) for value, out in zip(values, outs)]
            for values, outs in zip(tmpw, widths)]


def nldm_points(flow, nominal, arc, indices):
    timing = {k: np.array(v) for k, v in nominal["timing"][arc["name"]].items()}
    delay = np.maximum(timing["cell_rise"], timing["cell_fall"])
    transition = np.maximum(timing["rise_transition"], timing["fall_transition"])
    slews, loads = nominal["index_1"], nominal["index_2"]
    return [point_settings(flow, slews[i], loads[j], delay[i, j], transition[i, j]) for i, j in indices]


# STAGE

def design_job(job):
    return next_points(*job)


def expecting(point, expected_ps):
    return point if expected_ps is None else {**point, "expected": expected_ps}


def settings_at(flow, nominal_points, name, slew, load):
    get = lambda table: nominal_points.get(name, table, slew, load)
    return point_settings(flow, slew, load, max(get("cell_rise"), get("cell_fall")),
                          max(get("rise_transition"), get("fall_transition")))


def run(flow, cells):
    # All cells share one pool of decks. After the initial design, each round fits every table,
    # adds the candidate points where the leave-one-out fits disagree most, and measures them.
    settings = flow.config["pulse"]
    spec = read_spec()["pulse"]
    tables, members, bases, slews_of, loads_of = [], {}, {}, {}, {}
    for cell in cells:
        info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
        arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
        nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
        members[cell] = NominalPoints(flow, info, arcs, nominal)
        slews, loads, indices = base_grid(settings, cell, nominal["index_1"], nominal["index_2"])
        design = [(slews[i], loads[j]) for i, j in indices]
        for arc in arcs:
            name = (cell, arc["name"])
            bases[name] = (slews[0], loads[0])
            slews_of[name], loads_of[name] = slews, loads
            for polarity in POLARITIES:
                lead = lead_edge(flow, arc, polarity)
                threshold = nominal["threshold"][arc["name"]][polarity]
                tables.append({"cell": cell, "info": info, "arc": arc, "polarity": polarity, "name": name,
                               "candidates": candidate_points(slews, loads), "new": list(design), "points": [],
                               "covariate": point_covariate(flow, name, polarity, threshold, lead, bases[name])})
    nominal_points = NominalSet(members)
    wanted = {}
    for t in tables:
        places = t["candidates"] if settings["added_rounds"] > 0 else t["new"]
        wanted.setdefault(t["name"], set()).update(covariate_points(places, bases[t["name"]]))
    nominal_points.fetch(wanted)
    if settings["added_rounds"] > 0:
        for t in tables:
            t["x"] = np.array([t["covariate"](nominal_points, s, l) for s, l in t["candidates"]])
            t["index"] = {point: k for k, point in enumerate(t["candidates"])}

    for round_number in range(settings["added_rounds"] + 1):
        waiting = [t for t in tables if t["new"]]
        if not waiting:
            break
        # Later rounds bisect around the current fit.
        requests = [(t["arc"], t["polarity"], [expecting(settings_at(flow, nominal_points, t["name"], s, l),
                                                         t.get("predicted", {}).get((s, l)))
                                               for s, l in t["new"]], t["info"]) for t in waiting]
        for t, tmpw in zip(waiting, measure_many(flow, None, requests, "pulse", f"train{round_number}")):
            t["points"] += [{"slew": s, "load": l, "tmpw": value / 1e3, "round": round_number}
                            for (s, l), value in zip(t["new"], tmpw)]
            t["new"] = []
        if round_number == settings["added_rounds"]:
            break
        jobs = []
        for t in waiting:
            chosen = [t["index"][(p["slew"], p["load"])] for p in t["points"]]
            jobs.append((t["x"], [s for s, _ in t["candidates"]], chosen, [p["tmpw"] for p in t["points"]],
                         spec["heldout_error_pct"], spec["heldout_error_ps"], settings["added_per_round"],
                         settings["added_spread"],
                         judged_folds([(p["slew"], p["load"]) for p in t["points"]], slews_of[t["name"]],
                                      loads_of[t["name"]]),
                         family_candidates(settings, t["cell"])))
        for t, (added, predicted) in zip(waiting, run_jobs(design_job, jobs, flow.jobs,
                                                           f"pulse design {round_number + 1}")):
            t["new"] = [t["candidates"][k] for k in added]
            t["predicted"] = {point: value * 1e3 for point, value in zip(t["candidates"], predicted)}

    # The width stage bisects tmpw at the output width tables' points around the last fit.
    train = {}
    for t in tables:
        entry = train.setdefault(t["cell"], {"cell": t["cell"], "tmpw": {}, "expected": {}})
        entry["tmpw"].setdefault(t["arc"]["name"], {})[t["polarity"]] = sorted(
            t["points"], key=lambda p: (p["slew"], p["load"]))
        entry["expected"].setdefault(t["arc"]["name"], {})[t["polarity"]] = [
            [s, l, value] for (s, l), value in sorted(t.get("predicted", {}).items())]
    for cell, entry in train.items():
        write_json(flow.corner_dir(cell) / "pulse_train.json", entry)


run.whole_library = True
run.pulse_tables = True


# OUTPUT WIDTH STAGE

def width_site(point):
    # A width point's tmpw, bisected to the finer final bracket, since just above tmpw the output
    # width moves by up to 25 ps per ps of placement.
    return {**point, "final": WIDTH_BRACKET_PS}


def run_widths(flow, cells):
    # tmpw is bisected at every slew and load of the table, around the tmpw table's last fit where
    # there is one, and the output width measured at the design's widths above it, in the side
    # state that tmpw kept.
    tables = []
    for cell in cells:
        info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
        arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
        nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
        expected = read_json(flow.corner_dir(cell) / "pulse_train.json", "pulse").get("expected", {})
        above = width_axis(nominal)
        indices = [(i, j) for i in WIDTH_SLEWS for j in range(len(nominal["index_2"]))]
        kind = width_design_kind(flow.config["pulse"], cell)
        design = width_design(kind, len(WIDTH_SLEWS), len(nominal["index_2"]), len(above))
        for arc in arcs:
            for polarity in POLARITIES:
                if not builds_width(flow, cell, arc, polarity):
                    continue
                fit = {(s, l): value for s, l, value in expected.get(arc["name"], {}).get(polarity, [])}
                points = [expecting(width_site(point), fit.get((point["slew"], point["load"])))
                          for point in nldm_points(flow, nominal, arc, indices)]
                tables.append({"cell": cell, "info": info, "arc": arc, "polarity": polarity, "above": above,
                               "kind": kind, "design": design, "points": points,
                               "slews": [nominal["index_1"][i] for i in WIDTH_SLEWS], "loads": nominal["index_2"]})
    requests = []
    for t in tables:
        widths = [[] for _ in t["points"]]
        t["order"] = [[] for _ in t["points"]]
        columns = len(t["loads"])
        for a, j, k in t["design"]:
            widths[a * columns + j].append(t["above"][k])
            t["order"][a * columns + j].append(k)
        requests.append((t["arc"], t["polarity"], t["info"], t["points"], widths))
    train = {cell: {"cell": cell, "output_width": {}} for cell in cells}
    for t, sites in zip(tables, measure_sites(flow, requests, "pulse", "width")):
        columns = len(t["loads"])
        points = [{"slew_index": n // columns, "load_index": n % columns, "width_index": k, "width_out": value}
                  for n, (_, values) in enumerate(sites) for k, value in zip(t["order"][n], values)]
        train[t["cell"]]["output_width"].setdefault(t["arc"]["name"], {})[t["polarity"]] = {
            "index_1": t["slews"], "index_2": t["loads"], "index_3": t["above"], "design": t["kind"],
            "tmpw": [[sites[a * columns + j][0] for j in range(columns)] for a in range(len(t["slews"]))],
            "points": sorted(points, key=lambda p: (p["slew_index"], p["load_index"], p["width_index"]))}
    for cell, entry in train.items():
        write_json(flow.corner_dir(cell) / "width_train.json", entry)


run_widths.whole_library = True
run_widths.pulse_tables = True
