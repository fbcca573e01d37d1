import numpy as np
from liberty.types import Attribute, Define, EscapedString, Group

from . import __version__
from .flow import read_json

NLDM_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PULSE_GROUPS = {"high": "tmpw_high", "low": "tmpw_low"}
TIME_SCALE = 1.0
TMPW_SIGN = ("tmpw is a signed width. A negative tmpw means that a pulse peaking below 50% of the swing "
             "still propagates. A reader that needs a width takes max(0, tmpw).")


def quoted(value):
    return EscapedString(value)


def row_text(values):
    return quoted(", ".join(f"{v:.7g}" for v in values))


def table(name, template, index_1, index_2, values, scale=1.0):
    values = np.asarray(values, dtype=float) * scale
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"{name}: table shape {values.shape} does not match its axes")
    return Group(name, [template], attributes=[
        Attribute("index_1", [row_text(index_1)]),
        Attribute("index_2", [row_text(index_2)]),
        Attribute("values", [row_text(row) for row in values]),
    ])


# HEADER

def header_group(flow, name):
    header = flow.header
    library = Group("library", [quoted(name)])
    library.defines.append(Define("driver_model", "library", "string"))
    library.defines.append(Define("tmpw_sign", "library", "string"))
    for group in PULSE_GROUPS.values():
        library.attributes.append(Attribute("define_group", [group, "timing"]))
    attributes = [
        ("technology", ["cmos"]),
        ("delay_model", "table_lookup"),
        ("time_unit", quoted(header.units["time_unit"])),
        ("voltage_unit", quoted(header.units["voltage_unit"])),
        ("current_unit", quoted(header.units["current_unit"])),
        ("leakage_power_unit", quoted(header.units["leakage_power_unit"])),
        ("pulling_resistance_unit", quoted(header.units["pulling_resistance_unit"])),
        ("capacitive_load_unit", [header.capacitive_load_unit[0], header.capacitive_load_unit[1]]),
    ]
    for key in sorted(header.numbers):
        attributes.append((key, header.numbers[key]))
    attributes.append(("default_operating_conditions", quoted(header.operating_conditions_name)))
    attributes.append(("driver_model", quoted(header.driver_model)))
    attributes.append(("tmpw_sign", quoted(TMPW_SIGN)))
    for key, value in attributes:
        library.attributes.append(Attribute(key, value))
    for voltage_name, level in header.voltage_maps:
        library.attributes.append(Attribute("voltage_map", [voltage_name, level]))
    conditions = header.operating_conditions
    library.groups.append(Group("operating_conditions", [quoted(header.operating_conditions_name)], attributes=[
        Attribute("voltage", conditions["voltage"]),
        Attribute("process", conditions["process"]),
        Attribute("temperature", conditions["temperature"]),
        Attribute("tree_type", quoted(conditions["tree_type"])),
    ]))
    return library


# CELLS

def template_name(cell):
    return f"dapwis_{cell}"


def arc_key(cell, related_pin, pin, sense):
    return f"{cell}/{related_pin}/{pin}/{sense}"


def pulse_tables(arc_tables, template, key, left_out):
    # Each pulse table carries its own axes, refined where bilinear interpolation needed points.
    groups = []
    for group in PULSE_GROUPS.values():
        if f"{key}/{group}" in left_out:
            continue
        data = arc_tables[group]
        groups.append(table(group, template, [s * TIME_SCALE for s in data["index_1"]], data["index_2"],
                            data["values"], TIME_SCALE))
    return groups


def cell_group(flow, cell, exclude):
    info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
    arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
    nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
    pulse = read_json(flow.corner_dir(cell) / "pulse_tables.json", "fit") if flow.pulse_cells([cell]) else None
    index_1 = [s * TIME_SCALE for s in nominal["index_1"]]
    index_2 = nominal["index_2"]
    template = template_name(cell)

    power = next(p["name"] for p in info["pg_pins"] if p["pg_type"] == "primary_power")
    ground = next(p["name"] for p in info["pg_pins"] if p["pg_type"] == "primary_ground")
    group = Group("cell", [quoted(info["name"])], attributes=[Attribute("area", info["area"])])
    for pg in info["pg_pins"]:
        group.groups.append(Group("pg_pin", [quoted(pg["name"])], attributes=[
            Attribute("pg_type", pg["pg_type"]),
            Attribute("voltage_name", quoted(pg["voltage_name"])),
        ]))
    for pin in info["pins"]:
        attributes = [Attribute("direction", pin["direction"]),
                      Attribute("related_power_pin", quoted(power)),
                      Attribute("related_ground_pin", quoted(ground))]
        pin_group = Group("pin", [quoted(pin["name"])], attributes=attributes)
        if pin["direction"] == "input":
            for key, value in nominal["pins"][pin["name"]].items():
                pin_group.attributes.append(Attribute(key, round(value, 7)))
        else:
            pin_group.attributes.append(Attribute("function", quoted(pin["function"])))
            pin_group.attributes.append(Attribute("max_capacitance", round(nominal["max_capacitance"], 7)))
            for arc in arcs:
                key = arc_key(cell, arc["related_pin"], arc["pin"], arc["sense"])
                if arc["pin"] != pin["name"] or key in exclude.get("arcs", []):
                    continue
                timing = Group("timing", [], attributes=[
                    Attribute("related_pin", quoted(arc["related_pin"])),
                    Attribute("timing_sense", arc["sense"]),
                    Attribute("timing_type", "combinational"),
                ])
                if arc["when"]:
                    timing.attributes.append(Attribute("when", quoted(arc["when"])))
                tables = nominal["timing"][arc["name"]]
                for name in NLDM_TABLES:
                    timing.groups.append(table(name, template, index_1, index_2, tables[name], TIME_SCALE))
                if pulse is not None:
                    timing.groups += pulse_tables(pulse["tables"][arc["name"]], template, key,
                                                  exclude.get("pulse_tables", []))
                pin_group.groups.append(timing)
        group.groups.append(pin_group)
    return group, (template, index_1, index_2)


# LIBRARY

def build_library(flow, cells, exclude=None):
    exclude = exclude or {}
    name = f"dapwis__{flow.kit.corner}"
    library = header_group(flow, name)
    for cell in cells:
        if cell in exclude.get("cells", []):
            continue
        group, (template, index_1, index_2) = cell_group(flow, cell, exclude)
        library.groups.append(Group("lu_table_template", [template], attributes=[
            Attribute("variable_1", "input_net_transition"),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", [row_text(index_1)]),
            Attribute("index_2", [row_text(index_2)]),
        ]))
        library.groups.append(group)
    return library


def run(flow, cells):
    library = build_library(flow, cells, flow.config.get("exclude", {}))
    text = (f"/* Generated by dapwis {__version__} (dapwis run --stages liberty) from its own ngspice runs "
            f"on {flow.kit.pdk} {flow.kit.library}. Do not edit. */\n") + str(library) + "\n"
    path = flow.liberty_path()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


run.whole_library = True
