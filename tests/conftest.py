import pytest

from dapwis import pulse
from dapwis.design import POLARITIES
from kit_cells import BUFFER_ARC, kit_cell

# dlygate4sd3_1 at a 10 ps slew and 5 fF, where both the ladder and the output width tests check
# the decks; its tmpw is bisected once for the whole session.
BUFFER_CELL = "dlygate4sd3_1"
BUFFER_POINT = {"slew": 0.01, "load": 0.005, "upper": 2 * 400.0 + 17.0, "settle": 2000.0, "transition": 60.0}


@pytest.fixture(scope="session")
def buffer_tmpw(tmp_path_factory):
    build = tmp_path_factory.mktemp("buffer")
    flow, info, path = kit_cell(build, BUFFER_CELL)
    tmpw = {}
    for polarity in POLARITIES:
        tmpw[polarity] = pulse.measure(flow, info, BUFFER_ARC, polarity, [BUFFER_POINT], "pulse", "buffer")[0]
        print(f"\nbisection tmpw {polarity} pulse: {tmpw[polarity]:.2f} ps")
    return flow, info, path, build, tmpw
