from . import kit as kitmodule
from .flow import write_json


def run(flow, cell):
    full = flow.kit.full_name(cell)
    text = kitmodule.subcircuit_text(flow.kit.spice_path, full)
    path = flow.netlist_path(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    kit_cell = kitmodule.read_cell(flow.kit.liberty_path, full)
    ports = kitmodule.subcircuit_ports(text)
    pins = [{"name": p.name, "direction": p.direction, "function": p.function} for p in kit_cell.pins]
    for name in [p["name"] for p in pins] + [p["name"] for p in kit_cell.pg_pins]:
        if name not in ports:
            raise kitmodule.KitError(f"{full}: pin {name} is not a port of the subcircuit")
    write_json(path.with_suffix(".json"), {
        "cell": cell,
        "name": full,
        "area": kitmodule.lef_area(flow.kit.lef_path, full),
        "ports": ports,
        "pins": pins,
        "pg_pins": kit_cell.pg_pins,
    })
