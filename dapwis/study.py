import dataclasses
import json
import re
from pathlib import Path

import numpy as np

from . import arcs as arcs_stage, netlist as netlist_stage, nominal as nominal_stage
from .cli import run_stages
from .design import (POLARITIES, SINGLE_STAGE_WIDTHS, WIDTH_SLEWS, base_grid, builds_width, single_stage,
                     width_axis, width_design)
from .liberty import arc_key
from .flow import read_json, write_json
from .nominal import edges_to_tables
from .pulse import (ROUNDING, WIDTH_BRACKET_PS, bisection_job, bisection_run, expecting, interpret, measure_many,
                    measure_widths, nldm_points, settings_at, widest, width_site)
from .refine import NominalPoints, NominalSet, covariate_points
from .simulate import place, run_jobs
from .surrogate import (FitError, bound_ratio, convex_candidates, family_candidates, fit_table, fit_tmpw,
                        lead_edge, point_covariate, shared_offset_candidates)
from .verify.interpolation import interpolate, interpolate_3
from .width import CANDIDATES, WidthFit, base_columns, fit_widths
from .verify.pulse import fit_table as fit_results_table, point_at, review_points, table_points, training_points
from .verify.readback import VerifyError, library_arcs, read_library


# STUDY CONFIGURATION

def study_flow(flow):
    # The flow with the study cells' single- and two-stage families added to the library's.
    pulse_settings = flow.config["pulse"]
    families = pulse_settings["twenty_point"]["families"] + flow.config["study"]["twenty_point_families"]
    pulse_settings = {**pulse_settings, "twenty_point": {**pulse_settings["twenty_point"], "families": families}}
    return dataclasses.replace(flow, config={**flow.config, "pulse": pulse_settings})


# FULL PULSE GRIDS OF DESIGN CELLS

def base_tables(flow, cell):
    # The cell's pulse tables on their base grids, with the nominal values that their covariates
    # and bisection settings read.
    info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
    arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
    nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
    slews, loads, design = base_grid(flow.config["pulse"], cell, nominal["index_1"], nominal["index_2"])
    members = NominalPoints(flow, info, arcs, nominal)
    grid = [(s, l) for s in slews for l in loads]
    NominalSet({cell: members}).fetch({(cell, arc["name"]): covariate_points(grid, (slews[0], loads[0]))
                                      for arc in arcs})
    return info, arcs, nominal, members, slews, loads, design


def prepare(flow, cell):
    # Netlist, arcs and, unless built already, the nominal tables of a study cell.
    netlist_stage.run(flow, cell)
    arcs_stage.run(flow, cell)
    if not (flow.corner_dir(cell) / "nominal.json").is_file():
        nominal_stage.run(flow, [cell])


def grid(flow, cells):
    # Every point of every tmpw table's base grid, measured directly. The surrogate's form is
    # worked out on cells outside the library with these grids, so the library's held-out points
    # play no part in choosing it.
    written = []
    for cell in cells:
        prepare(flow, cell)
        info, arcs, _, members, slews, loads, _ = base_tables(flow, cell)
        requests = [(arc, polarity, [settings_at(flow, members, arc["name"], s, l) for s in slews for l in loads])
                    for arc in arcs for polarity in POLARITIES]
        tmpw = {}
        for (arc, polarity, _), values in zip(requests, measure_many(flow, info, requests, "study", "grid")):
            tmpw.setdefault(arc["name"], {})[polarity] = (np.array(values).reshape(len(slews), len(loads)) / 1e3).tolist()
        path = flow.build / "study" / "grid" / f"{cell}.json"
        write_json(path, {"cell": cell, "index_1": slews, "index_2": loads, "tmpw": tmpw})
        written.append(path)
    return written


# SURROGATE ON THE FULL GRIDS

# "all candidates" are those that the flow offers the cell's family.
FORM_SETS = {"all candidates": None, "without the concave knees": convex_candidates,
             "shared offset only": shared_offset_candidates}


def surrogate_job(job):
    grid, design, measured, percent, picoseconds, forms = job
    from threadpoolctl import threadpool_limits
    with threadpool_limits(1):
        table, model, _ = fit_table(grid, design, measured, percent, picoseconds, forms)
    return table, model.name


def surrogate(flow, cells, spec):
    # Fits each table on the first training design of its base grid, as the fit stage does before
    # sequential design, and compares the table with every measured point that the fit did not
    # train on, with every candidate, without the concave knees, and with the candidates before
    # the light offset.
    percent, picoseconds = spec["heldout_error_pct"], spec["heldout_error_ps"]
    tables, jobs = [], []
    for cell in cells:
        data = read_json(flow.build / "study" / "grid" / f"{cell}.json", "study grid")
        _, arcs, nominal, members, slews, loads, design = base_tables(flow, cell)
        if data["index_1"] != slews or data["index_2"] != loads:
            raise ValueError(f"{cell}: the study grid was measured on other axes than the cell's base grid")
        for arc in arcs:
            for polarity in POLARITIES:
                measured = np.array(data["tmpw"][arc["name"]][polarity])
                covariate = point_covariate(flow, arc["name"], polarity, nominal["threshold"][arc["name"]][polarity],
                                            lead_edge(flow, arc, polarity), (slews[0], loads[0]))
                grid = np.array([[covariate(members, s, l) for l in loads] for s in slews])
                for forms in FORM_SETS:
                    tables.append((cell, arc["name"], polarity, forms, measured, slews, loads, design))
                    jobs.append((grid, design, [measured[i, j] for i, j in design], percent, picoseconds,
                                 FORM_SETS[forms] or family_candidates(flow.config["pulse"], cell)))
    lines, totals = [], {forms: [0, 0, 0.0] for forms in FORM_SETS}
    for (cell, arc_name, polarity, forms, measured, slews, loads, design), (table, model) in zip(
            tables, run_jobs(surrogate_job, jobs, flow.jobs, "study surrogate")):
        held = np.ones(measured.shape, bool)
        for i, j in design:
            held[i, j] = False
        ratio = bound_ratio(table, measured, percent, picoseconds)
        misses = int(np.sum(ratio[held] > 1))
        worst = np.unravel_index(np.argmax(np.where(held, ratio, -1)), ratio.shape)
        total = totals[forms]
        total[0] += misses
        total[1] += int(held.sum())
        total[2] = max(total[2], float(ratio[worst]))
        lines.append(f"{cell} {arc_name} tmpw_{polarity} ({forms}): {model}, {misses} of {int(held.sum())} held-out "
                     f"points beyond the bound, worst {ratio[worst]:.2f} of the bound at slew {slews[worst[0]]:.4g} ns, "
                     f"load {loads[worst[1]]:.4g} pF ({table[worst] * 1e3:.1f} against {measured[worst] * 1e3:.1f} ps)")
    for forms, (misses, points, worst) in totals.items():
        lines.append(f"study surrogate ({forms}): {misses} of {points} held-out points beyond the bound, "
                     f"worst {worst:.2f} of the bound")
    return lines


