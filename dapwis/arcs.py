from .cells import derive_arcs
from .flow import read_json, write_json


def run(flow, cell):
    info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
    inputs = [p["name"] for p in info["pins"] if p["direction"] == "input"]
    arcs = []
    for pin in info["pins"]:
        if pin["direction"] != "output":
            continue
        arcs += [arc.to_dict() for arc in derive_arcs(cell, inputs, pin["name"], pin["function"])]
    write_json(flow.corner_dir(cell) / "arcs.json", {"cell": cell, "arcs": arcs})
