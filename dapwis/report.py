import csv
import json
from pathlib import Path

import numpy as np

KIT_FIELDS = ["cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps"]
KIT_PREFIX = "sky130_fd_sc_hd__"
POINT_NUMBERS = ["of_bound", "slew_ns", "load_pf", "table_ps", "ngspice_ps"]


class ReportError(RuntimeError):
    pass


# KIT TABLES

def kit_errors(path):
    # Relative error of each of our delay and transition entries against the kit's shipped
    # table, from the reference file that signoff writes, keyed by cell and table name.
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"kit reference {path} not found; run signoff on the library first")
    errors = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != KIT_FIELDS:
            raise ReportError(f"{path}: columns {reader.fieldnames}, expected {KIT_FIELDS}")
        for number, row in enumerate(reader, start=2):
            try:
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (TypeError, ValueError):
                raise ReportError(f"{path} line {number}: unreadable values {row}") from None
            # A fast input on an inverting cell can give a negative delay, so the error is taken
            # relative to the size of the kit value.
            if kit == 0 or not (np.isfinite(own) and np.isfinite(kit)):
                raise ReportError(f"{path} line {number}: kit value {row['kit_ps']} gives no relative error")
            cell = row["cell"].removeprefix(KIT_PREFIX)
            errors.setdefault((cell, row["table"]), []).append(100.0 * abs(own - kit) / abs(kit))
    if not errors:
        raise ReportError(f"{path}: no entries")
    return errors


def medians(errors):
    return {key: float(np.median(values)) for key, values in errors.items()}


# HELD-OUT PULSE POINTS

def heldout_worst(path):
    # The worst held-out point of each pulse table in the library, from dapwis verify pulse.
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"pulse results {path} not found; run dapwis verify pulse first")
    worst = {}
    try:
        for point in json.loads(path.read_text())["points"]:
            point = {**point, **{field: float(point[field]) for field in POINT_NUMBERS}}
            key = (point["cell"], point["table"])
            if key not in worst or point["of_bound"] > worst[key]["of_bound"]:
                worst[key] = point
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise ReportError(f"{path}: unreadable pulse results ({error!r})") from None
    return worst


def histogram(values, edges):
    counts, _ = np.histogram(values, bins=edges)
    width = max(int(counts.max()), 1)
    return [f"  {a:5.0f}-{b:<5.0f}% {n:5d} {'#' * round(30 * n / width)}" for a, b, n in zip(edges, edges[1:], counts)]


# REPORT

def report(kit_path, pulse_path):
    errors = kit_errors(kit_path)
    lines = ["kit tables: median error of our delay and transition tables against the kit's tt tables",
             f"  {'cell':<18} {'table':<16} {'entries':>7} {'median':>8}"]
    for (cell, table), median in sorted(medians(errors).items()):
        lines.append(f"  {cell:<18} {table:<16} {len(errors[(cell, table)]):7d} {median:7.1f}%")
    every = np.concatenate([np.asarray(v) for v in errors.values()])
    lines.append(f"  all entries: {len(every)}, median {np.median(every):.1f}%")
    edges = [0, 5, 10, 15, 20, 25, 50, 100, max(100.0, float(every.max())) + 1]
    lines += ["kit tables: error histogram of all entries"] + histogram(every, edges)

    worst = heldout_worst(pulse_path)
    lines += ["pulse tables: worst held-out point of each table in the library",
              f"  {'cell':<18} {'table':<20} {'slew ns':>9} {'load pF':>9} {'above ps':>9} {'table ps':>9} "
              f"{'ngspice ps':>10} {'of bound':>8}"]
    for (cell, table), point in sorted(worst.items()):
        above = f"{1e3 * point['above_ns']:9.4g}" if point.get("above_ns") is not None else f"{'':>9}"
        lines.append(f"  {cell:<18} {table:<20} {point['slew_ns']:9.4g} {point['load_pf']:9.4g} {above} "
                     f"{point['table_ps']:9.1f} {point['ngspice_ps']:10.1f} {point['of_bound']:8.2f}")
    return lines