# OUTPUT WIDTH FORMS

def width_grid(flow, cells):
    # tmpw at every base site of each output width table, bisected as the width stage bisects it,
    # and the output width at every width of its axis in the side state that tmpw kept, measured
    # directly, so that the designs and forms are compared on cells outside the library.
    written = []
    for cell in cells:
        prepare(flow, cell)
        info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
        arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
        nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
        above = width_axis(nominal)
        sites = [(i, j) for i in WIDTH_SLEWS for j in range(len(nominal["index_2"]))]
        requests = [(arc, polarity, [width_site(point) for point in nldm_points(flow, nominal, arc, sites)])
                    for arc in arcs for polarity in POLARITIES]
        tmpw, kept = measure_many(flow, info, requests, "study", "width_tmpw", kept=True)
        trials = [(arc, polarity, [dict(point, widths=[value + 1e3 * w for w in above])
                                   for point, value in zip(points, values)], info, states)
                  for (arc, polarity, points), values, states in zip(requests, tmpw, kept)]
        data = {"cell": cell, "index_1": [nominal["index_1"][i] for i in WIDTH_SLEWS], "index_2": nominal["index_2"],
                "index_3": above, "tables": {}}
        for (arc, polarity, _), values, widths in zip(requests, tmpw, measure_widths(flow, trials, "study", "width")):
            shape = (len(WIDTH_SLEWS), len(nominal["index_2"]))
            data["tables"].setdefault(arc["name"], {})[polarity] = {
                "tmpw": (np.array(values).reshape(shape) / 1e3).tolist(),
                "width_out": (np.array(widths).reshape(*shape, len(above)) / 1e3).tolist()}
        path = flow.build / "study" / "width" / f"{cell}.json"
        write_json(path, data)
        written.append(path)
    return written


def study_designs(flow, cell):
    # The delay cells' design, or both single-stage designs, which the study chooses between.
    return list(SINGLE_STAGE_WIDTHS) if single_stage(flow.config["pulse"], cell) else ["delay"]


def width_table(flow, cell, data, arc, polarity, nominal):
    where = f"{cell} {arc['name']} pulse_width_out_{polarity}"
    try:
        table = data["tables"][arc["name"]][polarity]
        measured = np.array(table["width_out"], dtype=float)
        tmpw = table["tmpw"]
    except (KeyError, TypeError, ValueError) as error:
        raise FitError(f"{where}: the study's width grid holds no table that parses") from error
    if measured.shape != (len(data["index_1"]), len(data["index_2"]), len(data["index_3"])) or \
            not np.all(np.isfinite(measured)) or not np.all(measured > 0):
        raise FitError(f"{where}: the study's width grid does not match its axes or holds a value that is no width")
    return where, base_columns(flow, arc, polarity, nominal, {**data, "tmpw": tmpw}, where), measured


def width_forms(flow, cells, spec):
    # Each design with the model that the fit stage chooses, fitted to the design's points of the
    # full grids and judged on every other point of the base grid. Each variant alone is shown
    # beside it.
    percent, picoseconds = spec["heldout_error_pct"], spec["heldout_error_ps"]
    lines, totals = [], {}
    for cell in cells:
        data = read_json(flow.build / "study" / "width" / f"{cell}.json", "study width")
        arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
        nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
        for arc in arcs:
            for polarity in POLARITIES:
                where, columns, measured = width_table(flow, cell, data, arc, polarity, nominal)
                for kind in study_designs(flow, cell):
                    design = width_design(kind, *measured.shape)
                    picked = [measured[point] for point in design]
                    held = np.ones(measured.shape, bool)
                    for point in design:
                        held[point] = False
                    fits = [WidthFit(columns, data["index_3"], design, picked, percent, picoseconds, [candidate])
                            for candidate in CANDIDATES]
                    chosen = min(fits, key=lambda fit: fit.scores[0]["loo_rms_bound"])
                    for fit in fits:
                        rows = np.repeat(fit.sites, measured.shape[2], axis=0)
                        above = np.tile(np.asarray(data["index_3"]), len(fit.sites))
                        predicted = fit.predict(rows, above).reshape(measured.shape)
                        ratio = bound_ratio(predicted[held], measured[held], percent, picoseconds)
                        misses = held.copy()
                        misses[held] = ratio > 1
                        if fit is chosen:
                            total = totals.setdefault(("delay" if kind == "delay" else "single", kind),
                                                      {"misses": 0, "points": 0, "worst": 0.0, "tables": 0,
                                                       "clean": 0})
                            total["misses"] += int((ratio > 1).sum())
                            total["points"] += int(held.sum())
                            total["worst"] = max(total["worst"], float(ratio.max()))
                            total["tables"] += 1
                            total["clean"] += int(not (ratio > 1).any())
                        lines.append(f"{where}: {kind} design, {fit.candidate.name}{' (chosen)' if fit is chosen else ''}: "
                                     f"leave-one-out {fit.scores[0]['loo_rms_bound']:.2f} of the bound; "
                                     f"{int((ratio > 1).sum())} of {held.sum()} held-out points miss, worst "
                                     f"{ratio.max():.2f}, misses by width index "
                                     f"{np.bincount(np.nonzero(misses)[2], minlength=measured.shape[2]).tolist()}")
    lines.append("")
    for (group, kind), total in sorted(totals.items()):
        lines.append(f"study width: {kind} design on the {'single- and two-stage' if group == 'single' else 'delay'} "
                     f"cells: {total['misses']} of {total['points']} held-out points miss, worst {total['worst']:.2f} "
                     f"of the bound, {total['clean']} of {total['tables']} tables without a miss")
    single = {kind: total for (group, kind), total in totals.items() if group == "single"}
    if single:
        lines.append(f"study width: single-stage design chosen: {choose_design(single)}")
    return lines


