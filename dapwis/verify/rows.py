import re
from dataclasses import dataclass

from .readback import VerifyError, row_key

ROW_DIGITS = 5e-6
# A row gives its values to three decimals in ps; the last term absorbs the float of the half unit.
ROW_ROUNDING_PS = 5e-4 + 1e-9
BASE_SCOPE = "on the base axes and off the grid"

# ROW GRAMMAR

HEAD = re.compile(r"left out(?: with its (tmpw_high|tmpw_low) table, which misses)?; ")
COUNT = re.compile(r"(?:(\d+) of (\d+) points|whole held-out set not measured; (\d+) points? of its earlier row)"
                   r" beyond (\S+)% or (\S+) ps")
RUN = re.compile(r" \((dapwis verify pulse --set (?:ci|library) on [^();]*?\bcommit [0-9a-f]{7,40})"
                 rf"(, {BASE_SCOPE})?\)")
MISS = re.compile(r"^\s*(\S+) ns, (\S+) pF, (?:(\S+) ns above tmpw, )?(\S+) against (\S+) ps\s*$")


@dataclass
class Row:
    key: str
    text: str
    beside: str
    measured: bool
    bad: int
    total: int
    run: str
    base_only: bool
    misses: list


def parse_row(key, reason, where, percent, picoseconds):
    # A pulse row read whole: whether it is out with its tmpw table, its count, the run that
    # measured it and its scope, and every listed miss with its point and both values.
    name = f"{where}: the row of {key}"
    polarity = key.rsplit("_", 1)[-1]
    width = key.rsplit("/", 1)[-1].startswith("pulse_width_out")
    head = HEAD.match(reason)
    if head is None:
        raise VerifyError(f"{name} does not begin with 'left out; ' or 'left out with its tmpw_... table'")
    beside = head[1] or ""
    if beside and (not width or beside != f"tmpw_{polarity}"):
        raise VerifyError(f"{name} says it is out with {beside}, which is not the tmpw table of its polarity")
    count = COUNT.match(reason, head.end())
    if count is None:
        raise VerifyError(f"{name} gives no count that parses after {reason[:head.end()]!r}")
    measured = count[3] is None
    if not measured and not beside:
        raise VerifyError(f"{name} says its whole set has not been measured, which only a table out with its "
                          "tmpw table may")
    bad = int(count[1] if measured else count[3])
    total = int(count[2]) if measured else None
    if (float(count[4]), float(count[5])) != (percent, picoseconds):
        raise VerifyError(f"{name} gives the bound as {count[4]}% or {count[5]} ps, the specification "
                          f"{percent:g}% or {picoseconds:g} ps")
    if measured and bad > total:
        raise VerifyError(f"{name} gives {bad} of {total} points beyond the bound")
    run = RUN.match(reason, count.end())
    if run is None:
        raise VerifyError(f"{name} names no run that parses, as (dapwis verify pulse --set ... commit ...)")
    rest = reason[run.end():]
    if rest and not rest.startswith("; misses: "):
        raise VerifyError(f"{name} has {rest[:40]!r} after its run, where '; misses: ' or the end belongs")

    misses = []
    for entry in rest.split("misses: ", 1)[1].split(";") if rest else []:
        misses.append(parse_miss(entry, name, width))
    if len(misses) != bad:
        raise VerifyError(f"{name} gives {bad} points beyond the bound and lists {len(misses)}")
    if not bad and not beside:
        raise VerifyError(f"{name} lists no missing point, so its table belongs in the library")
    return Row(key, reason, beside, measured, bad, total, run[1], bool(run[2]), misses)


def parse_miss(entry, name, width):
    match = MISS.match(entry)
    if match is None:
        raise VerifyError(f"{name} has a garbled point {entry.strip()!r}")
    slew, load, above, table_ps, ngspice_ps = match.groups()
    if width != (above is not None):
        raise VerifyError(f"{name} has a point {entry.strip()!r} "
                          + ("without its width above tmpw" if width else "with a width above tmpw"))
    try:
        point = tuple(float(x) for x in (slew, load, above) if x is not None)
        return point, float(table_ps), float(ngspice_ps)
    except ValueError:
        raise VerifyError(f"{name} has a garbled point {entry.strip()!r}") from None


