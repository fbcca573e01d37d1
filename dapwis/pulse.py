import numpy as np

from . import decks
from .design import POLARITIES, WIDTH_SLEWS, candidate_points, levels, training_design, width_axis, width_design
from .flow import read_json, read_spec, write_json
from .nominal import START_PS
from .refine import NominalPoints, NominalSet, covariate_points
from .simulate import check_errors, place, records, run_deck, run_jobs
from .surrogate import lead_edge, next_points, point_covariate

STATUS = {0: "measured", 1: "flat input passes", 2: "upper end never passes", 3: "output never returns",
          4: "transient stopped early"}
TRIAL_FIELDS = ["p", "phase", "width", "margin", "width_out", "vend"]
RESULT_FIELDS = ["p", "status", "upper", "lower", "doubled", "halved"]
WIDTH_FIELDS = ["p", "k", "width", "margin", "width_out", "vend", "reached", "stop"]
# The output has returned when it lies within this share of the supply of its resting level.
RETURN_BAND = 0.1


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


def bisection_job(flow, info, arc, state, polarity, points, name, stage="pulse"):
    pulse = flow.config["pulse"]
    values = deck_values(flow, info, arc, state, polarity, points, "pulse")
    values.update({
        "doublings": pulse["doublings"],
        "halvings": pulse["halvings"],
        "uppers": decks.numbers([p["upper"] for p in points]),
    })
    return {
        "folder": str(flow.run_dir(stage, info["cell"], name)),
        "text": decks.render("pulse", values),
        "count": len(points),
    }


def bisection_run(job):
    output = run_deck(job["folder"], job["text"])
    check_errors(output, job["folder"])
    trials = records(output, "trial", TRIAL_FIELDS, job["folder"])
    results = records(output, "tmpw", RESULT_FIELDS, job["folder"])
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


def measure_many(flow, info, requests, stage, tag, steps=False, kept=False):
    # Each request is (arc, polarity, points), or (arc, polarity, points, info) for another
    # cell; all their decks run in one pool. Returns tmpw in ps for each request and point, the
    # widest side state kept, with steps also the width of the final bracket (the largest over
    # the states), and with kept the index of the kept state.
    chunk = max(1, int(flow.config["verify"].get("points_per_deck", 8)))
    requests = [request if len(request) == 4 else (*request, info) for request in requests]
    jobs, owners = [], []
    for r, (arc, polarity, points, owner) in enumerate(requests):
        for s, state in enumerate(arc["states"]):
            for start in range(0, len(points), chunk):
                part = points[start: start + chunk]
                name = f"{tag}_{arc['name']}_{polarity}_{s}_{start // chunk}"
                jobs.append(bisection_job(flow, owner, arc, state, polarity, part, name, stage))
                owners.append((r, s, start))
    outputs = run_jobs(bisection_run, jobs, flow.jobs, f"{stage} {tag}")
    values = [np.full((len(arc["states"]), len(points)), np.nan) for arc, _, points, _ in requests]
    brackets = [np.full((len(arc["states"]), len(points)), np.nan) for arc, _, points, _ in requests]
    for (r, s, start), job, output in zip(owners, jobs, outputs):
        points = requests[r][2]
        for k, result in enumerate(place(output["results"], job["count"], job["folder"])):
            values[r][s, start + k] = interpret(result, output["trials"], points[start + k], job["folder"])
            brackets[r][s, start + k] = result["upper"] - result["lower"]
    tmpw = [widest(table, f"{owner['cell']} {arc['name']} {polarity}").tolist()
            for table, (arc, polarity, _, owner) in zip(values, requests)]
    extra = []
    if steps:
        extra.append([bracket.max(axis=0).tolist() for bracket in brackets])
    if kept:
        extra.append([kept_states(table, f"{owner['cell']} {arc['name']} {polarity}")
                      for table, (arc, polarity, _, owner) in zip(values, requests)])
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


def measure_widths(flow, requests, stage, tag):
    # Each request is (arc, polarity, points, info, states), states holding the side state of
    # each point. Returns the output widths in ps for each request, point and input width.
    budget = max(1, int(flow.config["verify"].get("points_per_deck", 8))) * (
        2 + flow.config["pulse"]["doublings"] + flow.config["pulse"]["halvings"])
    jobs, owners = [], []
    for r, (arc, polarity, points, owner, states) in enumerate(requests):
        for s, state in enumerate(arc["states"]):
            mine = [k for k, state_index in enumerate(states) if state_index == s]
            part, trials = [], 0
            for k in mine + [None]:
                if part and (k is None or trials + len(points[k]["widths"]) > budget):
                    name = f"{tag}_{arc['name']}_{polarity}_{s}_{part[0]}"
                    jobs.append(width_job(flow, owner, arc, state, polarity, [points[i] for i in part], name, stage))
                    owners.append((r, part))
                    part, trials = [], 0
                if k is not None:
                    part.append(k)
                    trials += len(points[k]["widths"])
    outputs = run_jobs(width_run, jobs, flow.jobs, f"{stage} {tag}")
    results = [[None] * len(points) for _, _, points, _, _ in requests]
    for (r, part), job, rows in zip(owners, jobs, outputs):
        arc, polarity, points, owner, _ = requests[r]
        _, output_rest, _ = levels(flow, arc, polarity)
        widths = output_widths(rows, [points[i] for i in part], output_rest, RETURN_BAND * flow.header.vdd,
                               job["folder"])
        for i, value in zip(part, widths):
            results[r][i] = value
    return results