def choose_design(totals):
    # Fewest misses, then the lower worst point; a tie on both is refused rather than broken by order.
    ranked = sorted(totals.items(), key=lambda item: (item[1]["misses"], item[1]["worst"]))
    if len(ranked) > 1 and (ranked[0][1]["misses"], ranked[0][1]["worst"]) == (ranked[1][1]["misses"],
                                                                              ranked[1][1]["worst"]):
        raise ValueError(f"study width: designs {ranked[0][0]} and {ranked[1][0]} tie on misses and worst point")
    return ranked[0][0]


# OUTPUT WIDTH FINAL GRIDS

FINAL_STAGES = ("netlist", "arcs", "nominal", "pulse", "width", "fit")
FINAL_FAMILIES = {"delay": "delay", "single": "single- and two-stage"}
METHODS = {"new": "new method", "today": "today's method"}


def final_path(flow, cell):
    return flow.build / "study" / "width_final" / f"{cell}.json"


def today_path(flow, cell):
    return flow.build / "study" / "width_final" / "today" / f"{cell}.json"


def todays_tables(flow, cells, spec):
    # The width tables of the method that reads tmpw and the knee at added sites from their
    # models, fitted to the same width stage records as the fit stage's tables. pulse_tables.json
    # is not written.
    percent, picoseconds, fraction = spec["heldout_error_pct"], spec["heldout_error_ps"], spec["training_fraction_max"]
    _, tables, nominal_points, bases = fit_tmpw(flow, cells, percent, picoseconds, fraction)
    models = {(t["cell"], t["arc"]["name"], t["polarity"]): (t["model"], t["covariate"], bases[t["name"]])
              for t in tables}
    widths, _ = fit_widths(flow, cells, nominal_points, models, percent, picoseconds, fraction, measures_sites=False)
    return {cell: {"cell": cell, "tables": widths.get(cell, {}).get("tables", {}),
                   "width_design": widths.get(cell, {}).get("design", {})} for cell in cells}


def study_file(path, what, remedy):
    # A file that is missing or does not parse stops the study with its name.
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} not found; {remedy}")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise ValueError(f"{path} does not parse as {what}") from error


def final_axes(entry):
    axes = [np.asarray(entry[f"index_{n}"], dtype=float) for n in (1, 2, 3)]
    if not all(a.ndim == 1 and len(a) > 1 and np.all(np.isfinite(a)) and np.all(np.diff(a) > 0) for a in axes):
        raise ValueError("an axis is not a rising list of numbers")
    return [a.tolist() for a in axes]


def fit_width_table(path, data, arc_name, polarity, placed=False):
    # One output width table of a fit results file, pulse_tables.json or today's tables, with its
    # measured points and, with placed, the tmpw that each slew and load of its axes was placed at.
    where = f"{path}: {arc_name} pulse_width_out_{polarity}"
    try:
        entry = data["tables"][arc_name][f"pulse_width_out_{polarity}"]
        axes = final_axes(entry)
        values = np.array(entry["values"], dtype=float)
        design = [tuple(point) for point in data["width_design"][arc_name][polarity]]
        added = int(entry.get("added_sites", 0))
        sites = {(float(s), float(l)): float(tmpw) for s, l, tmpw in entry["placed"]} if placed else {}
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{where}: no output width table that parses") from error
    shape = tuple(len(axis) for axis in axes)
    if values.shape != shape or not np.all(np.isfinite(values)):
        raise ValueError(f"{where}: the values do not match the axes or hold a value that is no number")
    if len(set(design)) != len(design) or not all(
            len(point) == 3 and all(isinstance(i, int) and 0 <= i < n for i, n in zip(point, shape))
            for point in design):
        raise ValueError(f"{where}: a measured point lies off the axes or is listed twice")
    if placed and (set(sites) != {(s, l) for s in axes[0] for l in axes[1]}
                   or not all(np.isfinite(value) for value in sites.values())):
        raise ValueError(f"{where}: the placed tmpw does not cover every slew and load of the axes")
    return {"axes": axes, "values": values, "design": design, "added_sites": added, "placed": sites}


