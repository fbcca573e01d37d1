from liberty.parser import parse_liberty

from .flow import read_json
from .liberty import NLDM_TABLES, TIME_SCALE, delay_template, delay_template_name, table, template_name
from .verify.readback import numbers, read_table, text

DIGITS = 7


def written(value):
    return f"{value:.{DIGITS}g}"


def check_base_values(where, old, slews, loads, base):
    # Every base grid value of the new build must stand in the old table to the written digits.
    # The pulse tables were fitted on those values, so they belong only with the same delays.
    index_1, index_2, values = old
    rows = {written(v): i for i, v in enumerate(index_1)}
    columns = {written(v): j for j, v in enumerate(index_2)}
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            if written(slew) not in rows or written(load) not in columns:
                raise ValueError(f"{where}: the base point ({written(slew)} ns, {written(load)} pF) is not on the "
                                 f"written axes")
            old_value = values[rows[written(slew)], columns[written(load)]]
            if written(old_value) != written(base[i][j]):
                raise ValueError(f"{where}: {written(old_value)} ns written at ({written(slew)} ns, {written(load)} pF) "
                                 f"against {written(base[i][j])} ns in this build")


def check_attribute(where, group, name, value):
    found = group.get_attribute(name)
    if found is None or numbers(found) != [round(value, DIGITS)]:
        raise ValueError(f"{where}: {name} {text(found) if found is not None else 'missing'} written against "
                         f"{round(value, DIGITS)} in this build")


def place_templates(library, cell, templates):
    # The arcs' templates follow the cell's own template, in place of any that stood there.
    names = {text(g.args[0]) for g in templates}
    kept = [g for g in library.groups if not (g.group_name == "lu_table_template" and text(g.args[0]) in names)]
    spots = [k for k, g in enumerate(kept) if g.group_name == "lu_table_template"
             and text(g.args[0]) == template_name(cell)]
    if len(spots) != 1:
        raise ValueError(f"{cell}: {len(spots)} templates named {template_name(cell)} in the target library")
    library.groups = kept[:spots[0] + 1] + templates + kept[spots[0] + 1:]


def replace_delay_tables(flow, target_text, cells, note):
    # The target library with the delay and transition tables of the given cells taken from this
    # build's refined grids, its pulse tables as they stand and its first line saying so.
    first, rest = target_text.split("\n", 1)
    if not first.endswith(" Do not edit. */"):
        raise ValueError("the target library's first line is not a generator line")
    library = parse_liberty(rest)
    if str(library) + "\n" != rest:
        raise ValueError("the target library does not read back to its own text, so it cannot be rewritten in place")

    for cell in cells:
        info = read_json(flow.netlist_path(cell).with_suffix(".json"), "netlist")
        arcs = read_json(flow.corner_dir(cell) / "arcs.json", "arcs")["arcs"]
        nominal = read_json(flow.corner_dir(cell) / "nominal.json", "nominal")
        groups = [g for g in library.get_groups("cell") if text(g.args[0]) == info["name"]]
        if len(groups) != 1:
            raise ValueError(f"{cell} is not a cell of the target library")
        rewritten, templates = 0, []
        for pin in groups[0].get_groups("pin"):
            name = text(pin.args[0])
            if text(pin.get_attribute("direction")) == "input":
                for key, value in nominal["pins"][name].items():
                    check_attribute(f"{cell} pin {name}", pin, key, value)
                continue
            check_attribute(f"{cell} pin {name}", pin, "max_capacitance", nominal["max_capacitance"])
            for timing in pin.get_groups("timing"):
                related, sense = text(timing.get_attribute("related_pin")), text(timing.get_attribute("timing_sense"))
                when = text(timing.get_attribute("when", ""))
                matches = [a for a in arcs if (a["related_pin"], a["pin"], a["sense"], a["when"]) ==
                           (related, name, sense, when)]
                if len(matches) != 1:
                    raise ValueError(f"{cell}: timing group {related} {sense} {when!r} matches no arc of this build")
                arc = matches[0]["name"]
                tables = nominal["tables"][arc]
                axes = ([s * TIME_SCALE for s in tables["index_1"]], tables["index_2"])
                templates.append(delay_template(cell, arc, *axes))
                for table_name in NLDM_TABLES:
                    where = f"{cell} {arc} {table_name}"
                    places = [k for k, g in enumerate(timing.groups) if g.group_name == table_name]
                    if len(places) != 1:
                        raise ValueError(f"{where}: {len(places)} tables of that name in the target library")
                    old = read_table(timing.groups[places[0]])
                    check_base_values(where, old, nominal["index_1"], nominal["index_2"],
                                      nominal["timing"][arc][table_name])
                    timing.groups[places[0]] = table(table_name, delay_template_name(cell, arc), *axes,
                                                     tables[table_name], TIME_SCALE)
                rewritten += 1
        if not rewritten:
            raise ValueError(f"{cell}: no timing group in the target library")
        place_templates(library, cell, templates)

    if note not in first:
        first = first.removesuffix(" Do not edit. */") + f" {note} Do not edit. */"
    return first + "\n" + str(library) + "\n"
