import numpy as np
from liberty.types import Attribute, Define, EscapedString, Group

from . import __version__
from .flow import read_json

NLDM_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
PULSE_GROUPS = {"high": "tmpw_high", "low": "tmpw_low"}
WIDTH_GROUPS = {"high": "pulse_width_out_high", "low": "pulse_width_out_low"}
# Liberty has no variable for a pulse width in a timing table; the noise tables' input_noise_width
# is the nearest, and the width_axis attribute says what it holds here.
WIDTH_VARIABLE = "input_noise_width"
TIME_SCALE = 1.0
TMPW_SIGN = ("tmpw is a signed width. A negative tmpw means that a pulse peaking below 50% of the swing "
             "still propagates. A reader that needs a width takes max(0, tmpw).")
WIDTH_LOOKUP = ("pulse_width_out_high and pulse_width_out_low give the output pulse width for an input pulse of "
                "that polarity whose width w exceeds tmpw. Look them up at the input slew, the load and w - tmpw, "
                "with tmpw from the tmpw table of the same timing group at that slew and load. The output pulse is "
                "of the same polarity on a positive unate arc and of the other polarity on a negative unate arc. "
                "The tables are exact about the width above the tmpw that ngspice bisects. Just above tmpw the "
                "output width grows as the square root of w - tmpw, by 3 to 25 ps per ps of input at 5 ps above "
                "tmpw on the delay cells, so a tmpw 2 ps off moves the output width there by 5 to 54 ps.")
WIDTH_AXIS = "index_3 is the input pulse width above tmpw, not the input pulse width"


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


def table_3(name, template, index_1, index_2, index_3, values, scale=1.0):
    # Liberty lists a three-axis table as one row of index_3 values for each index_1 and
    # index_2 pair, index_2 varying fastest.
    values = np.asarray(values, dtype=float) * scale
    if values.shape != (len(index_1), len(index_2), len(index_3)):
        raise ValueError(f"{name}: table shape {values.shape} does not match its axes")
    return Group(name, [template], attributes=[
        Attribute("width_axis", quoted(WIDTH_AXIS)),
        Attribute("index_1", [row_text(index_1)]),
        Attribute("index_2", [row_text(index_2)]),
        Attribute("index_3", [row_text(index_3)]),
        Attribute("values", [row_text(row) for row in values.reshape(-1, len(index_3))]),
    ])


# HEADER

def header_group(flow, name):
    header = flow.header
    library = Group("library", [quoted(name)])
    library.defines.append(Define("driver_model", "library", "string"))
    library.defines.append(Define("tmpw_sign", "library", "string"))
    library.defines.append(Define("pulse_width_lookup", "library", "string"))
    for group in WIDTH_GROUPS.values():
        library.defines.append(Define("width_axis", group, "string"))
    for group in (*PULSE_GROUPS.values(), *WIDTH_GROUPS.values()):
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
    attributes.append(("pulse_width_lookup", quoted(WIDTH_LOOKUP)))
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


def width_template_name(cell):
    return f"dapwis_{cell}_width"


def delay_template_name(cell, arc_name):
    return f"dapwis_{cell}_{arc_name}"


def delay_template(cell, arc_name, index_1, index_2):
    # ABC takes a table's own index only where it has as many points as its template's, so each
    # arc's delay and transition tables get a template on their own refined axes.
    return Group("lu_table_template", [delay_template_name(cell, arc_name)], attributes=[
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [row_text(index_1)]),
        Attribute("index_2", [row_text(index_2)]),
    ])


def arc_key(cell, related_pin, pin, sense):
    return f"{cell}/{related_pin}/{pin}/{sense}"


def pulse_tables(arc_tables, template, width_template, key, left_out):
    # Each pulse table carries its own axes, refined where bilinear interpolation needed points.
    groups = []
    for group in PULSE_GROUPS.values():
        if f"{key}/{group}" in left_out:
            continue
        data = arc_tables[group]
        groups.append(table(group, template, [s * TIME_SCALE for s in data["index_1"]], data["index_2"],
                            data["values"], TIME_SCALE))
    for polarity, group in WIDTH_GROUPS.items():
        if f"{key}/{group}" in left_out:
            continue
        if f"{key}/{PULSE_GROUPS[polarity]}" in left_out:
            raise ValueError(f"{key}/{group} would be written without {PULSE_GROUPS[polarity]}, which a reader needs "
                             f"to look it up; leave it out as well")
        data = arc_tables[group]
        groups.append(table_3(group, width_template, [s * TIME_SCALE for s in data["index_1"]], data["index_2"],
                              [w * TIME_SCALE for w in data["index_3"]], data["values"], TIME_SCALE))
    return groups


