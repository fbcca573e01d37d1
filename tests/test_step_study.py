import pytest

from dapwis.flow import step_rule
from dapwis.study import choose_step, compare_steps

TIMING = {"cell_rise": 0.4, "cell_fall": 0.39, "rise_transition": 0.05, "fall_transition": 0.04}


def row(setting, tmpw_high=240.0, scale=1.0):
    step = setting if isinstance(setting, float) else 3.0
    values = {name: value * scale for name, value in TIMING.items()}
    return {"setting": setting, "cell": "c", "arc": "A_X_pos", "slew": 0.01, "load": 0.0005, "seconds": 1.0,
            "pulse_step_ps": step, "nominal_step_ps": step, "tmpw_high": tmpw_high, "tmpw_low": 170.0, **values}


# STEP CHOICE

def test_just_past_tmpw_limit_refused():
    summary = compare_steps([row(1.0), row(5.0, 240.201)])
    assert summary[5.0]["tmpw_ps"] == pytest.approx(0.201)
    assert not summary[5.0]["keeps_pulse"]
    assert choose_step(summary, "pulse") == 1.0


def test_one_lattice_cell_is_within_the_tmpw_limit():
    # Two lattice ends as a deck returned them, 0.2 ps and a float error apart.
    summary = compare_steps([row(1.0, 106.4), row(5.0, 106.60000000000001)])
    assert summary[5.0]["tmpw_ps"] > 0.2 and summary[5.0]["keeps_pulse"]


def test_just_inside_tmpw_limit_taken():
    summary = compare_steps([row(1.0), row(5.0, 240.199)])
    assert summary[5.0]["keeps_pulse"]
    assert choose_step(summary, "pulse") == 5.0


def test_timing_limit_on_either_side():
    summary = compare_steps([row(1.0), row(2.0, scale=1.00501)])
    assert not summary[2.0]["keeps_nominal"]
    assert choose_step(summary, "nominal") == 1.0
    summary = compare_steps([row(1.0), row(2.0, scale=1.00499)])
    assert summary[2.0]["keeps_nominal"]
    assert choose_step(summary, "nominal") == 2.0


@pytest.mark.parametrize("order", [(2.0, 5.0, 10.0), (10.0, 5.0, 2.0), (5.0, 10.0, 2.0)])
def test_largest_passing_setting_wins_in_any_order(order):
    changes = {2.0: 0.05, 5.0: 0.15, 10.0: 0.9}
    rows = [row(1.0)] + [row(setting, 240.0 + changes[setting]) for setting in order]
    assert choose_step(compare_steps(rows), "pulse") == 5.0


def test_missing_reference_fails():
    with pytest.raises(ValueError, match="no reference"):
        compare_steps([row(5.0)])


# STEP RULE

def test_fixed_rule():
    assert step_rule(5.0, 16.7, 20.0) == 5.0


def test_auto_rule_takes_the_shorter_time():
    assert step_rule("auto:10:20", 50.0, 120.0) == pytest.approx(5.0)
    assert step_rule("auto:10:20", 2500.0, 80.0) == pytest.approx(8.0)
    assert step_rule("auto:10:20", 5.0, 80.0) == 1.0
    assert step_rule("auto:10:3", 2500.0, 1500.0) == 3.0


@pytest.mark.parametrize("rule", ["auto", "auto:10", "auto:x:3", "auto:0:3", "auto:10:0.5", -2.0, "5p", True])
def test_garbled_rule_fails(rule):
    with pytest.raises(ValueError):
        step_rule(rule, 10.0, 10.0)


# CHOSEN SETTING AT ONE POINT

def test_chosen_setting_at_one_point(tmp_path):
    # The light-load corner at the fastest slew moved most in the study.
    import dataclasses

    from dapwis import nominal, pulse
    from dapwis.design import POLARITIES
    from kit_cells import BUFFER_ARC as arc, kit_cell

    flow, info, _ = kit_cell(tmp_path, "dlymetal6s4s_1")
    reference = dataclasses.replace(flow, config={**flow.config, "deck": {"nominal_step": 1.0, "pulse_step": 1.0}})
    results = {}
    for name, trial in (("chosen", flow), ("reference", reference)):
        timing = nominal.measure_points(trial, info, [(arc, [(0.01, 0.0005)])], 0.141, name, "step")[0]
        point = pulse.point_settings(trial, 0.01, 0.0005, max(timing["cell_rise"][0], timing["cell_fall"][0]),
                                     max(timing["rise_transition"][0], timing["fall_transition"][0]))
        tmpw = [pulse.measure(trial, info, arc, polarity, [point], name, "step")[0] for polarity in POLARITIES]
        results[name] = (timing, tmpw)
    (timing, tmpw), (base_timing, base_tmpw) = results["chosen"], results["reference"]
    for name in base_timing:
        assert timing[name][0] == pytest.approx(base_timing[name][0], rel=0.005), name
    # Both tmpw values lie on the 0.2 ps lattice, so the limit of 0.2 ps is one lattice cell.
    assert all(abs(round((a - b) / pulse.FINAL_BRACKET_PS)) <= 1 for a, b in zip(tmpw, base_tmpw)), (tmpw, base_tmpw)