def final_grid_table(path, data, arc_name, polarity, table):
    # One measured final grid, in ns, which must lie on the fit's axes at the fit's placements.
    where = f"{path}: {arc_name} pulse_width_out_{polarity}"
    try:
        entry = data["tables"][arc_name][polarity]
        axes = final_axes(entry)
        tmpw = np.array(entry["tmpw"], dtype=float)
        measured = np.array(entry["width_out"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{where}: no measured grid that parses") from error
    if measured.shape != tuple(len(axis) for axis in axes) or tmpw.shape != measured.shape[:2]:
        raise ValueError(f"{where}: the measured grid does not match its axes")
    if not (np.all(np.isfinite(measured)) and np.all(measured > 0)):
        raise ValueError(f"{where}: the measured grid holds a value that is no width")
    placed = [[table["placed"][(s, l)] for l in axes[1]] for s in axes[0]] if axes == table["axes"] else None
    if placed is None or tmpw.tolist() != placed:
        raise ValueError(f"{where}: the grid was measured on other axes or placements than the fit's table; "
                         f"measure it again")
    return measured


def final_grid(flow, cells):
    # Every point of every output width table's final grid, measured directly. Each slew and load
    # is placed at the tmpw that the flow bisected there rather than bisected again: a bisection's
    # brackets lie on a fixed lattice of WIDTH_BRACKET_PS, so a fresh one ends in the same cell.
    # An arc with several side states is bisected again to learn which state tmpw kept, and its
    # trials take the tmpw bisected there. That may lie one cell from the flow's, since the
    # deck's time steps follow its bracket; a site further off stops the study.
    tables, members, wanted = [], {}, {}
    for cell in flow.pulse_cells(cells):
        info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
        arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
        nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
        path = flow.corner_dir(cell) / "pulse_tables.json"
        fitted = study_file(path, "the fit results", "run the fit stage first")
        members[cell] = NominalPoints(flow, info, arcs, nominal)
        for arc in arcs:
            for polarity in POLARITIES:
                if not builds_width(flow, cell, arc, polarity):
                    continue
                table = fit_width_table(path, fitted, arc["name"], polarity, placed=True)
                sites = [(s, l) for s in table["axes"][0] for l in table["axes"][1]]
                tables.append({"cell": cell, "info": info, "arc": arc, "polarity": polarity, "table": table,
                               "sites": sites, "where": f"{cell} {arc['name']} pulse_width_out_{polarity}"})
                wanted.setdefault((cell, arc["name"]), set()).update(sites)
    nominal_points = NominalSet(members)
    nominal_points.fetch(wanted, "width_final_nominal")
    for t in tables:
        name = (t["cell"], t["arc"]["name"])
        t["points"] = [width_site(settings_at(flow, nominal_points, name, s, l)) for s, l in t["sites"]]
        t["tmpw"] = [1e3 * t["table"]["placed"][site] for site in t["sites"]]
        t["states"] = [0] * len(t["sites"])

    # Kept side states
    several = [t for t in tables if len(t["arc"]["states"]) > 1]
    if several:
        requests = [(t["arc"], t["polarity"], [expecting(point, tmpw) for point, tmpw in zip(t["points"], t["tmpw"])],
                     t["info"]) for t in several]
        tmpw, kept = measure_many(flow, None, requests, "study", "width_final_tmpw", kept=True)
        for t, values, states in zip(several, tmpw, kept):
            for (s, l), value, placed in zip(t["sites"], values, t["tmpw"]):
                if abs(value - placed) > WIDTH_BRACKET_PS + ROUNDING:
                    raise ValueError(f"{t['where']}: tmpw bisected again at slew {s:.6g} ns, load {l:.6g} pF is "
                                     f"{value:.3f} ps, more than one cell from the {placed:.3f} ps that the flow "
                                     f"placed there")
            moved = sum(abs(value - placed) > ROUNDING for value, placed in zip(values, t["tmpw"]))
            if moved:
                print(f"study width final: {t['where']}: {moved} of {len(values)} sites bisected again one cell "
                      f"from the flow's placement", flush=True)
            t["tmpw"], t["states"] = list(values), states

    # Width trials
    trials = [(t["arc"], t["polarity"], [dict(point, widths=[tmpw + 1e3 * u for u in t["table"]["axes"][2]])
                                         for point, tmpw in zip(t["points"], t["tmpw"])], t["info"], t["states"])
              for t in tables]
    data = {cell: {"cell": cell, "tables": {}} for cell in flow.pulse_cells(cells)}
    for t, widths in zip(tables, measure_widths(flow, trials, "study", "width_final")):
        slews, loads, above = t["table"]["axes"]
        data[t["cell"]]["tables"].setdefault(t["arc"]["name"], {})[t["polarity"]] = {
            "index_1": slews, "index_2": loads, "index_3": above,
            "tmpw": [[t["table"]["placed"][(s, l)] for l in loads] for s in slews],
            "trial_tmpw": (np.array(t["tmpw"]).reshape(len(slews), len(loads)) / 1e3).tolist(),
            "width_out": (np.array(widths).reshape(len(slews), len(loads), len(above)) / 1e3).tolist()}
    written = []
    for cell, entry in data.items():
        write_json(final_path(flow, cell), entry)
        written.append(final_path(flow, cell))
    return written


def width_final(flow, cells, spec):
    # The flow on the study cells, today's width tables beside the fit stage's, and the final grids.
    run_stages(flow, FINAL_STAGES, cells)
    chosen = flow.pulse_cells(cells)
    for cell, entry in todays_tables(flow, chosen, spec).items():
        write_json(today_path(flow, cell), entry)
    return final_grid(flow, cells)


def verdict(values, measured, places, percent, picoseconds):
    ratio = bound_ratio(values, measured, percent, picoseconds)
    worst = int(np.argmax(ratio))
    return {"misses": int(np.sum(ratio > 1)), "ratio": float(ratio[worst]), "table": float(values[worst]),
            "measured": float(measured[worst]), "place": places[worst]}


def judge_table(where, measured, table, today, percent, picoseconds):
    # Both methods at every point of the final grid that the new method did not measure. The new
    # method's value is its table entry; today's is its own table read trilinearly there.
    held = np.ones(measured.shape, bool)
    for point in table["design"]:
        held[point] = False
    if not held.any():
        raise ValueError(f"{where}: every point of the final grid is a measured point")
    slews, loads, above = table["axes"]
    places = [(slews[i], loads[j], above[k]) for i, j, k in zip(*np.nonzero(held))]
    try:
        old = np.array([interpolate_3(*today["axes"], today["values"], *place) for place in places])
    except VerifyError as error:
        raise ValueError(f"{where}: a point of the final grid lies outside today's axes ({error})") from error
    truth = measured[held]
    return {"points": len(places), "new": verdict(table["values"][held], truth, places, percent, picoseconds),
            "today": verdict(old, truth, places, percent, picoseconds)}


def worst_text(result):
    slew, load, above = result["place"]
    return (f"{result['misses']} misses, worst {result['ratio']:.2f} of the bound ({result['table'] * 1e3:.1f} ps in "
            f"the table against {result['measured'] * 1e3:.1f} ps from ngspice at slew {slew:.4g} ns, load "
            f"{load * 1e3:.4g} fF, u {above * 1e3:.4g} ps)")


def axes_text(axes):
    return "x".join(str(len(axis)) for axis in axes)


def width_final_judge(flow, cells, spec):
    # Both methods judged on the same points against the measured final grids, per table, per
    # family and over all tables.
    percent, picoseconds = spec["heldout_error_pct"], spec["heldout_error_ps"]
    remedy = "run dapwis study --final width on these cells first"
    lines, totals = [], {}
    for cell in flow.pulse_cells(cells):
        grid_file, today_file = final_path(flow, cell), today_path(flow, cell)
        fit_file = flow.corner_dir(cell) / "pulse_tables.json"
        grid = study_file(grid_file, "the measured final grid", remedy)
        today = study_file(today_file, "today's width tables", remedy)
        fitted = study_file(fit_file, "the fit results", "run the fit stage first")
        arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
        family = "single" if single_stage(flow.config["pulse"], cell) else "delay"
        for arc in arcs:
            for polarity in POLARITIES:
                if not builds_width(flow, cell, arc, polarity):
                    continue
                where = f"{cell} {arc['name']} pulse_width_out_{polarity}"
                table = fit_width_table(fit_file, fitted, arc["name"], polarity, placed=True)
                measured = final_grid_table(grid_file, grid, arc["name"], polarity, table)
                old = fit_width_table(today_file, today, arc["name"], polarity)
                result = judge_table(where, measured, table, old, percent, picoseconds)
                lines += [f"{where}: final axes {axes_text(table['axes'])}, {table['added_sites']} added sites, "
                          f"{result['points']} points judged",
                          f"{where}: {METHODS['new']}: {worst_text(result['new'])}",
                          f"{where}: {METHODS['today']} on its {axes_text(old['axes'])} axes: "
                          f"{worst_text(result['today'])}"]
                for method in METHODS:
                    for group in (family, "all"):
                        total = totals.setdefault((method, group), {"misses": 0, "points": 0, "worst": 0.0,
                                                                    "tables": 0, "clean": 0})
                        total["misses"] += result[method]["misses"]
                        total["points"] += result["points"]
                        total["worst"] = max(total["worst"], result[method]["ratio"])
                        total["tables"] += 1
                        total["clean"] += int(result[method]["misses"] == 0)
    if not totals:
        raise ValueError("study width final: these cells build no output width table")
    lines.append("")
    for method, name in METHODS.items():
        for group, family in FINAL_FAMILIES.items():
            total = totals.get((method, group))
            if total:
                lines.append(f"study width final: {name} on the {family} cells: {total['misses']} of "
                             f"{total['points']} points miss, worst {total['worst']:.2f} of the bound, "
                             f"{total['clean']} of {total['tables']} tables without a miss")
    for method, name in METHODS.items():
        total = totals[(method, "all")]
        lines.append(f"study width final: {name}: {total['misses']} of {total['points']} points miss over "
                     f"{total['tables']} tables, worst {total['worst']:.2f} of the bound")
    return lines


# TRANSIENT STEP

STEP_SETTINGS = [1.0, 1.5, 2.0, 3.0, 5.0, 10.0, "auto:40:3", "auto:20:3", "auto:20:5", "auto:10:20"]
STEP_REFERENCE = 1.0


def study_points(nominal):
    last_slew, last_load = len(nominal["index_1"]) - 1, len(nominal["index_2"]) - 1
    return [(0, 0), (0, last_load), (last_slew, 0), (last_slew, last_load), (last_slew // 2, last_load // 2)]


def step_job(job):
    kind, work = job
    if kind == "nominal":
        return nominal_stage.deck_job(work)
    return bisection_run(work)


def step_results(flow, cells, settings=STEP_SETTINGS):
    # Nominal delays and transitions, and tmpw for both polarities, at the corners and the
    # middle of each grid, with every step setting. All decks run in one pool.
    jobs, owners, max_loads = [], [], {}
    for setting in settings:
        trial = dataclasses.replace(flow, config={**flow.config, "deck": {"nominal_step": setting, "pulse_step": setting}})
        tag = f"step_{str(setting).replace(':', '_').replace('.', 'p')}"
        for cell in cells:
            info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
            arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
            nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
            max_loads[cell] = nominal["max_capacitance"]
            indices = study_points(nominal)
            places = [(nominal["index_1"][i], nominal["index_2"][j]) for i, j in indices]
            for arc in arcs:
                points = nldm_points(flow, nominal, arc, indices)
                for s, state in enumerate(arc["states"]):
                    jobs.append(("nominal", nominal_stage.table_job(trial, info, arc, state, s, places,
                                                                     nominal["max_capacitance"], 0, "study", tag)))
                    owners.append((setting, trial, cell, arc, "nominal", s, places, points))
                    for polarity in POLARITIES:
                        name = f"{tag}_{arc['name']}_{polarity}_{s}"
                        jobs.append(("pulse", bisection_job(trial, info, arc, state, polarity, points, name, "study")))
                        owners.append((setting, trial, cell, arc, polarity, s, places, points))
    outputs, times = run_jobs(step_job, jobs, flow.jobs, "study step", with_times=True)

    collected = {}
    for (setting, trial, cell, arc, kind, s, places, points), (_, work), output in zip(owners, jobs, outputs):
        entry = collected.setdefault((setting, cell, arc["name"]), {"trial": trial, "places": places, "points": points,
                                                                    "max_load": max_loads[cell],
                                                                    "nominal": {}, "high": {}, "low": {}})
        if kind == "nominal":
            entry["nominal"][s] = edges_to_tables(flow, arc, output, (1, len(places)))
        else:
            results = place(output["results"], work["count"], work["folder"])
            entry[kind][s] = [interpret(result, output["trials"], points[k], work["folder"])
                              for k, result in enumerate(results)]
    rows = []
    for (setting, cell, arc_name), entry in collected.items():
        timing = nominal_stage.slowest(list(entry["nominal"].values()))
        tmpw = {polarity: widest(list(entry[polarity].values()), f"{cell} {arc_name}") for polarity in POLARITIES}
        for k, (slew, load) in enumerate(entry["places"]):
            ramp = flow.header.ramp_time(slew) * 1e3
            row = {"setting": setting, "cell": cell, "arc": arc_name, "slew": slew, "load": load,
                   "pulse_step_ps": entry["trial"].step_ps("pulse", ramp, entry["points"][k]["transition"]),
                   "nominal_step_ps": entry["trial"].step_ps(
                       "nominal", ramp, nominal_stage.expected_transition_ps(load, entry["max_load"]))}
            row.update({name: float(values[0][k]) for name, values in timing.items()})
            row.update({f"tmpw_{polarity}": float(values[k]) for polarity, values in tmpw.items()})
            rows.append(row)
    seconds = {}
    for (setting, *_), elapsed in zip(owners, times):
        seconds[setting] = seconds.get(setting, 0.0) + elapsed
    for row in rows:
        row["seconds"] = seconds[row["setting"]]
    return rows


def compare_steps(rows, reference=STEP_REFERENCE, tmpw_ps=0.2, timing_pct=0.5):
    # For each setting, the worst tmpw change in ps and the worst delay or transition change in
    # percent against the reference. The pulse deck keeps its limit on tmpw, the nominal deck
    # on delays and transitions.
    base = {(r["cell"], r["arc"], r["slew"], r["load"]): r for r in rows if r["setting"] == reference}
    if not base:
        raise ValueError("the step study has no reference results")
    summary = {}
    for row in rows:
        if row["setting"] == reference:
            continue
        ref = base.get((row["cell"], row["arc"], row["slew"], row["load"]))
        if ref is None:
            raise ValueError(f"no reference result for {row['cell']} at {row['slew']:.4g} ns, {row['load']:.4g} pF")
        entry = summary.setdefault(row["setting"], {"tmpw_ps": 0.0, "timing_pct": 0.0, "pulse_steps": [],
                                                    "nominal_steps": [], "seconds": row["seconds"]})
        for name in ("tmpw_high", "tmpw_low"):
            entry["tmpw_ps"] = max(entry["tmpw_ps"], abs(row[name] - ref[name]))
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            entry["timing_pct"] = max(entry["timing_pct"], 100 * abs(row[name] / ref[name] - 1))
        entry["pulse_steps"].append(row["pulse_step_ps"])
        entry["nominal_steps"].append(row["nominal_step_ps"])
    for entry in summary.values():
        entry["pulse_step_ps"] = float(np.mean(entry["pulse_steps"]))
        entry["nominal_step_ps"] = float(np.mean(entry["nominal_steps"]))
        # tmpw lies on the bisection lattice, so a change of one cell is the limit itself, less
        # the float error of the difference.
        entry["keeps_pulse"] = entry["tmpw_ps"] <= tmpw_ps * (1 + ROUNDING)
        entry["keeps_nominal"] = entry["timing_pct"] <= timing_pct
    return summary


def choose_step(summary, deck):
    # The setting with the largest mean step that keeps the deck's limit, whatever the order of
    # the results; the reference itself when none does.
    passing = [(entry[f"{deck}_step_ps"], str(setting), setting) for setting, entry in summary.items()
               if entry[f"keeps_{deck}"]]
    if not passing:
        return STEP_REFERENCE
    return max(passing)[2]


def step(flow, cells):
    rows = step_results(flow, cells)
    write_json(flow.build / "study" / "step.json", rows)
    summary = compare_steps(rows)
    reference_seconds = next(r["seconds"] for r in rows if r["setting"] == STEP_REFERENCE)
    lines = ["| step setting | mean pulse step (ps) | worst tmpw change (ps) | mean nominal step (ps) | "
             "worst delay or transition change | deck time (s) |", "|---|---|---|---|---|---|",
             f"| {STEP_REFERENCE:g} ps (reference) | {STEP_REFERENCE:g} | | {STEP_REFERENCE:g} | | {reference_seconds:.0f} |"]
    for setting, entry in summary.items():
        name = f"{setting:g} ps" if isinstance(setting, float) else setting
        lines.append(f"| {name} | {entry['pulse_step_ps']:.2f} | {entry['tmpw_ps']:.3f} | {entry['nominal_step_ps']:.2f} | "
                     f"{entry['timing_pct']:.3f}% | {entry['seconds']:.0f} |")
    lines.append(f"study step: pulse decks {choose_step(summary, 'pulse')}, nominal decks {choose_step(summary, 'nominal')}")
    return lines


# BRACKET COST

def library_polarities(flow, cells):
    # Every arc and polarity of these cells in the written library, with the arc's tables.
    library = read_library(flow.liberty_path())
    for cell in flow.pulse_cells(cells):
        info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
        found, _ = library_arcs(library, info["name"], cell)
        for arc, groups in found:
            for polarity in POLARITIES:
                yield cell, info, arc, groups, polarity, arc_key(cell, arc.related_pin, arc.pin, arc.sense)


def cost_points(flow, cells):
    # The CI verify points of every tmpw table in the written library, with the table's value at
    # each point in ps.
    reviews = review_points()
    limit = flow.config["verify"]["heldout_ci"]
    tables = []
    for cell, info, arc, groups, polarity, timing_key in library_polarities(flow, cells):
        group = f"tmpw_{polarity}"
        if group not in groups:
            continue
        where = f"{timing_key}/{group}"
        index_1, index_2, values = groups[group]
        design = training_points(flow, cell, arc.name, polarity)
        points = table_points(index_1, index_2, limit, design, reviews.get(where, []), where)
        tables.append({"where": where, "cell": cell, "info": info, "arc": arc, "polarity": polarity,
                       "grid": values.size,
                       "points": [point_at(flow, groups, slew, load) for _, slew, load in points],
                       "expected": [interpolate(index_1, index_2, values, slew, load) * 1e3
                                    for _, slew, load in points]})
    if not tables:
        raise ValueError("study cost: the library holds no tmpw table of these cells")
    return tables


def build_seconds(records, cell, arc_name, polarity):
    # ngspice seconds that one tmpw table took to build: its training decks in every design round,
    # and half of its arc's refinement nominal decks, which the two polarities share.
    train = re.compile(rf"^train\d+_{re.escape(arc_name)}_{polarity}_")
    seconds = 0.0
    for record in records:
        folder = Path(record["folder"])
        if folder.parent.name != cell:
            continue
        if record["label"].startswith("pulse train") and train.match(folder.name):
            seconds += record["seconds"]
        elif record["label"] == "refine nominal" and folder.name.startswith(f"nominal_{arc_name}_"):
            seconds += record["seconds"] / len(POLARITIES)
    if seconds <= 0:
        raise ValueError(f"study cost: the run records hold no training deck of {cell} {arc_name} {polarity}")
    return seconds


def width_cost_points(flow, cells):
    # The CI verify points of every output width table in the fit results, at the bisection
    # settings of the written delay and transition tables. A table left out of the library
    # counts, since its cost does not depend on its accuracy.
    reviews = review_points()
    limit = flow.config["verify"]["heldout_ci"]
    tables = []
    for cell, info, arc, groups, polarity, timing_key in library_polarities(flow, cells):
        if not builds_width(flow, cell, arc.to_dict(), polarity):
            continue
        group = f"pulse_width_out_{polarity}"
        where = f"{timing_key}/{group}"
        index_1, index_2, index_3, _ = fit_results_table(flow, cell, arc.name, group)
        design = training_points(flow, cell, arc.name, polarity, width=True)
        points = table_points(index_1, index_2, limit, design, reviews.get(where, []), where, index_3)
        sites = [width_site(point_at(flow, groups, slew, load)) for _, slew, load, _ in points]
        tables.append({"where": where, "cell": cell, "info": info, "arc": arc, "polarity": polarity,
                       "axes": (index_1.tolist(), index_2.tolist(), index_3.tolist()), "points": sites,
                       "above": [above for *_, above in points]})
    if not tables:
        raise ValueError("study cost: the fit results hold no output width table of these cells")
    return tables


WIDTH_DECKS = {"pulse width_tmpw": "width_tmpw", "pulse width": "width", "fit width_site_tmpw": "width_site_tmpw",
               "fit width_site": "width_site"}
WIDTH_REFINEMENT = "refine width_nominal"


def width_build_seconds(records, cell, arc_name, polarity):
    # ngspice seconds that one output width table took to build, as (measured sites, refinement):
    # its tmpw bisections and width trials in the width stage and at the sites that refinement
    # added, and half of its arc's nominal decks of the output width refinement, which the two
    # polarities share.
    arc = re.escape(arc_name)
    own = {label: re.compile(rf"^{tag}_{arc}_{polarity}_\d+_\d+_\d+$") for label, tag in WIDTH_DECKS.items()}
    refinement = re.compile(rf"^width_nominal_{arc}_\d+_\d+_\d+$")
    stage, refined = 0.0, 0.0
    for record in records:
        folder = Path(record["folder"])
        if folder.parent.name != cell:
            continue
        if record["label"] in own and own[record["label"]].match(folder.name):
            stage += record["seconds"]
        elif record["label"] == WIDTH_REFINEMENT and refinement.match(folder.name):
            refined += record["seconds"] / len(POLARITIES)
    if stage <= 0:
        raise ValueError(f"study cost: the run records hold no width stage deck of {cell} {arc_name} "
                         f"pulse_width_out_{polarity}")
    return stage, refined


def width_direct_seconds(axes, site_seconds, trial_seconds):
    # One bisection at every slew and load of the grid and one width trial at every point, each
    # at the mean of the seconds measured at the table's verify points.
    slews, loads, widths = (len(axis) for axis in axes)
    return slews * loads * float(np.mean(site_seconds)) + slews * loads * widths * float(np.mean(trial_seconds))


def check_width_refinement(records):
    # A fit stage from before the width refinement had a label of its own wrote its decks as
    # the tmpw refinement's, so both build costs would be wrong.
    if not any(record["label"] == WIDTH_REFINEMENT for record in records):
        raise ValueError(f"study cost: the run records hold no {WIDTH_REFINEMENT} deck, so they cannot tell the "
                         f"output width refinement from the tmpw refinement; run the fit stage again")


def run_records(flow, stages=("pulse", "width", "fit")):
    records = []
    for stage in stages:
        path = flow.build / "runs" / "records" / f"{stage}.json"
        if not path.is_file():
            raise ValueError(f"study cost: no run record {path}; run the {stage} stage first")
        try:
            decks = read_json(path, stage)["decks"]
            good = isinstance(decks, list) and all(
                isinstance(deck, dict) and isinstance(deck.get("label"), str) and isinstance(deck.get("folder"), str)
                and isinstance(deck.get("seconds"), (int, float)) and np.isfinite(deck["seconds"])
                and deck["seconds"] >= 0 for deck in decks)
        except (KeyError, TypeError, ValueError):
            good = False
        if not good:
            raise ValueError(f"study cost: run record {path} is garbled; every deck needs a label, a folder and "
                             f"its seconds")
        records += decks
    return records


def cost(flow, cells):
    # Each tmpw table's CI verify points bisected with the full bracket and with the bracket
    # around the written table, and each output width table's bisected with the full bracket at
    # the width stage's final bracket, all in one pool, then the width trials at the latter. The
    # build cost of each table is set against measuring its final grid directly at the seconds
    # a point of the full bracket and the width trials.
    tables = cost_points(flow, cells)
    widths = width_cost_points(flow, cells)
    records = run_records(flow)
    check_width_refinement(records)
    for t in widths:
        t["build"] = width_build_seconds(records, t["cell"], t["arc"].name, t["polarity"])
    full = [(t["arc"].to_dict(), t["polarity"], t["points"], t["info"]) for t in tables]
    narrow = [(t["arc"].to_dict(), t["polarity"], [expecting(p, e) for p, e in zip(t["points"], t["expected"])],
               t["info"]) for t in tables]
    sites = [(t["arc"].to_dict(), t["polarity"], t["points"], t["info"]) for t in widths]
    tmpw, kept, transients, seconds = measure_many(flow, None, full + narrow + sites, "study", "cost", kept=True,
                                                   counts=True)
    count = len(tables)
    lines = [f"{'table':48} {'points':>6} {'transients a point':>19} {'seconds a point':>16} {'largest':>8}",
             f"{'':48} {'':>6} {'full':>9} {'narrow':>9} {'full':>7} {'narrow':>8} {'diff ps':>8}"]
    all_narrow, worst = [], 0.0
    for k, t in enumerate(tables):
        difference = float(np.max(np.abs(np.array(tmpw[k]) - np.array(tmpw[count + k]))))
        worst = max(worst, difference)
        all_narrow += transients[count + k]
        t["full_seconds"] = float(np.mean(seconds[k]))
        lines.append(f"{t['where']:48} {len(t['points']):6d} {np.mean(transients[k]):9.1f} "
                     f"{np.mean(transients[count + k]):9.1f} {np.mean(seconds[k]):7.2f} "
                     f"{np.mean(seconds[count + k]):8.2f} {difference:8.3f}")
    lines.append(f"narrow bracket: {np.mean(all_narrow):.1f} transients a point on average over {len(all_narrow)} "
                 f"points; largest tmpw difference from the full bracket {worst:.3f} ps")
    lines += ["", f"{'table':48} {'build s':>8} {'grid':>5} {'direct s':>9} {'build / direct':>15}"]
    for t in tables:
        built = build_seconds(records, t["cell"], t["arc"].name, t["polarity"])
        direct = t["grid"] * t["full_seconds"]
        lines.append(f"{t['where']:48} {built:8.0f} {t['grid']:5d} {direct:9.0f} {built / direct:15.2f}")
    lines.append("build s: ngspice seconds of the table's training decks and half of its arc's refinement nominal "
                 "decks, from the run records; direct s: every point of the final grid at the full bracket's "
                 "seconds a point")
    return lines + width_cost(flow, widths, tmpw[2 * count:], kept[2 * count:], transients[2 * count:],
                              seconds[2 * count:])


def width_cost(flow, tables, tmpw, kept, transients, seconds):
    # The width trials at each verify point, in the side state that its bisection kept, and the
    # output width tables' part of the printout.
    trials = []
    for t, values, states in zip(tables, tmpw, kept):
        points = [dict(point, widths=[value + 1e3 * above]) for point, value, above in zip(t["points"], values,
                                                                                          t["above"])]
        trials.append((t["arc"].to_dict(), t["polarity"], points, t["info"], states))
    _, trial_seconds = measure_widths(flow, trials, "study", "cost_width", times=True)

    # Measured seconds
    lines = ["", f"{'table':56} {'points':>6} {'bisection transients':>21} {'bisection s':>12} {'trial s':>8}"]
    for t, counted, site, trial in zip(tables, transients, seconds, trial_seconds):
        lines.append(f"{t['where']:56} {len(t['points']):6d} {np.mean(counted):21.1f} {np.mean(site):12.2f} "
                     f"{np.mean(trial):8.3f}")
    lines.append("bisection transients and s: a point's full-bracket bisection at the width stage's final bracket, "
                 "over all side states; trial s: a point's width trial in the kept side state")

    # Build against direct
    lines += ["", f"{'table':56} {'build s':>8} {'axes':>10} {'grid':>6} {'direct s':>9} {'build / direct':>15}"]
    unrefined = []
    for t, site, trial in zip(tables, seconds, trial_seconds):
        stage, refined = t["build"]
        if refined == 0:
            unrefined.append(t["where"])
        direct = width_direct_seconds(t["axes"], site, trial)
        shape = "x".join(str(len(axis)) for axis in t["axes"])
        points = int(np.prod([len(axis) for axis in t["axes"]]))
        lines.append(f"{t['where']:56} {stage + refined:8.0f} {shape:>10} {points:6d} {direct:9.0f} "
                     f"{(stage + refined) / direct:15.2f}")
    lines.append("build s: ngspice seconds of the table's tmpw bisections and width trials in the width stage and at "
                 "the sites that refinement added, and half "
                 "of its arc's nominal decks of the output width refinement, from the run records; direct s: a "
                 "bisection at every slew and load of the final grid at the bisection s, and a width trial at every "
                 "grid point at the trial s")
    if unrefined:
        lines.append(f"no nominal deck of the output width refinement in the fit records for {', '.join(unrefined)}; "
                     f"their build s hold the width stage alone")
    return lines