def cell_group(flow, cell, exclude):
    info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
    arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
    nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
    pulse = read_json(flow.corner_dir(cell) / "pulse_tables.json", "fit") if flow.pulse_cells([cell]) else None
    index_1 = [s * TIME_SCALE for s in nominal["index_1"]]
    index_2 = nominal["index_2"]
    template = template_name(cell)

    delay_templates = []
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
                tables = nominal["tables"][arc["name"]]
                axes = ([s * TIME_SCALE for s in tables["index_1"]], tables["index_2"])
                delay_templates.append(delay_template(cell, arc["name"], *axes))
                for name in NLDM_TABLES:
                    timing.groups.append(table(name, delay_template_name(cell, arc["name"]), *axes, tables[name],
                                               TIME_SCALE))
                if pulse is not None:
                    timing.groups += pulse_tables(pulse["tables"][arc["name"]], template,
                                                  width_template_name(cell), key, exclude.get("pulse_tables", []))
                pin_group.groups.append(timing)
        group.groups.append(pin_group)
    # The cell's output width template, written only when one of its width groups is.
    axes = None
    written = [t for p in group.get_groups("pin") for t in p.get_groups("timing")
               if any(t.get_groups(name) for name in WIDTH_GROUPS.values())]
    if written:
        first = next(groups[name] for groups in pulse["tables"].values() for name in WIDTH_GROUPS.values()
                     if name in groups)
        axes = ([s * TIME_SCALE for s in first["index_1"]], first["index_2"], [w * TIME_SCALE for w in first["index_3"]])
    return group, (template, index_1, index_2), delay_templates, axes


# LIBRARY

def build_library(flow, cells, exclude=None):
    exclude = exclude or {}
    name = f"dapwis__{flow.kit.corner}"
    library = header_group(flow, name)
    for cell in cells:
        if cell in exclude.get("cells", []):
            continue
        group, (template, index_1, index_2), delay_templates, width_axes = cell_group(flow, cell, exclude)
        library.groups.append(Group("lu_table_template", [template], attributes=[
            Attribute("variable_1", "input_net_transition"),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", [row_text(index_1)]),
            Attribute("index_2", [row_text(index_2)]),
        ]))
        library.groups += delay_templates
        if width_axes is not None:
            library.groups.append(Group("lu_table_template", [width_template_name(cell)], attributes=[
                Attribute("variable_1", "input_net_transition"),
                Attribute("variable_2", "total_output_net_capacitance"),
                Attribute("variable_3", WIDTH_VARIABLE),
                *[Attribute(f"index_{k + 1}", [row_text(axis)]) for k, axis in enumerate(width_axes)],
            ]))
        library.groups.append(group)
    return library


# The make target that writes each cell set's library whole, named in the file's first line.
GENERATOR = {"ci": "make test", "library": "make library"}


def generator_line(flow):
    command = GENERATOR[flow.cell_set]
    return (f"/* Generated by dapwis {__version__} ({command}, dapwis run --set {flow.cell_set}) from its own "
            f"ngspice runs on {flow.kit.pdk} {flow.kit.library}. Do not edit. */")


def run(flow, cells):
    library = build_library(flow, cells, flow.config.get("exclude", {}))
    text = generator_line(flow) + "\n" + str(library) + "\n"
    path = flow.liberty_path()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


run.whole_library = True


# CELLS FROM ANOTHER BUILD

def cell_blocks(text, where):
    # The file's head, each cell's block (the templates before its cell group and the group) by
    # cell name, and the closing brace. The first template starts the first block.
    lines = text.splitlines(keepends=True)
    tops = [n for n, line in enumerate(lines) if line.startswith("  ") and not line.startswith("   ")
            and line.rstrip().endswith("{")]
    starts = [n for n in tops if lines[n].startswith("  lu_table_template (dapwis_")]
    if not starts or lines[-1].strip() != "}":
        raise ValueError(f"{where}: no cell block or no closing brace")
    blocks, order, first = {}, [], starts[0]
    for n in [n for n in tops if n >= starts[0]]:
        if lines[n].startswith("  lu_table_template (dapwis_"):
            continue
        if not lines[n].startswith('  cell ("') or "__" not in lines[n]:
            raise ValueError(f"{where}: line {n + 1} is neither a template nor a cell group")
        name = lines[n].split("__", 1)[1].split('")', 1)[0]
        if name in blocks or first == n:
            raise ValueError(f"{where}: the cell group of {name} has no template before it, or comes twice")
        following = [k for k in tops if k > n]
        last = following[0] if following else len(lines) - 1
        blocks[name] = "".join(lines[first:last])
        order.append(name)
        first = last
    if first != len(lines) - 1:
        raise ValueError(f"{where}: templates after the last cell group")
    return "".join(lines[:starts[0]]), blocks, order, lines[-1]


def replace_cells(target_text, source_text, cells, note):
    # The target library with the blocks of the given cells taken from the source library, and
    # its first line saying so.
    head, blocks, order, closing = cell_blocks(target_text, "target")
    source_head, source_blocks, _, _ = cell_blocks(source_text, "source")
    if head.split("\n", 1)[1] != source_head.split("\n", 1)[1]:
        raise ValueError("the two libraries' headers differ, so their cells cannot be mixed")
    for cell in cells:
        if cell not in blocks or cell not in source_blocks:
            raise ValueError(f"{cell} is not a cell of both libraries")
        blocks[cell] = source_blocks[cell]
    first, rest = head.split("\n", 1)
    if not first.endswith(" Do not edit. */"):
        raise ValueError("the target library's first line is not a generator line")
    if note not in first:
        first = first.removesuffix(" Do not edit. */") + f" {note} Do not edit. */"
    return first + "\n" + rest + "".join(blocks[name] for name in order) + closing