def nldm_points(flow, nominal, arc, indices):
    timing = {k: np.array(v) for k, v in nominal["timing"][arc["name"]].items()}
    delay = np.maximum(timing["cell_rise"], timing["cell_fall"])
    transition = np.maximum(timing["rise_transition"], timing["fall_transition"])
    slews, loads = nominal["index_1"], nominal["index_2"]
    return [point_settings(flow, slews[i], loads[j], delay[i, j], transition[i, j]) for i, j in indices]


# STAGE

def design_job(job):
    return next_points(*job)


def settings_at(flow, nominal_points, name, slew, load):
    get = lambda table: nominal_points.get(name, table, slew, load)
    return point_settings(flow, slew, load, max(get("cell_rise"), get("cell_fall")),
                          max(get("rise_transition"), get("fall_transition")))


def run(flow, cells):
    # All cells share one pool of decks. After the initial design, each round fits every table,
    # adds the candidate points where the leave-one-out fits disagree most, and measures them.
    settings = flow.config["pulse"]
    spec = read_spec()["pulse"]
    tables, members, base_loads = [], {}, {}
    for cell in cells:
        info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
        arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
        nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
        members[cell] = NominalPoints(flow, info, arcs, nominal)
        slews, loads = nominal["index_1"], nominal["index_2"]
        design = [(slews[i], loads[j]) for i, j in training_design(len(slews), len(loads))]
        for arc in arcs:
            name = (cell, arc["name"])
            base_loads[name] = loads[0]
            for polarity in POLARITIES:
                lead = lead_edge(flow, arc, polarity)
                threshold = nominal["threshold"][arc["name"]][polarity]
                tables.append({"cell": cell, "info": info, "arc": arc, "polarity": polarity, "name": name,
                               "candidates": candidate_points(slews, loads), "new": list(design), "points": [],
                               "covariate": point_covariate(flow, name, polarity, threshold, lead, loads[0])})
    nominal_points = NominalSet(members)
    if settings["added_rounds"] > 0:
        wanted = {}
        for t in tables:
            wanted.setdefault(t["name"], set()).update(covariate_points(t["candidates"], base_loads[t["name"]]))
        nominal_points.fetch(wanted)
        for t in tables:
            t["x"] = np.array([t["covariate"](nominal_points, s, l) for s, l in t["candidates"]])
            t["index"] = {point: k for k, point in enumerate(t["candidates"])}

    for round_number in range(settings["added_rounds"] + 1):
        waiting = [t for t in tables if t["new"]]
        if not waiting:
            break
        requests = [(t["arc"], t["polarity"], [settings_at(flow, nominal_points, t["name"], s, l) for s, l in t["new"]],
                     t["info"]) for t in waiting]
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
                         settings["added_spread"]))
        for t, added in zip(waiting, run_jobs(design_job, jobs, flow.jobs, f"pulse design {round_number + 1}")):
            t["new"] = [t["candidates"][k] for k in added]

    train = {}
    for t in tables:
        entry = train.setdefault(t["cell"], {"cell": t["cell"], "tmpw": {}, "output_width": {}})
        entry["tmpw"].setdefault(t["arc"]["name"], {})[t["polarity"]] = sorted(
            t["points"], key=lambda p: (p["slew"], p["load"]))
    for cell, arc_name, polarity, record in output_width_training(flow, cells):
        train[cell]["output_width"].setdefault(arc_name, {})[polarity] = record
    for cell, entry in train.items():
        write_json(flow.corner_dir(cell) / "pulse_train.json", entry)


def output_width_training(flow, cells):
    # tmpw is bisected at every slew and load of the table, and the output width measured at the
    # design's widths above it, in the side state that tmpw kept.
    tables = []
    for cell in cells:
        info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
        arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
        nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
        above = width_axis(nominal)
        indices = [(i, j) for i in WIDTH_SLEWS for j in range(len(nominal["index_2"]))]
        design = width_design(len(WIDTH_SLEWS), len(nominal["index_2"]), len(above))
        for arc in arcs:
            for polarity in POLARITIES:
                tables.append({"cell": cell, "info": info, "arc": arc, "polarity": polarity, "above": above,
                               "design": design, "points": nldm_points(flow, nominal, arc, indices),
                               "slews": [nominal["index_1"][i] for i in WIDTH_SLEWS], "loads": nominal["index_2"]})
    tmpw, kept = measure_many(flow, None, [(t["arc"], t["polarity"], t["points"], t["info"]) for t in tables],
                              "pulse", "width_tmpw", kept=True)
    requests = []
    for t, values, states in zip(tables, tmpw, kept):
        columns = len(t["loads"])
        t["tmpw"] = np.array(values).reshape(len(t["slews"]), columns) / 1e3
        trials = [dict(point, widths=[]) for point in t["points"]]
        for a, j, k in t["design"]:
            trials[a * columns + j]["widths"].append(values[a * columns + j] + 1e3 * t["above"][k])
        requests.append((t["arc"], t["polarity"], trials, t["info"], states))
    for t, widths in zip(tables, measure_widths(flow, requests, "pulse", "width")):
        columns = len(t["loads"])
        order = {}
        for a, j, k in t["design"]:
            order.setdefault(a * columns + j, []).append(k)
        points = [{"slew_index": n // columns, "load_index": n % columns, "width_index": k, "width_out": value / 1e3}
                  for n, values in enumerate(widths) for k, value in zip(order[n], values)]
        yield t["cell"], t["arc"]["name"], t["polarity"], {
            "index_1": t["slews"], "index_2": t["loads"], "index_3": t["above"], "tmpw": t["tmpw"].tolist(),
            "points": sorted(points, key=lambda p: (p["slew_index"], p["load_index"], p["width_index"]))}


run.whole_library = True
run.pulse_tables = True
