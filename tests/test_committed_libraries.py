from pathlib import Path

import numpy as np
import pytest

from dapwis.flow import Flow
from dapwis.verify.readback import read_library, read_table, text

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "liberty" / "dapwis__tt_025C_1v80.lib"
CI = ROOT / "liberty" / "ci" / "dapwis__tt_025C_1v80.lib"
PULSE = ("tmpw_", "pulse_width_out_")


def tables(path):
    found = {}
    for cell in read_library(path).get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                arc = (text(cell.args[0]), text(pin.args[0]), text(timing.get_attribute("related_pin")),
                       text(timing.get_attribute("timing_sense")), text(timing.get_attribute("when", "")))
                for group in timing.groups:
                    found[(*arc, group.group_name)] = read_table(group)
    return found


def differences(first, second, delay_only):
    # Tables of the cells that both files hold, which must be equal. A pulse table may stand in one
    # file only where the other set builds its cell with delay tables only.
    cells = {key[0] for key in first} & {key[0] for key in second}
    problems = []
    for key in sorted(set(first) | set(second)):
        if key[0] not in cells:
            continue
        if key in first and key in second:
            if any(a.shape != b.shape or not np.array_equal(a, b) for a, b in zip(first[key], second[key])):
                problems.append(f"{' '.join(key)} differs")
            continue
        other = "ci" if key in first else "library"
        if not (key[-1].startswith(PULSE) and key[0].split("__", 1)[1] in delay_only[other]):
            problems.append(f"{' '.join(key)} stands in the {'library' if key in first else 'ci'} file only")
    return cells, problems


def test_committed_libraries_hold_the_same_tables():
    # The CI sample is copied from a CI build and the library from a library build; a change to the
    # flow must rewrite both.
    delay_only = Flow.open(ROOT / "flow.toml").config["cells"]["nldm_only"]
    cells, problems = differences(tables(LIBRARY), tables(CI), delay_only)
    assert len(cells) >= 2
    assert problems == []


@pytest.fixture(scope="module")
def library_tables():
    return tables(LIBRARY)


def test_a_changed_value_is_found(library_tables):
    changed = {key: tuple(part.copy() for part in value) for key, value in library_tables.items()}
    key = next(key for key in changed if key[-1] == "cell_rise")
    changed[key][-1][0, 0] += 1e-6
    _, problems = differences(library_tables, changed, {"ci": [], "library": []})
    assert problems == [f"{' '.join(key)} differs"]


def test_a_pulse_table_in_one_file_only(library_tables):
    key = next(key for key in library_tables if key[-1] == "tmpw_high")
    fewer = {k: v for k, v in library_tables.items() if k != key}
    cell = key[0].split("__", 1)[1]
    _, problems = differences(library_tables, fewer, {"ci": [], "library": []})
    assert problems == [f"{' '.join(key)} stands in the library file only"]
    _, problems = differences(fewer, library_tables, {"ci": [], "library": []})
    assert problems == [f"{' '.join(key)} stands in the ci file only"]
    assert differences(library_tables, fewer, {"ci": [cell], "library": []})[1] == []
