from dapwis.verify import Cache

POINT = {"arc": "A_X_pos", "states": [{}], "polarity": "high", "slew": "0.01", "load": "0.0005"}


# KEYS

def test_same_inputs_same_key(tmp_path):
    cache = Cache(tmp_path)
    assert cache.key("netlist", "pulse", 0, POINT) == cache.key("netlist", "pulse", 0, dict(POINT))


def test_each_input_changes_key(tmp_path):
    cache = Cache(tmp_path)
    base = cache.key("netlist", "pulse", 0, POINT)
    assert cache.key("netlist with l doubled", "pulse", 0, POINT) != base
    assert cache.key("netlist", "nominal", 0, POINT) != base
    assert cache.key("netlist", "pulse", 42, POINT) != base
    assert cache.key("netlist", "pulse", 0, {**POINT, "polarity": "low"}) != base
    assert cache.key("netlist", "pulse", 0, {**POINT, "load": "0.00051"}) != base


# STORE

def test_round_trip(tmp_path):
    cache = Cache(tmp_path)
    key = cache.key("netlist", "pulse", 0, POINT)
    assert cache.get(key) is None
    cache.put(key, {"tmpw_ps": 239.5})
    assert Cache(tmp_path).get(key) == {"tmpw_ps": 239.5}
