import numpy as np

from . import arcs as arcs_stage, netlist as netlist_stage, nominal as nominal_stage
from .flow import read_json, write_json
from .pulse import POLARITIES, measure_many, nldm_points


# FULL PULSE GRIDS OF DESIGN CELLS

def grid(flow, cells):
    # Every grid point of every tmpw table, measured directly. The surrogate's form is worked
    # out on cells outside the library with these grids, so the library's held-out points
    # play no part in choosing it.
    written = []
    for cell in cells:
        netlist_stage.run(flow, cell)
        arcs_stage.run(flow, cell)
        if not (flow.corner_dir(cell) / "nominal.json").is_file():
            nominal_stage.run(flow, cell)
        info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
        arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
        nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
        slews, loads = nominal["index_1"], nominal["index_2"]
        everything = [(i, j) for i in range(len(slews)) for j in range(len(loads))]
        requests = [(arc, polarity, nldm_points(flow, nominal, arc, everything))
                    for arc in arcs for polarity in POLARITIES]
        tmpw = {}
        for (arc, polarity, _), values in zip(requests, measure_many(flow, info, requests, "study", "grid")):
            tmpw.setdefault(arc["name"], {})[polarity] = (np.array(values).reshape(len(slews), len(loads)) / 1e3).tolist()
        path = flow.build / "study" / "grid" / f"{cell}.json"
        write_json(path, {"cell": cell, "index_1": slews, "index_2": loads, "tmpw": tmpw})
        written.append(path)
    return written
