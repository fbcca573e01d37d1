import time

from .flow import read_spec, write_json
from .surrogate import fit_tmpw
from .width import fit_widths


def run(flow, cells):
    # The output width tables read tmpw at their added sites from the tmpw tables' models, so the
    # tmpw fits come first and both refinements share the nominal points.
    spec = read_spec()["pulse"]
    percent, picoseconds, fraction = spec["heldout_error_pct"], spec["heldout_error_ps"], spec["training_fraction_max"]
    started = time.time()
    results, tables, nominal_points, bases = fit_tmpw(flow, cells, percent, picoseconds, fraction)
    print(f"fit tmpw: {time.time() - started:.1f} s", flush=True)
    models = {(t["cell"], t["arc"]["name"], t["polarity"]): (t["model"], t["covariate"], bases[t["name"]])
              for t in tables}
    started = time.time()
    widths, simulated = fit_widths(flow, cells, nominal_points, models, percent, picoseconds, fraction)
    print(f"fit: {simulated} nominal points simulated for the output width tables' refinement", flush=True)
    print(f"fit width: {time.time() - started:.1f} s", flush=True)
    for cell, entry in widths.items():
        for arc_name, groups in entry["tables"].items():
            results[cell]["tables"].setdefault(arc_name, {}).update(groups)
        results[cell]["width_models"] = entry["models"]
        results[cell]["width_design"] = entry["design"]
        for line in entry["capped"]:
            print(f"fit: {line}", flush=True)
    for cell, entry in results.items():
        write_json(flow.corner_dir(cell) / "pulse_tables.json", entry)


run.whole_library = True
run.pulse_tables = True
