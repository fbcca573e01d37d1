import numpy as np

from .flow import geometric

POLARITIES = ("high", "low")


# TRAINING DESIGN

def training_design(rows, columns):
    # Each slew gets one light-load point (columns 0 to 3) and one heavy-load point (columns
    # 4 to 7), two staircases that use every column twice and hold the four corners.
    if rows != 8 or columns != 8:
        raise ValueError(f"training design is laid out for an 8 by 8 grid, not {rows} by {columns}")
    light = [0, 1, 2, 3, 1, 2, 3, 0]
    heavy = [7, 4, 5, 6, 4, 5, 6, 7]
    return sorted([(i, light[i]) for i in range(rows)] + [(i, heavy[i]) for i in range(rows)])


def twenty_point_design(rows, columns):
    # Each slew gets one light load (columns 0 to 4) and one heavy load (columns 4 to 8), which
    # uses every column twice and holds the four corners, and the two slowest slews one more
    # load in the middle of the axis, where a high pulse's tmpw crosses zero at slow slews.
    if rows != 9 or columns != 9:
        raise ValueError(f"20-point design is laid out for a 9 by 9 grid, not {rows} by {columns}")
    light = [0, 1, 2, 3, 4, 1, 2, 3, 0]
    heavy = [8, 4, 5, 6, 7, 5, 6, 7, 8]
    middle = [(6, 4), (8, 4)]
    return sorted([(i, light[i]) for i in range(rows)] + [(i, heavy[i]) for i in range(rows)] + middle)


def family(cell):
    return cell.rsplit("_", 1)[0]


def base_grid(settings, cell, slews, loads):
    # The pulse table's base axes and first training points as indices. A cell of a family in
    # twenty_point gets a base grid of its own over the same ranges as its delay tables. The fit
    # stage holds the first training points to this grid (rounds_within).
    dense = settings["twenty_point"]
    if family(cell) in dense["families"]:
        slews = geometric(slews[0], slews[-1], dense["slews"])
        loads = geometric(loads[0], loads[-1], dense["loads"])
        design = twenty_point_design(len(slews), len(loads))
    else:
        slews, loads = list(slews), list(loads)
        design = training_design(len(slews), len(loads))
    return slews, loads, design


def candidate_points(slews, loads):
    # Where sequential design may add a training point: the base grid, and the geometric
    # midpoints of its intervals along every grid line, which are the points that refinement
    # checks first. Training points off the base grid join the table's own axes.
    middle = lambda values: [float(np.sqrt(a * b)) for a, b in zip(values, values[1:])]
    grid = [(s, l) for s in slews for l in loads]
    return grid + [(s, l) for s in middle(slews) for l in loads] + [(s, l) for s in slews for l in middle(loads)]


# Slew indices of the output width tables, and their axis of the input width above tmpw: from
# WIDTH_FIRST_NS to twice the cell's largest delay, geometric.
WIDTH_SLEWS = (0, 2, 5, 7)
WIDTH_POINTS = 15
WIDTH_FIRST_NS = 0.005
WIDTH_TRAINING = 120

# Widths above the smallest, as indices of the 15-point axis, by the loads they serve. Delay cells
# take one set for the two fast slews and another for the two slow ones; the single- and
# two-stage cells take one of two designs at every slew, chosen by dapwis study width.
DELAY_WIDTHS = {"fast": [(range(0, 4), (2, 5)), (range(4, 8), (3, 7))],
                "slow": [(range(0, 4), (2, 4, 7)), (range(4, 8), (2, 5, 8, 11))]}
SINGLE_STAGE_WIDTHS = {
    "narrow": [(range(0, 2), (2, 4)), (range(2, 4), (2, 4, 7)), (range(4, 8), (2, 5, 8))],
    "wide": [(range(0, 4), (2, 5)), (range(4, 6), (2, 6, 10)), (range(6, 8), (2, 5, 8, 11))]}
WIDTH_DESIGNS = ("delay", *SINGLE_STAGE_WIDTHS)


def width_design(kind, slews=4, loads=8, widths=WIDTH_POINTS):
    # Every slew and load gets the smallest width, where the knee is, and its family's widths
    # above it, each turned up by one index where slew index plus load index is odd, so that
    # neighbouring sites see different widths. The largest width never needs a point, since the
    # fit takes the long-pulse line beyond it.
    if (slews, loads, widths) != (len(WIDTH_SLEWS), 8, WIDTH_POINTS):
        raise ValueError(f"output width design is laid out for {len(WIDTH_SLEWS)} slews, 8 loads and "
                         f"{WIDTH_POINTS} widths, not {slews}, {loads} and {widths}")
    if kind not in WIDTH_DESIGNS:
        raise ValueError(f"no output width design {kind!r}; the designs are {', '.join(WIDTH_DESIGNS)}")
    design = []
    for a in range(slews):
        if kind == "delay":
            rule = DELAY_WIDTHS["fast" if a < 2 else "slow"]
        else:
            rule = SINGLE_STAGE_WIDTHS[kind]
        for j in range(loads):
            above = next(indices for members, indices in rule if j in members)
            design += [(a, j, 0)] + [(a, j, k + (a + j) % 2) for k in above]
    return sorted(design)


def single_stage(settings, cell):
    return family(cell) in settings["twenty_point"]["families"]


def width_design_kind(settings, cell):
    # The delay cells' design, or the single-stage design that the configuration names.
    if not single_stage(settings, cell):
        return "delay"
    kind = settings["width_design"]
    if kind not in SINGLE_STAGE_WIDTHS:
        raise ValueError(f"flow configuration: [pulse] width_design {kind!r} is not one of "
                         f"{', '.join(SINGLE_STAGE_WIDTHS)}")
    return kind


def width_axis(nominal):
    largest = max(float(np.max(tables[name])) for tables in nominal["timing"].values()
                  for name in ("cell_rise", "cell_fall"))
    return np.geomspace(WIDTH_FIRST_NS, 2.0 * largest, WIDTH_POINTS).tolist()


# LEVELS

def levels(flow, arc, polarity):
    vdd = flow.header.vdd
    input_rest = 0.0 if polarity == "high" else vdd
    inverting = arc["sense"] == "negative_unate"
    output_rest = (vdd - input_rest) if inverting else input_rest
    output_pulse = "high" if output_rest == 0.0 else "low"
    return input_rest, output_rest, output_pulse


def builds_width(flow, cell, arc, polarity):
    # CI builds only the output width tables whose tmpw table its library holds, since a width
    # table is written only beside it; make library builds every one and keeps its row.
    from .liberty import arc_key
    if flow.cell_set == "library":
        return True
    key = arc_key(cell, arc["related_pin"], arc["pin"], arc["sense"])
    return f"{key}/tmpw_{polarity}" not in flow.config.get("exclude", {}).get("pulse_tables", [])
