import dataclasses

import pytest

from dapwis.flow import Flow
from dapwis.verify.cache import Cache
from dapwis.verify.pulse import point_deck_text

POINT = {"slew": 0.01, "load": 0.0005, "upper": 800.0, "settle": 1300.0, "transition": 20.0}
INFO = {"cell": "buf_1", "name": "sky130_fd_sc_hd__buf_1", "ports": ["A", "VGND", "VNB", "VPB", "VPWR", "X"],
        "pg_pins": [{"name": "VGND", "pg_type": "primary_ground"}, {"name": "VPWR", "pg_type": "primary_power"}]}
ARC = {"related_pin": "A", "pin": "X", "sense": "positive_unate", "name": "A_X_pos", "states": [{}]}


@pytest.fixture
def flow(tmp_path):
    return dataclasses.replace(Flow.open(), build=tmp_path / "build")


def deck(flow, **changes):
    return point_deck_text(flow, INFO, ARC, "high", {**POINT, **changes})


# KEYS

def test_same_inputs_same_key(tmp_path, flow):
    cache = Cache(tmp_path)
    assert cache.key("netlist", deck(flow), 0, {"arc": "A_X_pos"}, "m") == cache.key(
        "netlist", deck(flow), 0, {"arc": "A_X_pos"}, "m")


def test_each_input_changes_key(tmp_path, flow):
    cache = Cache(tmp_path)
    text = deck(flow)
    base = cache.key("netlist", text, 0, {"arc": "A_X_pos"}, "m")
    assert cache.key("netlist with l doubled", text, 0, {"arc": "A_X_pos"}, "m") != base
    assert cache.key("netlist", text + " ", 0, {"arc": "A_X_pos"}, "m") != base
    assert cache.key("netlist", text, 42, {"arc": "A_X_pos"}, "m") != base
    assert cache.key("netlist", text, 0, {"arc": "A_X_neg"}, "m") != base
    assert cache.key("netlist", text, 0, {"arc": "A_X_pos"}, "other models") != base


# DECK TEXT IN THE KEY

def test_deck_covers_section(flow):
    ff = dataclasses.replace(flow, kit=dataclasses.replace(flow.kit, section="ff"))
    assert deck(ff) != deck(flow)
    assert " ff\n" in deck(ff)


def test_deck_covers_bisection_counts(flow):
    fewer = dataclasses.replace(flow, config={**flow.config, "pulse": {**flow.config["pulse"], "moves": 1}})
    assert deck(fewer) != deck(flow)


def test_deck_covers_point(flow):
    assert deck(flow, load=0.00051) != deck(flow)
    # The full bracket's upper end is the first lattice end above the point's, so 900 ps moves it.
    assert deck(flow, upper=900.0) != deck(flow)
    assert deck(flow, settle=1400.0) != deck(flow)
    assert deck(flow, expected=250.0) != deck(flow)
    assert deck(flow, expected=250.0) != deck(flow, expected=251.0)
    assert point_deck_text(flow, INFO, ARC, "low", POINT) != deck(flow)


def test_deck_covers_temperature_and_supply(flow):
    header = dataclasses.replace(flow.header, operating_conditions={**flow.header.operating_conditions,
                                                                    "temperature": -40.0, "voltage": 1.6})
    assert deck(dataclasses.replace(flow, header=header)) != deck(flow)


def test_deck_names_no_folder(tmp_path, flow):
    # A fault copy in another folder must find the same results.
    moved = dataclasses.replace(flow, build=tmp_path / "copy" / "build")
    assert deck(moved) == deck(flow)
    assert str(flow.models_path) not in deck(flow)


# STORE

def test_round_trip(tmp_path):
    cache = Cache(tmp_path)
    key = cache.key("netlist", "deck", 0, {"arc": "A_X_pos"}, "m")
    assert cache.get(key) is None
    cache.put(key, {"tmpw_ps": 239.5})
    assert Cache(tmp_path).get(key) == {"tmpw_ps": 239.5}
