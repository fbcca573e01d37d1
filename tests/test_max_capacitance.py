import pytest
from liberty.parser import parse_liberty

from dapwis.verify.limits import max_capacitance_rows
from dapwis.verify.readback import VerifyError

CELL = "sky130_fd_sc_hd__buf_1"


def library(rise, fall, limit=0.142, with_table=True):
    tables = "" if not with_table else f"""
        rise_transition (t) {{
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.142");
          values ("0.02, {rise}", "0.3, 1.7");
        }}
        fall_transition (t) {{
          index_1 ("0.01, 1.5");
          index_2 ("0.0005, 0.142");
          values ("0.02, {fall}", "0.3, 1.6");
        }}"""
    return parse_liberty(f"""library (small) {{
  cell ("{CELL}") {{
    pin ("A") {{ direction : input; }}
    pin ("X") {{
      direction : output;
      function : "A";
      max_capacitance : {limit};
      timing () {{
        related_pin : "A";{tables}
      }}
    }}
  }}
}}
""")


@pytest.mark.parametrize("rise, fall", [(1.5 * 1.0199, 1.40), (1.40, 1.5 * 1.0199)])
def test_just_inside_in_both_orders(rise, fall):
    row, = max_capacitance_rows(library(rise, fall), [CELL], 1.5)
    assert row["pass"]
    assert row["transition"] == pytest.approx(1.5 * 1.0199)


@pytest.mark.parametrize("rise, fall", [(1.5 * 1.0201, 1.40), (1.40, 1.5 * 1.0201)])
def test_just_past_in_both_orders(rise, fall):
    row, = max_capacitance_rows(library(rise, fall), [CELL], 1.5)
    assert not row["pass"]


def test_limit_between_grid_loads():
    # A written limit of 0.071 pF reads the table half way along the load axis.
    row, = max_capacitance_rows(library(1.5, 1.5, limit=0.07125), [CELL], 1.5)
    assert row["transition"] == pytest.approx(0.02 + (1.5 - 0.02) * 0.5)
    assert not row["pass"]


def test_missing_parts_fail():
    with pytest.raises(VerifyError, match="rise_transition missing"):
        max_capacitance_rows(library(1.5, 1.5, with_table=False), [CELL], 1.5)
    with pytest.raises(VerifyError, match="not in the Liberty"):
        max_capacitance_rows(library(1.5, 1.5), ["sky130_fd_sc_hd__nand2_1"], 1.5)
