from .interpolation import interpolate
from .readback import VerifyError, read_library, read_table, text


# MAXIMUM LOAD BY A SECOND ROUTE

MAX_TRANSITION_TOLERANCE = 0.02


def max_capacitance_rows(library, full_names, max_transition):
    # The written transition at the smallest slew and the written maximum load, read back, must
    # give the header's maximum transition: that is how the maximum load was defined.
    rows = []
    for full_name in full_names:
        groups = [g for g in library.get_groups("cell") if text(g.args[0]) == full_name]
        if len(groups) != 1:
            raise VerifyError(f"cell {full_name} not in the Liberty")
        for pin in groups[0].get_groups("pin"):
            if text(pin.get_attribute("direction")) != "output":
                continue
            limit = pin.get_attribute("max_capacitance")
            if limit is None:
                raise VerifyError(f"{full_name} pin {text(pin.args[0])} has no max_capacitance")
            limit = float(limit)
            slowest = None
            for timing in pin.get_groups("timing"):
                for name in ("rise_transition", "fall_transition"):
                    groups_found = timing.get_groups(name)
                    if len(groups_found) != 1:
                        raise VerifyError(f"{full_name}: {name} missing from a timing group")
                    index_1, index_2, values = read_table(groups_found[0])
                    value = interpolate(index_1, index_2, values, index_1[0], limit)
                    slowest = value if slowest is None else max(slowest, value)
            if slowest is None:
                raise VerifyError(f"{full_name} pin {text(pin.args[0])} has no timing group")
            rows.append({"cell": full_name, "pin": text(pin.args[0]), "max_capacitance": limit,
                         "transition": slowest, "error": slowest / max_transition - 1,
                         "pass": abs(slowest / max_transition - 1) <= MAX_TRANSITION_TOLERANCE})
    return rows


def verify_limits(flow, cells):
    library = read_library(flow.liberty_path())
    excluded = set(flow.config.get("exclude", {}).get("cells", []))
    names = [flow.kit.full_name(cell) for cell in cells if cell not in excluded]
    if not names:
        return False, ["verify limits: no cell to check  FAIL"]
    target = flow.header.numbers["default_max_transition"]
    rows = max_capacitance_rows(library, names, target)
    lines = [f"{r['cell']} {r['pin']}: max_capacitance {r['max_capacitance'] * 1e3:.2f} fF gives a transition of "
             f"{r['transition']:.4f} ns at the smallest slew, {100 * r['error']:+.2f}% from {target:g} ns"
             + ("" if r["pass"] else "  FAIL") for r in rows]
    ok = all(r["pass"] for r in rows)
    lines.append("verify limits: " + ("PASS" if ok else "FAIL"))
    return ok, lines
