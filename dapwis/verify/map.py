import os
import re
import shutil
import subprocess
from pathlib import Path

from .readback import VerifyError


# YOSYS MAPPING

MAP_SCRIPT = "synth/map.tcl"
STAT_TOTAL = re.compile(r"^\s+(\d+)\s+cells\s*$")
STAT_CELL = re.compile(r"^\s+(\d+)\s+(?:[\d.]+\s+)?(\S+)\s*$")


def mapped_cells(stat_text):
    # Cell types and counts from the lines that follow the cell total of Yosys's stat report.
    cells, total, inside = {}, None, False
    for line in stat_text.splitlines():
        match = STAT_TOTAL.match(line)
        if match:
            total, inside = int(match.group(1)), True
            continue
        match = STAT_CELL.match(line) if inside else None
        if match is None:
            inside = False
            continue
        cells[match.group(2)] = cells.get(match.group(2), 0) + int(match.group(1))
    if total is None:
        raise VerifyError("the Yosys report has no cell total")
    if sum(cells.values()) != total:
        raise VerifyError(f"the Yosys report lists {sum(cells.values())} cells against a total of {total}")
    return cells


def check_mapping(cells, prefix):
    if not cells:
        raise VerifyError("the Yosys report lists no cell")
    foreign = sorted(name for name in cells if not name.startswith(prefix))
    if foreign:
        raise VerifyError(f"Yosys left cells unmapped to the library: {', '.join(foreign)}")
    return cells


def verify_map(flow, liberty=None, script=MAP_SCRIPT):
    liberty = Path(liberty or flow.liberty_path())
    if not liberty.is_file():
        raise VerifyError(f"Liberty {liberty} not found")
    if shutil.which("yosys") is None:
        raise VerifyError("yosys not found on PATH")
    output = flow.verify_dir() / "map_stat.txt"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    run = subprocess.run(["yosys", "-q", "-c", script], capture_output=True, text=True,
                         env={**os.environ, "LIBERTY": str(liberty.resolve()), "OUTPUT": str(output.resolve())})
    log = (run.stdout + run.stderr).strip()
    if run.returncode != 0:
        return False, [line for line in log.splitlines() if "ERROR" in line or "failed" in line or "cannot" in line]\
            + [f"verify map: Yosys exited with {run.returncode}", "verify map: FAIL"]
    if not output.is_file():
        raise VerifyError(f"Yosys wrote no report {output}")
    cells = check_mapping(mapped_cells(output.read_text()), f"{flow.kit.library}__")
    lines = [f"  {count:3d} {name}" for name, count in sorted(cells.items())]
    return True, ["verify map: the design mapped onto these library cells:"] + lines + ["verify map: PASS"]
