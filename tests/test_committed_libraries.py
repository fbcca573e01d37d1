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


# CELLS FROM A CI BUILD

def test_cells_of_a_ci_build_replace_theirs_and_no_other():
    from dapwis.liberty import cell_blocks, replace_cells
    library, ci = LIBRARY.read_text(), CI.read_text()
    _, ci_blocks, _, _ = cell_blocks(ci, "ci")
    changed = ci.replace('area : 10.0096;', 'area : 10.0097;', 1)
    assert changed != ci
    mixed = replace_cells(library, changed, ["dlygate4sd3_1"], "A note.")
    _, blocks, order, _ = cell_blocks(mixed, "mixed")
    _, old_blocks, old_order, _ = cell_blocks(library, "library")
    assert order == old_order and "area : 10.0097;" in blocks["dlygate4sd3_1"]
    assert all(blocks[cell] == old_blocks[cell] for cell in order if cell != "dlygate4sd3_1")
    assert mixed.splitlines()[0].endswith(" A note. Do not edit. */")
    again = replace_cells(mixed, changed, ["dlygate4sd3_1"], "A note.")
    assert again == mixed and again.splitlines()[0].count("A note.") == 1


def test_cells_from_a_library_without_them_fail():
    from dapwis.liberty import replace_cells
    with pytest.raises(ValueError, match="xor2_1 is not a cell of both libraries"):
        replace_cells(LIBRARY.read_text(), CI.read_text(), ["xor2_1"], "A note.")
    with pytest.raises(ValueError, match="no cell block"):
        replace_cells(LIBRARY.read_text(), "library () {\n}\n", ["dlygate4sd3_1"], "A note.")


def test_blocks_out_of_order_fail():
    from dapwis.liberty import cell_blocks
    text = CI.read_text()
    head, blocks, order, closing = cell_blocks(text, "ci")
    assert order == ["dlygate4sd3_1", "dlymetal6s4s_1", "inv_1", "buf_1", "nand2_1"]
    assert blocks["inv_1"].count("lu_table_template (dapwis_inv_1") == 2
    cell_only = blocks["inv_1"][blocks["inv_1"].index('  cell ("'):]
    with pytest.raises(ValueError, match="the cell group of inv_1 has no template before it"):
        cell_blocks(head + blocks["dlygate4sd3_1"] + cell_only + closing, "garbled")
    template_only = blocks["inv_1"][:blocks["inv_1"].index('  cell ("')]
    with pytest.raises(ValueError, match="templates after the last cell group"):
        cell_blocks(head + blocks["dlygate4sd3_1"] + template_only + closing, "garbled")
