from pathlib import Path

from dapwis import kit
from dapwis.flow import Flow

ROOT = Path(__file__).resolve().parents[1]
PG_PINS = [
    {"name": "VGND", "pg_type": "primary_ground"},
    {"name": "VNB", "pg_type": "pwell"},
    {"name": "VPB", "pg_type": "nwell"},
    {"name": "VPWR", "pg_type": "primary_power"},
]
BUFFER_ARC = {"related_pin": "A", "pin": "X", "sense": "positive_unate", "name": "A_X_pos", "states": [{}]}


def kit_cell(build, cell):
    # A flow on its own build folder with the kit's plain netlist of one cell, and the cell's
    # netlist information as the netlist stage writes it.
    flow = Flow.open(ROOT / "flow.toml", build=build, jobs=1)
    full = flow.kit.full_name(cell)
    path = flow.netlist_path(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(kit.subcircuit_text(flow.kit.spice_path, full))
    info = {"cell": cell, "name": full, "ports": kit.subcircuit_ports(path.read_text()), "pg_pins": PG_PINS}
    return flow, info, path