def find_row(key, pending_rows, where, percent, picoseconds):
    rows = [row for row in pending_rows if row.split() and row_key(row) == key]
    if len(rows) != 1:
        raise VerifyError(f"{key} is left out but has {len(rows)} rows in {where}, not one")
    fields = rows[0].split(None, 1)
    return parse_row(key, fields[1].strip() if len(fields) > 1 else "", where, percent, picoseconds)


# LISTED POINTS

def on_axes(point, axes):
    # A row gives its points to six digits. A coordinate within half a unit of the sixth digit of
    # an index value is taken as that index value, so that a point at the end of an axis is not
    # read as lying outside it, and a grid point is measured where the whole-set run measured it.
    snapped = []
    for value, axis in zip(point, axes):
        nearest = min(axis, key=lambda x: abs(value / x - 1.0))
        snapped.append(float(nearest) if abs(value / nearest - 1.0) <= ROW_DIGITS else value)
    return tuple(snapped)


def on_points(point, known, axes):
    # A listed point that matches a point of the table's whole held-out set to the row's six
    # digits is that point, so that an off-grid point, whose coordinates the row rounds, is
    # measured where the whole-set run measured it. Any other point is snapped to the axes.
    for candidate in known:
        if len(candidate) == len(point) and all(abs(value - exact) <= ROW_DIGITS * abs(exact)
                                                for value, exact in zip(point, candidate)):
            return tuple(float(value) for value in candidate)
    return on_axes(point, axes)


def point_text(point):
    text_ = f"{point[0]:.6g} ns, {point[1]:.6g} pF"
    return text_ + (f", {point[2]:.6g} ns above tmpw" if len(point) == 3 else "")


def miss_text(row):
    point = (row["slew_ns"], row["load_pf"]) + ((row["above_ns"],) if "above_ns" in row else ())
    return f"{point_text(point)}, {row['table_ps']:.3f} against {row['ngspice_ps']:.3f} ps"


# ROW AGAINST A RUN

def within(table, measured, percent, picoseconds):
    return abs(table - measured) <= max(percent / 100.0 * abs(measured), picoseconds)


def stale(listed_miss, row, percent, picoseconds):
    # A listed miss is stale when it now meets the bound, when its error moved by more than one
    # bisection step, or when either value moved by more than the row can hold: the table value
    # by more than the row's rounding, the ngspice value by more than one step. Returns the
    # reason, or an empty string while the row holds.
    _, table_ps, ngspice_ps = listed_miss
    if within(row["table_ps"], row["ngspice_ps"], percent, picoseconds):
        return "now meets the bound"
    moved = abs((row["table_ps"] - row["ngspice_ps"]) - (table_ps - ngspice_ps))
    if moved > row["step_ps"]:
        return f"error moved by {moved:.3f} ps, more than one bisection step ({row['step_ps']:.3f} ps)"
    moved = abs(row["table_ps"] - table_ps)
    if moved > ROW_ROUNDING_PS:
        return f"table value moved by {moved:.4f} ps, more than the row's rounding"
    moved = abs(row["ngspice_ps"] - ngspice_ps)
    if moved > row["step_ps"]:
        return f"ngspice value moved by {moved:.3f} ps, more than one bisection step ({row['step_ps']:.3f} ps)"
    return ""


def row_disagreements(row, rows, bad, base_only):
    # A whole-set run finds exactly the row's misses, to six digits, and the row's counts and
    # scope. A table out on its own with no miss goes back into the library; one out with its
    # tmpw table stays out with a row that gives its count.
    if not bad and not row.beside:
        return ["no miss in the whole-set run, so the table goes back into the library"]
    if not row.measured:
        return ["the row says that its whole held-out set has not been measured, and the run measured it"]
    problems = []
    listed_points = {point_text(miss[0]) for miss in row.misses}
    found = {point_text((r["slew_ns"], r["load_pf"]) + ((r["above_ns"],) if "above_ns" in r else ())) for r in bad}
    for point in sorted(found - listed_points):
        problems.append(f"the run misses at {point}, which the row does not list")
    for point in sorted(listed_points - found):
        problems.append(f"the row lists a miss at {point}, which the run no longer finds")
    if (row.bad, row.total) != (len(bad), len(rows)):
        problems.append(f"the row gives {row.bad} of {row.total} points beyond the bound, the run {len(bad)} of {len(rows)}")
    if row.base_only != base_only:
        problems.append("the row's scope is " + ("the base axes" if row.base_only else "the whole set")
                        + ", the run's " + ("the base axes" if base_only else "the whole set"))
    return problems
